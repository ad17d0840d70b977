"""padl_xor2_1 layout"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from layout.cell import PIN, STRAP, main  # noqa: E402
from layout.dpl import LaneCell  # noqa: E402
from layout.devices import GATE_LENGTH  # noqa: E402
from tech.rules import um  # noqa: E402

SITES = 11

# Device widths in um, as in padl_xor2_1.cdl
WIDTHS = {
    1: {"pass": (0.50, 0.90), "out": (0.74, 1.12)},
}

# Left Activ edges of the X inverter, the pass network and the X_N inverter
LEFT = {"x": 0.13, "pass": 1.15, "xn": 4.18}

# Row edges: the inverters as in padl_bufinv_1; the pass network is pulled in from the
# rails to make room for the B channel and the A poly bar below it, and the B_N channel
# and the A_N poly bar above it
INVERTER_EDGES = (0.60, 3.185)
PASS_EDGES = (0.73, 3.07)

# Middle-band track of the pass nodes to the inverter gates
TRACK = 1.68

# The A and A_N pins share one column beside the pass network, so that a router reaches A from below
# and A_N from above on Metal2 alone. The bars end in contacts on the column's axis, which keeps a
# vertical Metal2 wire M2.b clear of the network's Metal2, and the pins reach left to M1.b from the
# network's last column. They end M1.b short of the pass_xn track that crosses the column.
PIN_OFFSET = 0.52
PIN_LEFT = 0.31
A_TOP = TRACK - STRAP - 0.18
A_N_BOTTOM = TRACK + STRAP + 0.18

# Channels above and below the pass network, M1.e from the rails and M1.b from the contacts
B_CHANNEL = (0.44, 0.655)
B_N_CHANNEL = (3.10, 3.34)
A_BAR = (0.22, 0.35)
A_N_BAR = (3.43, 3.56)

# Half width of a Via1 landing on Metal1, kept by the columns that lead to it
LANDING = 0.105


def build(drive):
    size = WIDTHS[drive]
    cell = LaneCell(f"padl_xor2_{drive}", SITES)

    # Pass columns B | A | pass_x | A_N | B_N | A | pass_xn | A_N | B on the nMOS side; the
    # pMOS side holds B_N, pass_x, B, pass_xn, B_N under the same gates
    inv_x = cell.island(LEFT["x"], [size["out"]], *INVERTER_EDGES)
    network = cell.island(LEFT["pass"], [size["pass"]] * 4, *PASS_EDGES)
    inv_xn = cell.island(LEFT["xn"], [size["out"]], *INVERTER_EDGES)
    n, p = network.n.diffusions, network.p.diffusions

    # supply straps and outputs
    cell.strap(inv_x, 1)
    cell.strap(inv_xn, 0)
    cell.vertical(inv_x, 0, PIN, "X", label=(inv_x.column(0), TRACK))
    cell.vertical(inv_xn, 1, PIN, "X_N", label=(inv_xn.column(1), TRACK))

    # pass_x: column 1 to the gate of the X inverter
    x = cell.vertical(network, 1)
    contact = cell.gate_contact(inv_x.gate(), TRACK, 0.125)
    cell.wire(contact - STRAP, TRACK - STRAP, x + STRAP, TRACK + STRAP)

    # pass_xn: column 3 to the gate of the X_N inverter
    x = cell.vertical(network, 3)
    contact = cell.gate_contact(inv_xn.gate(), TRACK, -0.125)
    cell.wire(x - STRAP, TRACK - STRAP, contact + STRAP, TRACK + STRAP)

    # B: channel under the nMOS joins the outer nMOS columns
    left, right = network.column(0), network.column(4)
    cell.pin("B", left - PIN, B_CHANNEL[0], right + PIN, B_CHANNEL[1])
    for index in (0, 4):
        cell.wire(n[index].x - LANDING, B_CHANNEL[0], n[index].x + LANDING, n[index].metal[1])

    # B_N: channel over the pMOS joins the outer pMOS columns
    cell.pin("B_N", left - PIN, B_N_CHANNEL[0], right + PIN, B_N_CHANNEL[1])
    for index in (0, 4):
        cell.wire(p[index].x - LANDING, p[index].metal[0], p[index].x + LANDING, B_N_CHANNEL[1])

    # Metal2 carries the middle column of each rail over the pass-node columns: B from the
    # pMOS of column 2 to the nMOS of column 0, B_N from the nMOS of column 2 to the pMOS of
    # column 4
    low, high = sum(n[0].metal) / 2, sum(p[0].metal) / 2
    centre = network.column(2)
    half = um("M2.a") / 2
    reach = um("V1.a") / 2 + um("M2.c1")
    for x, y in ((left, low), (centre, high), (centre, low), (right, high)):
        cell.via(x, y)

    # Widen the lone nMOS landing of B_N to the Metal1 area
    wide = math.ceil(um("M1.d") / (2 * reach) / 2 / um("grid")) * um("grid")
    cell.wire(centre - wide, low - reach, centre + wide, low + reach)
    cell.wire(left - half, low - reach, left + half, high + half, "Metal2")
    cell.wire(left - half, high - half, centre + reach, high + half, "Metal2")
    cell.wire(centre - reach, low - half, right + half, low + half, "Metal2")
    cell.wire(right - half, low - half, right + half, high + reach, "Metal2")

    # A: poly bar under the nMOS joins gates 0 and 2; A_N: poly bar over the pMOS joins 1 and 3. Both
    # bars run on to the pin column beside the network.
    column = right + PIN_OFFSET
    for first, bar, leg in ((0, A_BAR, (A_BAR[0], PASS_EDGES[0])), (1, A_N_BAR, (PASS_EDGES[1], A_N_BAR[1]))):
        cell.wire(network.gate(first) - GATE_LENGTH / 2, bar[0], column, bar[1], "GatPoly")
        for index in (first, first + 2):
            x = network.gate(index)
            cell.wire(x - GATE_LENGTH / 2, leg[0], x + GATE_LENGTH / 2, leg[1], "GatPoly")

    # A and A_N pins on contacts to the bars
    y = cell.bar_contact(column, True)
    cell.pin("A", right + PIN_LEFT, y - 0.13, column + PIN, A_TOP)
    y = cell.bar_contact(column, False)
    cell.pin("A_N", right + PIN_LEFT, A_N_BOTTOM, column + PIN, y + 0.13)

    return cell.finish()


if __name__ == "__main__":
    main(__doc__, build, WIDTHS)
