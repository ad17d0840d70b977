"""padl_bufinv_1 layout"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from layout.devices import (GATE_LENGTH, Diffusion, Gate, Strip, draw_strip,  # noqa: E402
                            join_gates, poly_contact)
from layout.row import frame, pin, rails  # noqa: E402
from tech import template as row  # noqa: E402
from tech.rules import um  # noqa: E402

SITES = 9

# Device widths in um, as in padl_bufinv_1.cdl
WIDTHS = {
    1: {"inv1": (0.55, 0.84), "tg": (0.30, 0.50), "out": (0.74, 1.12)},
}

# Row edges of the devices: nMOS bottoms and pMOS tops are aligned
N_EDGE = 0.60
P_EDGE = 3.185

# Left Activ edge of each inverter or gate, left to right
ISLANDS = {"inv4": 0.13, "tg": 1.24, "inv1": 2.35, "inv2": 3.37}

# Middle-band track of the gate contacts and their wires, on a Metal2 track
TRACK = 1.68
GAP1 = (1.025, 1.155)
GAP2 = (2.135, 2.265)

# Centres of the tie-gate poly contacts, each offset towards its rail strap
TIE_CONTACT_X = {"VDD": 0.98, "VSS": 2.28}


def strips(draw, drive):
    """Place the four nMOS and four pMOS fingers."""
    size = WIDTHS[drive]
    placed = {}
    for name, left in ISLANDS.items():
        wn, wp = size["out"] if name in ("inv4", "inv2") else size[name]
        placed[name] = (
            draw_strip(draw, Strip("n", left, N_EDGE, [Diffusion(), Gate(wn), Diffusion()])),
            draw_strip(draw, Strip("p", left, P_EDGE, [Diffusion(), Gate(wp), Diffusion()])),
        )
        if name != "tg":
            join_gates(draw, *placed[name])
    return placed


def build(drive):
    layout = db.Layout()
    layout.dbu = 0.001
    name = f"padl_bufinv_{drive}"
    draw, width = frame(layout, name, SITES)
    placed = strips(draw, drive)

    def column(island, index):
        return placed[island][0].diffusions[index]

    def gate_x(island):
        return placed[island][0].gates[0].x

    def vertical(island, index, half, net=None, label=None):
        n, p = placed[island][0].diffusions[index], placed[island][1].diffusions[index]
        x = n.x
        shape = (x - half, n.metal[0], x + half, p.metal[1])
        if net:
            pin(draw, net, *shape, label=label)
        else:
            draw.rect("Metal1", *shape)
        return x

    def strap(island, index):
        n, p = placed[island][0].diffusions[index], placed[island][1].diffusions[index]
        draw.rect("Metal1", n.x - 0.08, 0.0, n.x + 0.08, n.metal[1])
        draw.rect("Metal1", p.x - 0.08, p.metal[0], p.x + 0.08, 3.78)
        return n.x

    # supply straps
    strap("inv4", 1)
    strap("inv1", 0)
    strap("inv2", 0)

    # outputs, 0.22 wide so that a Via1 lands on them
    vertical("inv4", 0, 0.11, "X_N", label=(column("inv4", 0).x, TRACK))
    vertical("inv2", 1, 0.11, "X", label=(column("inv2", 1).x, TRACK))

    # n2: transmission gate output to the gate of inv4
    vertical("tg", 0, 0.08)
    x = gate_x("inv4")
    poly_contact(draw, x + 0.125, TRACK, pad=(x - 0.065, TRACK - 0.15, x + 0.275, TRACK + 0.15))
    draw.rect("Metal1", x + 0.045, TRACK - 0.08, column("tg", 0).x + 0.08, TRACK + 0.08)

    # A: transmission gate input and gate of inv1
    a_x = vertical("tg", 1, 0.11)
    x = gate_x("inv1")
    poly_contact(draw, x - 0.155, TRACK, pad=(x - 0.305, TRACK - 0.15, x + 0.065, TRACK + 0.15))
    pin(draw, "A", a_x - 0.11, TRACK - 0.11, x - 0.075, TRACK + 0.11)
    draw.rect("Metal1.pin", a_x - 0.11, placed["tg"][0].diffusions[1].metal[0],
              a_x + 0.11, placed["tg"][1].diffusions[1].metal[1])

    # n1: inv1 output to the gate of inv2
    n1_x = vertical("inv1", 1, 0.08)
    x = gate_x("inv2")
    poly_contact(draw, x - 0.145, TRACK, pad=(x - 0.295, TRACK - 0.15, x + 0.065, TRACK + 0.15))
    draw.rect("Metal1", n1_x - 0.08, TRACK - 0.08, x - 0.065, TRACK + 0.08)

    # Pads of the tie gates sit Gat.d from the tie Activ, contact Cnt.d inside
    reach = um("Cnt.d") + um("Cnt.a") / 2
    wn, wp = WIDTHS[drive]["tg"]
    x = gate_x("tg")

    # transmission gate nMOS gate to VDD, up through the gap beside inv4
    leg = N_EDGE + wn + um("Gat.d")
    top = row.WELL_TIE_ACTIV_Y[0] - um("Gat.d")
    contact = (TIE_CONTACT_X["VDD"], top - reach)
    draw.rect("GatPoly", GAP1[0], leg, x + GATE_LENGTH / 2, leg + GATE_LENGTH)
    draw.rect("GatPoly", GAP1[0], leg, GAP1[1], top)
    poly_contact(draw, *contact, pad=(contact[0] - reach, top - 2 * reach, GAP1[1], top))
    draw.rect("Metal1", column("inv4", 1).x - 0.08, contact[1] - reach + um("Cnt.d") - um("M1.c1"),
              contact[0] + um("Cnt.a") / 2, row.CELL_HEIGHT)

    # transmission gate pMOS gate to VSS, down through the gap beside inv1
    leg = P_EDGE - wp - um("Gat.d")
    bottom = row.SUBSTRATE_TIE_ACTIV_Y[1] + um("Gat.d")
    contact = (TIE_CONTACT_X["VSS"], bottom + reach)
    draw.rect("GatPoly", x - GATE_LENGTH / 2, leg - GATE_LENGTH, GAP2[1], leg)
    draw.rect("GatPoly", GAP2[0], bottom, GAP2[1], leg)
    poly_contact(draw, *contact, pad=(contact[0] - reach, bottom, contact[0] + reach, bottom + 2 * reach))
    draw.rect("Metal1", contact[0] - um("Cnt.a") / 2, 0.0, column("inv1", 0).x + 0.08,
              contact[1] + um("Cnt.a") / 2 + um("M1.c1"))

    rails(draw, width)
    return layout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--drive", type=int, default=1, choices=sorted(WIDTHS))
    args = parser.parse_args()
    layout = build(args.drive)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.output)
    print(f"layout: wrote {args.output}")


if __name__ == "__main__":
    main()
