"""Cell drawing by device columns"""

import argparse
from pathlib import Path

import klayout.db as db

from layout.devices import (GATE_LENGTH, Diffusion, Gate, Strip, draw_strip, join_gates,
                            poly_contact)
from layout.row import frame, pin, rails
from tech import template as row
from tech.rules import um

# Half widths of Metal1 straps: a plain strap, and a pin that a Via1 lands on
STRAP = 0.08
PIN = 0.11


class Island:
    """An nMOS strip and the pMOS strip above it, with their gates on common lines."""

    def __init__(self, n, p):
        self.n, self.p = n, p

    def column(self, index):
        """x of the diffusion contacts of one column, common to both strips."""
        return self.n.diffusions[index].x

    def gate(self, index=0):
        return self.n.gates[index].x


class CellDrawing:
    """A row cell drawn as islands of device columns and a list of wires."""

    def __init__(self, name, sites):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.draw, self.width = frame(self.layout, name, sites)

    def island(self, left, widths, n_edge, p_edge, joined=True):
        """Fingers of shared diffusion from x = left; widths are (nMOS, pMOS) of each finger.

        nMOS bottoms sit on n_edge and pMOS tops on p_edge. Joined gates run straight from
        the nMOS to the pMOS finger above.
        """
        def items(index):
            found = [Diffusion()]
            for pair in widths:
                found += [Gate(pair[index]), Diffusion()]
            return found

        n = draw_strip(self.draw, Strip("n", left, n_edge, items(0)))
        p = draw_strip(self.draw, Strip("p", left, p_edge, items(1)))
        if joined:
            for index in range(len(widths)):
                join_gates(self.draw, n, p, index)
        return Island(n, p)

    def wire(self, x0, y0, x1, y1, layer="Metal1"):
        self.draw.rect(layer, x0, y0, x1, y1)

    def pin(self, net, x0, y0, x1, y1, label=None):
        pin(self.draw, net, x0, y0, x1, y1, label=label)

    def strap(self, island, index, half=STRAP):
        """Tie one column to the rails: its nMOS contacts to VSS and its pMOS contacts to VDD."""
        n, p = island.n.diffusions[index], island.p.diffusions[index]
        self.wire(n.x - half, 0.0, n.x + half, n.metal[1])
        self.wire(p.x - half, p.metal[0], p.x + half, row.CELL_HEIGHT)
        return n.x

    def vertical(self, island, index, half=STRAP, net=None, label=None):
        """Join the nMOS and pMOS contacts of one column, as a pin when a net is given."""
        n, p = island.n.diffusions[index], island.p.diffusions[index]
        shape = (n.x - half, n.metal[0], n.x + half, p.metal[1])
        if net:
            self.pin(net, *shape, label=label)
        else:
            self.wire(*shape)
        return n.x

    def drains(self, island, indices, net, y):
        """Join drain columns of one net by a pin bar on the track y, which a Via1 can land on anywhere.

        The first column is a pin too, labelled on the track.
        """
        self.vertical(island, indices[0], PIN, net, label=(island.column(indices[0]), y))
        for index in indices[1:]:
            self.vertical(island, index)
        if len(indices) > 1:
            columns = [island.column(index) for index in indices]
            for layer in ("Metal1", "Metal1.pin"):
                self.wire(min(columns) - STRAP, y - PIN, max(columns) + STRAP, y + PIN, layer)

    def gate_bar(self, island, indices, y):
        """Join gates of an island by a poly bar on the track y, across the middle band."""
        gates = [island.gate(index) for index in indices]
        if len(gates) > 1:
            self.wire(min(gates) - GATE_LENGTH / 2, y - GATE_LENGTH / 2, max(gates) + GATE_LENGTH / 2,
                      y + GATE_LENGTH / 2, "GatPoly")

    def gate_contact(self, x, y, offset):
        """Contact a gate at x on the track y, with the contact offset along the track.

        The poly pad reaches from the far edge of the gate to Cnt.d past the contact.
        """
        reach = um("Cnt.a") / 2 + um("Cnt.d")
        centre = x + offset
        pad = (min(x - GATE_LENGTH / 2, centre - reach), y - reach,
               max(x + GATE_LENGTH / 2, centre + reach), y + reach)
        poly_contact(self.draw, centre, y, pad=pad)
        return centre

    def via(self, x, y, vertical=True):
        """A Via1 with its Metal1 and Metal2 landings, the endcaps along the given direction."""
        half = um("V1.a") / 2
        self.draw.rect("Via1", x - half, y - half, x + half, y + half)
        for layer, side, end in (("Metal1", um("V1.c"), um("V1.c1")), ("Metal2", um("M2.c"), um("M2.c1"))):
            across = max(half + side, (um("M2.a") if layer == "Metal2" else um("M1.a")) / 2)
            along = half + end
            if vertical:
                self.wire(x - across, y - along, x + across, y + along, layer)
            else:
                self.wire(x - along, y - across, x + along, y + across, layer)

    def finish(self):
        rails(self.draw, self.width)
        return self.layout


def main(description, build, drives):
    """Command line of a cell script: one drive, one GDS file."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--drive", type=int, default=1, choices=sorted(drives))
    args = parser.parse_args()
    layout = build(args.drive)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.output)
    print(f"layout: wrote {args.output}")
