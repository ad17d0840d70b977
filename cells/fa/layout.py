"""padl_fa_1 layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from layout.cell import PIN, STRAP, main  # noqa: E402
from layout.dpl import (ACCESS, BAR_HIGH, BAR_LOW, CHANNEL_HIGH, CHANNEL_LOW, CROSS_HIGH, INNER, LANE,  # noqa: E402
                        NARROW_EDGES, OUTER, TOP_LANE, LaneCell, inverter, inverter_gate, network)
from tech.rules import um  # noqa: E402

SITES = 52

# Device widths in um, (nMOS, pMOS) of each finger, as in padl_fa_1.cdl
PROPAGATE = [(0.50, 0.90)] * 4
SUM = [(0.30, 0.30)] * 4
CARRY = [(0.50, 0.30), (0.30, 0.75), (0.30, 0.75), (0.50, 0.30)]
CARRY_N = [(0.30, 0.75), (0.50, 0.30), (0.50, 0.30), (0.30, 0.75)]
UNIT = [(0.37, 0.56)] * 2
DOUBLE = [(0.37, 0.56)] * 4


def build(drive):
    cell = LaneCell(f"padl_fa_{drive}", SITES)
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

    # CI lies under the top lane, so a router reaches it only between the lanes: widen its end column to a
    # Via1 landing there, which Metal2 can reach along the band from past the end of the top lane
    x = carry_n.column(4)
    cell.wire(x - ACCESS, CROSS_HIGH - 0.145, x + ACCESS, CROSS_HIGH + 0.145)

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
