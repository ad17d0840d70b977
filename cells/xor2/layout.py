"""padl_xor2_1 layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from layout.cell import PIN, STRAP, CellDrawing, main  # noqa: E402
from layout.devices import GATE_LENGTH  # noqa: E402
from tech.rules import um  # noqa: E402

SITES = 11

# Device widths in um, as in padl_xor2_1.cdl
WIDTHS = {
    1: {"pass": (0.50, 0.90), "out": (0.74, 1.12)},
}

# Left Activ edges of the X inverter, the pass network and the X_N inverter
LEFT = {"x": 0.13, "pass": 1.385, "xn": 4.34}

# Row edges. The inverter nMOS sits as low as pSD.j lets its gate, so that the pass-node
# track and the A pins can both cross its strap; the pass network is pulled in from the rails
# to make room for the B channel and the A poly bar below it, and the B_N channel and the
# A_N poly bar above it.
INVERTER_EDGES = (0.48, 3.185)
PASS_EDGES = (0.73, 3.07)

# Column 2 is widened so that each rail passes the other's contact on its way to its channel
CROSSING = {2: (0.17, 1, -1)}

# Middle-band tracks: the pass nodes to the inverter gates, and the A and A_N pins above them.
# Their gate contacts have endcaps along the track, so that the two tracks keep M1.b over the
# inverter straps.
TRACK = 1.44
PIN_TRACK = 1.865

# Inverter gate contacts stand off their gate towards the strap, M1.b clear of the outputs
STANDOFF = 0.165

# Channels above and below the pass network, M1.e from the rails and M1.b from the contacts
B_CHANNEL = (0.44, 0.655)
B_N_CHANNEL = (3.10, 3.34)
A_BAR = (0.22, 0.35)
A_N_BAR = (3.43, 3.56)

# Jogs of the crossing rails in the middle band, B_N low and B M1.b above it
B_N_JOG = 1.19
B_JOG = 1.53

# Half width of a Via1 landing on Metal1, kept by the columns that lead to it
LANDING = 0.105


def build(drive):
    size = WIDTHS[drive]
    cell = CellDrawing(f"padl_xor2_{drive}", SITES)
    space = um("M1.b")

    # Pass columns B | pass_x | B_N | pass_xn | B on the nMOS side and B_N | pass_x | B |
    # pass_xn | B_N on the pMOS side, under the gates A | A_N | A | A_N
    inv_x = cell.island(LEFT["x"], [size["out"]], *INVERTER_EDGES)
    network = cell.island(LEFT["pass"], [size["pass"]] * 4, *PASS_EDGES, wide=CROSSING)
    inv_xn = cell.island(LEFT["xn"], [size["out"]], *INVERTER_EDGES)
    n, p = network.n.diffusions, network.p.diffusions

    # supply straps and outputs
    cell.strap(inv_x, 1)
    cell.strap(inv_xn, 0)
    cell.vertical(inv_x, 0, PIN, "X", label=(inv_x.column(0), TRACK))
    cell.vertical(inv_xn, 1, PIN, "X_N", label=(inv_xn.column(1), TRACK))

    # pass_x: column 1 to the gate of the X inverter
    x = cell.vertical(network, 1)
    contact = cell.gate_contact(inv_x.gate(), TRACK, STANDOFF, vertical=False)
    cell.wire(contact - STRAP, TRACK - STRAP, x + STRAP, TRACK + STRAP)

    # pass_xn: column 3 to the gate of the X_N inverter
    x = cell.vertical(network, 3)
    contact = cell.gate_contact(inv_xn.gate(), TRACK, -STANDOFF, vertical=False)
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

    # Cross the rails of column 2 in Metal1: B drops from its pMOS contact midway between its
    # neighbours, and passes left of the nMOS contact to the B channel; B_N rises from its nMOS
    # contact right of the pMOS contact to the B_N channel. Each keeps M1.b from the other's
    # contact and from the pass-node columns, and B keeps clear of them where it can, because
    # the coupling to them adds to the load of the B pair.
    low = n[1].x + 2 * STRAP + space
    high = n[3].x - 2 * STRAP - space
    middle = (n[1].x + high) / 2
    cell.wire(low - STRAP, B_CHANNEL[0], low + STRAP, B_JOG + STRAP)
    cell.wire(low - STRAP, B_JOG - STRAP, middle + STRAP, B_JOG + STRAP)
    cell.wire(middle - STRAP, B_JOG - STRAP, middle + STRAP, p[2].metal[1])
    cell.wire(n[2].x - STRAP, n[2].metal[0], n[2].x + STRAP, B_N_JOG + STRAP)
    cell.wire(n[2].x - STRAP, B_N_JOG - STRAP, high + STRAP, B_N_JOG + STRAP)
    cell.wire(high - STRAP, B_N_JOG - STRAP, high + STRAP, B_N_CHANNEL[1])

    # A: poly bar under the nMOS joins gates 0 and 2; A_N: poly bar over the pMOS joins 1 and 3
    for first, bar, leg in ((0, A_BAR, (A_BAR[0], PASS_EDGES[0])), (1, A_N_BAR, (PASS_EDGES[1], A_N_BAR[1]))):
        cell.wire(network.gate(first) - GATE_LENGTH / 2, bar[0], network.gate(first + 2) + GATE_LENGTH / 2, bar[1],
                  "GatPoly")
        for index in (first, first + 2):
            x = network.gate(index)
            cell.wire(x - GATE_LENGTH / 2, leg[0], x + GATE_LENGTH / 2, leg[1], "GatPoly")

    # A and A_N pins run outwards from the outer gates over the free band beside the pass
    # network and the inverter straps, up to M1.b from the output pins, so that a Via1 from
    # two Metal2 tracks lands on each at any placement
    endcap = um("M1.c1") + um("Cnt.a") / 2
    outer = network.column(1) - STRAP - space - endcap
    contact = cell.gate_contact(network.gate(0), PIN_TRACK, outer - network.gate(0), vertical=False)
    edge = inv_x.column(0) + PIN + space
    cell.pin("A", edge, PIN_TRACK - PIN, contact + endcap, PIN_TRACK + PIN)
    outer = network.column(3) + STRAP + space + endcap
    contact = cell.gate_contact(network.gate(3), PIN_TRACK, outer - network.gate(3), vertical=False)
    edge = inv_xn.column(1) - PIN - space
    cell.pin("A_N", contact - endcap, PIN_TRACK - PIN, edge, PIN_TRACK + PIN)

    return cell.finish()


if __name__ == "__main__":
    main(__doc__, build, WIDTHS)
