"""padl_ccs_1 layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from layout.cell import PIN, STRAP, main  # noqa: E402
from layout.dpl import (BAR_HIGH, BAR_LOW, CHANNEL_HIGH, CHANNEL_LOW, NARROW_EDGES, OUTER,  # noqa: E402
                        LaneCell, inverter_gate, network)
from tech.rules import um  # noqa: E402

SITES = 22

# Device widths in um, (nMOS, pMOS) of each finger, as in padl_ccs_1.cdl: each island holds both branches of
# one rail, two fingers a branch; each restoring inverter is two fingers of sg13g2_inv_1
PASS = [(0.50, 0.75)] * 4
OUT = [(0.74, 1.12)] * 2

# Row edges of the inverters, as in padl_xor2_1
INVERTER_EDGES = (0.60, 3.185)

# Track of the pass nodes into the inverter gates
NODE = 1.70

# The select pins share one column between the islands' outer wraps, far enough from the crossover
# landings on those wraps that a vertical Metal2 wire over the column keeps M2.b; S runs up from the low
# bar and S_N down from the high bar, M1.b apart in the middle band
CLEAR = 0.46
S_TOP, S_N_BOTTOM = 1.60, 2.00


def build(drive):
    cell = LaneCell(f"padl_ccs_{drive}", SITES)
    gap = um("Act.b") + 0.09

    # islands, left to right: X inverter, X network (wraps right), select column, X_N network (wraps left),
    # X_N inverter
    inv_x = cell.island(0.13, OUT, *INVERTER_EDGES)
    net_x, _, x_outer = network(cell, inv_x.n.right + gap, PASS, ("right", "right"), NARROW_EDGES)
    select = x_outer + CLEAR
    net_xn, _, _ = network(cell, select + CLEAR + OUTER, PASS, ("left", "left"), NARROW_EDGES)
    inv_xn = cell.island(net_xn.n.right + gap, OUT, *INVERTER_EDGES)

    # inverters: supply columns strapped, the middle column the output pin
    for island, net in ((inv_x, "X"), (inv_xn, "X_N")):
        cell.strap(island, 0)
        cell.strap(island, 2)
        n, p = island.n.diffusions[1], island.p.diffusions[1]
        cell.pin(net, n.x - STRAP, n.metal[0], n.x + STRAP, p.metal[1])

    # pass nodes: columns 1 and 3 of each network joined across the middle column, on to the inverter gate
    gate_x = inverter_gate(cell, inv_x, (0, 1), 1, NODE)
    cell.wire(gate_x - STRAP, NODE - STRAP, net_x.column(3) + STRAP, NODE + STRAP)
    gate_xn = inverter_gate(cell, inv_xn, (0, 1), -1, NODE)
    cell.wire(net_xn.column(1) - STRAP, NODE - STRAP, gate_xn + STRAP, NODE + STRAP)

    # selects: S gates fingers 0 and 3 of both networks from the low bar, S_N fingers 1 and 2 from the high bar
    for island in (net_x, net_xn):
        cell.legs(island, (0, 3), True)
        cell.legs(island, (1, 2), False)
    cell.bar(BAR_LOW, net_x.gate(0), net_xn.gate(3))
    cell.bar(BAR_HIGH, net_x.gate(1), net_xn.gate(2))
    y = cell.bar_contact(select, True)
    cell.pin("S", select - PIN, y - 0.13, select + PIN, S_TOP)
    y = cell.bar_contact(select, False)
    cell.pin("S_N", select - PIN, S_N_BOTTOM, select + PIN, y + 0.13)

    # data pins: the low channel of each network carries the rail that its nMOS under S pass, the high
    # channel the rail that its nMOS under S_N pass
    for net, island, channel in (("A1_N", net_x, CHANNEL_LOW), ("A0_N", net_x, CHANNEL_HIGH),
                                 ("A1", net_xn, CHANNEL_LOW), ("A0", net_xn, CHANNEL_HIGH)):
        cell.pin(net, island.column(0), channel[0], island.column(4), channel[1])
    return cell.finish()


if __name__ == "__main__":
    main(__doc__, build, {1: None})
