"""padl_fa_1 layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from layout.cell import PIN, STRAP, CellDrawing, main  # noqa: E402
from layout.devices import GATE_LENGTH, poly_contact  # noqa: E402
from tech import template as row  # noqa: E402
from tech.rules import um  # noqa: E402

SITES = 52

# Device widths in um, (nMOS, pMOS) of each finger, as in padl_fa_1.cdl
PROPAGATE = [(0.50, 0.90)] * 4
SUM = [(0.30, 0.30)] * 4
CARRY = [(0.50, 0.30), (0.30, 0.75), (0.30, 0.75), (0.50, 0.30)]
CARRY_N = [(0.30, 0.75), (0.50, 0.30), (0.50, 0.30), (0.30, 0.75)]
UNIT = [(0.37, 0.56)] * 2
DOUBLE = [(0.37, 0.56)] * 4

# Row edges: the inverters and the propagate network as in padl_xor2_1, so that the gate bars pass
# under and over them; networks with 0.30 um fingers pulled in further, so that the contacts of
# those fingers keep M1.b from the channels
EDGES = (0.73, 3.07)
NARROW_EDGES = (0.815, 2.94)

# Gate bars under and over the islands, and the data channels inside them
BAR_LOW, BAR_HIGH = (0.22, 0.35), (3.43, 3.56)
CHANNEL_LOW, CHANNEL_HIGH = (0.44, 0.655), (3.10, 3.34)

# Metal2 lanes across the middle band, the lane over the top channels, and the crossover levels
LANE = (1.45, 1.86, 2.27)
TOP_LANE = 3.23
CROSS_HIGH = 2.775
CROSS_LOW = 0.98

# Wraps stand off the island edge: the inner one M1.b clear of the end column, the outer one a Via1
# landing further
INNER, OUTER = 0.215, 0.68


class Cell(CellDrawing):
    """The full adder as islands joined by Metal2 lanes."""

    def landing(self, x, y, layer="Metal1", along_y=True):
        half = um("V1.a") / 2
        side = um("V1.c") if layer == "Metal1" else um("M2.c")
        end = um("V1.c1") if layer == "Metal1" else um("M2.c1")
        across = max(half + side, (um("M2.a") if layer == "Metal2" else um("M1.a")) / 2)
        if along_y:
            self.wire(x - across, y - half - end, x + across, y + half + end, layer)
        else:
            self.wire(x - half - end, y - across, x + half + end, y + across, layer)

    def drop(self, x, y, extend=0, wide=False):
        """A Via1 from a lane at y onto Metal1 at x. On a lone contact the Metal1 landing runs on
        up (extend 1) or down (-1), to make up M1.d."""
        half = um("V1.a") / 2
        self.wire(x - half, y - half, x + half, y + half, "Via1")
        self.landing(x, y, "Metal1", True)
        if extend:
            end = y + extend * (half + um("V1.c1") + 0.15)
            self.wire(x - half - um("V1.c"), min(y, end), x + half + um("V1.c"), max(y, end))
        if wide:
            self.wire(x - 0.16, y - half - um("V1.c1"), x + 0.16, y + half + um("V1.c1"))
        self.landing(x, y, "Metal2", False)

    def joined_contact(self, island, first, y):
        """Join two neighbouring gates by a poly bar with a contact between them."""
        a, b = island.gate(first), island.gate(first + 1)
        reach = um("Cnt.a") / 2 + um("Cnt.d")
        x = (a + b) / 2
        poly_contact(self.draw, x, y, pad=(a - GATE_LENGTH / 2, y - reach, b + GATE_LENGTH / 2, y + reach))
        return x

    def lane(self, y, x0, x1):
        half = um("M2.a") / 2
        self.wire(min(x0, x1) - half, y - half, max(x0, x1) + half, y + half, "Metal2")

    def bar(self, y, x0, x1):
        self.wire(min(x0, x1), y[0], max(x0, x1), y[1], "GatPoly")

    def legs(self, island, indices, below):
        """Gate poly from the Activ edge of each finger down to the low bar, or up to the high bar."""
        for index in indices:
            x = island.gate(index)
            if below:
                self.wire(x - GATE_LENGTH / 2, BAR_LOW[0], x + GATE_LENGTH / 2, EDGES[0], "GatPoly")
            else:
                self.wire(x - GATE_LENGTH / 2, EDGES[1], x + GATE_LENGTH / 2, BAR_HIGH[1], "GatPoly")

    def high_contact(self, x):
        """A contact from the high bar onto a top channel, its Metal1 M1.b over the wraps below."""
        y = CHANNEL_HIGH[0] + um("Cnt.a") / 2 + um("V1.c1")
        reach = um("Cnt.a") / 2 + um("Cnt.d")
        poly_contact(self.draw, x, y, pad=(x - reach, y - reach, x + reach, BAR_HIGH[1]))
        return y

    def bar_contact(self, x, below):
        """A contact on a bar, with its poly pad reaching the bar and a Metal1 landing over it."""
        y = 0.56 if below else 3.04
        reach = um("Cnt.a") / 2 + um("Cnt.d")
        pad = (x - reach, min(y - reach, BAR_LOW[1] if below else y - reach),
               x + reach, max(y + reach, BAR_HIGH[0]) if not below else y + reach)
        poly_contact(self.draw, x, y, pad=pad)
        return y


def network(cell, left, fingers, wraps, edges=EDGES):
    """A DPL pass network: node columns 1 and 3 run straight, the data rails of columns 0, 2 and 4
    swap between the rows, and a wrap beside the island closes each rail through a Metal2 crossover.
    wraps gives the side of the low-channel rail's wrap and of the high-channel rail's wrap."""
    island = cell.island(left, fingers, *edges)
    n, p = island.n.diffusions, island.p.diffusions
    column = [island.column(index) for index in range(5)]
    y_low = CROSS_LOW
    cell.vertical(island, 1)
    cell.vertical(island, 3)
    place = []
    for side, offset in zip(wraps, (INNER, OUTER if wraps[0] == wraps[1] else INNER)):
        place.append(island.n.right + offset if side == "right" else island.n.left - offset)
    low, high = place

    # channels join the end columns, and run on to the wrap of their rail
    cell.wire(min(column[0], low) - STRAP, CHANNEL_LOW[0], max(column[4], low) + STRAP, CHANNEL_LOW[1])
    cell.wire(min(column[0], high) - STRAP, CHANNEL_HIGH[0], max(column[4], high) + STRAP, CHANNEL_HIGH[1])
    for index in (0, 4):
        cell.wire(n[index].x - STRAP, CHANNEL_LOW[0], n[index].x + STRAP, n[index].metal[1])
        cell.wire(p[index].x - STRAP, p[index].metal[0], p[index].x + STRAP, CHANNEL_HIGH[1])

    # the middle column crosses over on Metal2 to the wraps
    cell.wire(column[2] - STRAP, CROSS_HIGH - 0.145, column[2] + STRAP, p[2].metal[1])
    cell.wire(column[2] - STRAP, min(n[2].metal[0], y_low - 0.145), column[2] + STRAP, y_low + 0.145)
    for y in (CROSS_HIGH, y_low):
        cell.wire(column[2] - 0.16, y - 0.145, column[2] + 0.16, y + 0.145)
    for x, y in ((column[2], CROSS_HIGH), (low, CROSS_HIGH), (column[2], y_low), (high, y_low)):
        cell.drop(x, y)
    cell.lane(CROSS_HIGH, column[2], low)
    cell.lane(y_low, column[2], high)
    cell.wire(low - STRAP, CHANNEL_LOW[0], low + STRAP, CROSS_HIGH + 0.145)
    cell.wire(high - STRAP, y_low - 0.145, high + STRAP, CHANNEL_HIGH[1])
    return island, low, high


def inverter(cell, left, fingers):
    """Fingers of one inverter or two, supply columns strapped and output columns joined."""
    island = cell.island(left, fingers, *EDGES)
    for index in range(0, len(fingers) + 1, 2):
        cell.strap(island, index)
    for index in range(1, len(fingers) + 1, 2):
        cell.vertical(island, index)
    return island


def inverter_gate(cell, island, indices, side, y):
    """Join the gates of one inverter by a poly bar across the band, with a contact beside the
    supply column on the given side; returns the contact's x."""
    cell.gate_bar(island, indices, y)
    gate = indices[0] if side < 0 else indices[-1]
    return cell.gate_contact(island.gate(gate), y, side * 0.125)


def build(drive):
    cell = Cell(f"padl_fa_{drive}", SITES)
    gap = um("Act.b") + 0.09
    wraps = um("M1.b") + 2 * 0.105
    low, middle, high = LANE

    # islands, left to right
    s_out = inverter(cell, 0.12, UNIT)
    co_out = inverter(cell, s_out.n.right + gap, DOUBLE)
    carry, carry_low, carry_high = network(cell, co_out.n.right + gap, CARRY, ("right", "right"), NARROW_EDGES)
    summ, sum_low, sum_high = network(cell, carry_high + wraps + INNER, SUM, ("left", "right"), NARROW_EDGES)
    carry_n, carry_n_low, carry_n_high = network(cell, sum_high + 0.50 + OUTER, CARRY_N,
                                                 ("left", "left"), NARROW_EDGES)
    con_out = inverter(cell, carry_n.n.right + 0.45, DOUBLE)
    rails = inverter(cell, con_out.n.right + 0.60, UNIT + UNIT + UNIT)
    propagate, prop_low, prop_high = network(cell, rails.n.right + 0.40, PROPAGATE, ("right", "right"))

    # gate bars: the sum selects reach the carry rails, the propagate selects reach the generate rails
    # and the pins beyond the propagate network's wraps
    stub = prop_high + 0.40
    for island, indices, below in ((summ, (0, 2), True), (summ, (1, 3), False), (carry, (0, 3), True),
                                   (carry_n, (0, 3), True), (propagate, (0, 2), True),
                                   (propagate, (1, 3), False)):
        cell.legs(island, indices, below)
    ci_n_x = carry.n.right + 0.22
    ci_x = carry_n.n.left - 0.45
    a_x = carry_n.n.right + 0.22
    a_n_x = con_out.n.right + 0.30
    cell.bar(BAR_LOW, ci_n_x, summ.gate(2))
    cell.bar(BAR_HIGH, summ.gate(1), ci_x)
    cell.bar(BAR_LOW, carry.gate(0), carry.gate(3))
    cell.bar(BAR_LOW, carry_n.gate(0), carry_n.gate(3))
    cell.bar(BAR_LOW, a_x, stub)
    cell.bar(BAR_HIGH, a_n_x, stub)
    for x, below in ((ci_n_x, True), (a_x, True)):
        cell.bar_contact(x, below)
    for net, below in (("A", True), ("A_N", False)):
        y = cell.bar_contact(stub, below)
        cell.pin(net, stub - PIN, y - (0.13 if below else 0.37), stub + PIN, y + (0.37 if below else 0.13))
    for x in (ci_x, a_n_x):
        cell.high_contact(x)

    # carry rails: the bottom channel of the carry network and the top channel of the other
    cell.wire(carry.column(4), CHANNEL_LOW[0], ci_n_x + STRAP, CHANNEL_LOW[1])
    cell.wire(ci_x - STRAP, CHANNEL_HIGH[0], carry_n.column(0), CHANNEL_HIGH[1])
    cell.wire(carry_n.column(4), CHANNEL_LOW[0], a_x + STRAP, CHANNEL_LOW[1])

    # multiplexer selects: gate 3 of the carry network and gate 0 of the other take the outer bar's
    # rail, and gates 1 and 2 of each are joined across the middle column
    g3 = cell.gate_contact(carry.gate(3), middle, 0.125)
    g0 = cell.gate_contact(carry_n.gate(0), low, -0.125)
    c12 = cell.joined_contact(carry, 1, low)
    n12 = cell.joined_contact(carry_n, 1, middle)

    # carry nodes to the carry inverters
    pc_y, pcn_y, pcn_exit = 1.93, 1.455, 1.70
    cell.wire(carry.column(1) - STRAP, pc_y - STRAP, carry.column(3) + STRAP, pc_y + STRAP)
    pc = inverter_gate(cell, co_out, (0, 1, 2, 3), 1, pc_y)
    cell.wire(pc - STRAP, pc_y - STRAP, carry.column(1), pc_y + STRAP)
    cell.wire(carry_n.column(1) - STRAP, pcn_y - STRAP, carry_n.column(3) + STRAP, pcn_y + STRAP)
    pcn = inverter_gate(cell, con_out, (0, 1, 2, 3), -1, pcn_exit)
    cell.wire(carry_n.column(3), pcn_exit - STRAP, pcn + STRAP, pcn_exit + STRAP)

    # inverter outputs of two columns
    for island in (co_out, con_out):
        cell.wire(island.column(1) - STRAP, 1.50 - STRAP, island.column(3) + STRAP, 1.50 + STRAP)

    # inverter gates fed by lanes, and the propagate node into the prop inverter
    s_gate = inverter_gate(cell, s_out, (0, 1), 1, high)
    sn_gate = inverter_gate(cell, rails, (0, 1), -1, high)
    cell.gate_bar(rails, (2, 3), high)
    pn_gate = cell.gate_contact(rails.gate(2), high, -0.11)
    p_y = 1.70
    p_gate = inverter_gate(cell, rails, (4, 5), 1, p_y)
    cell.wire(p_gate - STRAP, p_y - STRAP, propagate.column(1), p_y + STRAP)

    # lanes
    cell.lane(low, rails.column(3), carry.column(2))
    for x in (rails.column(3), sum_low):
        cell.drop(x, low)
    cell.drop(g0, low, 1)
    cell.drop(c12, low, wide=True)
    cell.lane(middle, rails.column(5), g3)
    for x in (rails.column(5), sum_high):
        cell.drop(x, middle)
    cell.drop(n12, middle, 1)
    cell.drop(g3, middle, -1)
    cell.lane(high, s_gate, summ.column(1))
    cell.lane(high, summ.column(3), sn_gate)
    cell.lane(high, pn_gate, propagate.column(3))
    for x in (summ.column(1), summ.column(3), propagate.column(3)):
        cell.drop(x, high)
    for x in (s_gate, sn_gate, pn_gate):
        cell.drop(x, high, -1)
    cell.lane(TOP_LANE, carry.column(4), a_n_x)
    cell.drop(carry.column(4), TOP_LANE)
    cell.drop(a_n_x, TOP_LANE, -1)
    # pins on the output columns and the channels of the inputs
    for net, island, index in (("S", s_out, 1), ("CO", co_out, 1), ("CO_N", con_out, 3), ("S_N", rails, 1)):
        n, p = island.n.diffusions[index], island.p.diffusions[index]
        cell.pin(net, n.x - STRAP, n.metal[0], n.x + STRAP, p.metal[1])
    for net, island, channel in (("CI_N", carry, CHANNEL_LOW), ("CI", carry_n, CHANNEL_HIGH),
                                 ("B", propagate, CHANNEL_LOW), ("B_N", propagate, CHANNEL_HIGH)):
        cell.pin(net, island.column(0), channel[0], island.column(4), channel[1])
    return cell.finish()


if __name__ == "__main__":
    main(__doc__, build, {1: None})
