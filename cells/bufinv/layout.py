"""Rail splitter layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from layout.cell import PIN, STRAP, CellDrawing, main  # noqa: E402
from layout.devices import GATE_LENGTH, poly_contact  # noqa: E402
from tech import template as row  # noqa: E402
from tech.rules import um  # noqa: E402

SITES = {1: 9, 4: 16}

# Finger widths in um, (nMOS, pMOS), as in padl_bufinv_1.cdl and padl_bufinv_4.cdl
WIDTHS = {
    1: {"inv1": [(0.55, 0.84)], "tg": [(0.30, 0.50)], "out": [(0.74, 1.12)]},
    4: {"inv1": [(0.55, 0.84)] * 2, "tg": [(0.84, 1.00)], "out": [(0.74, 1.12)] * 4},
}

# Islands left to right: left Activ edge, devices with the net on their gates, and the net
# of each column (S for a supply strap). At drive 4 the first inverter and the X inverter
# share one island, and the Activ steps between their fingers.
ISLANDS = {
    1: {"xn": (0.13, [("out", "n2")], "X_N S"),
        "tg": (1.24, [("tg", None)], "n2 A"),
        "inv1": (2.35, [("inv1", "A")], "S n1"),
        "x": (3.37, [("out", "n1")], "S X")},
    4: {"xn": (0.13, [("out", "n2")], "S X_N S X_N S"),
        "tg": (2.77, [("tg", None)], "n2 A"),
        "buf": (3.98, [("inv1", "A"), ("out", "n1")], "S n1 S X S X S")},
}

# Row edges of the devices: nMOS bottoms and pMOS tops are aligned
N_EDGE = 0.60
P_EDGE = 3.185

# Middle-band track of the gate contacts, drain bars and their wires, on a Metal2 track
TRACK = 1.68

# Gaps beside the transmission gate that carry its tie-gate legs
GAPS = {1: ((1.025, 1.155), (2.135, 2.265)), 4: ((2.555, 2.685), (3.665, 3.795))}

# Centres of the tie-gate poly contacts, each offset towards its rail strap
TIE_CONTACT_X = {1: {"VDD": 0.98, "VSS": 2.28}, 4: {"VDD": 2.51, "VSS": 3.81}}

# Gate contacts, offset along the track from the gate nearest the wire that drives them
CONTACT_OFFSET = {1: {"n2": 0.125, "A": -0.155, "n1": -0.145},
                  4: {"n2": 0.125, "A": -0.155, "n1": -0.10}}


def indices(places):
    """Column or gate indices of a net, from its (island, index) places."""
    return [index for _, index in places]


def build(drive):
    size = WIDTHS[drive]
    offset = CONTACT_OFFSET[drive]
    gap1, gap2 = GAPS[drive]
    cell = CellDrawing(f"padl_bufinv_{drive}", SITES[drive])

    # islands, with the columns and gates of each net as (island, index)
    placed, columns, gates = {}, {}, {}
    for name, (left, devices, column_nets) in ISLANDS[drive].items():
        fingers = [width for device, _ in devices for width in size[device]]
        island = placed[name] = cell.island(left, fingers, N_EDGE, P_EDGE, joined=name != "tg")
        for index, net in enumerate(column_nets.split()):
            columns.setdefault(net, []).append((island, index))
        gate_nets = [net for device, net in devices for _ in size[device]]
        for index, net in enumerate(gate_nets):
            gates.setdefault(net, []).append((island, index))

    xn, tg = placed["xn"], placed["tg"]
    inv1, inv2 = gates["A"][0][0], gates["n1"][0][0]

    # supply straps
    for island, index in columns["S"]:
        cell.strap(island, index)

    # outputs, the outer column wide enough for a Via1
    cell.drains(xn, indices(columns["X_N"]), "X_N", TRACK)
    cell.drains(inv2, indices(columns["X"])[::-1], "X", TRACK)

    # n2: transmission gate output to the gates of the X_N inverter
    cell.vertical(tg, 0)
    cell.gate_bar(xn, indices(gates["n2"]), TRACK)
    contact = cell.gate_contact(xn.gate(indices(gates["n2"])[-1]), TRACK, offset["n2"])
    cell.wire(contact - STRAP, TRACK - STRAP, tg.column(0) + STRAP, TRACK + STRAP)

    # A: transmission gate input and gates of the first inverter
    a_x = cell.vertical(tg, 1, PIN)
    cell.gate_bar(inv1, indices(gates["A"]), TRACK)
    contact = cell.gate_contact(inv1.gate(indices(gates["A"])[0]), TRACK, offset["A"])
    cell.pin("A", a_x - PIN, TRACK - PIN, contact + STRAP, TRACK + PIN)
    cell.wire(a_x - PIN, tg.n.diffusions[1].metal[0], a_x + PIN, tg.p.diffusions[1].metal[1], "Metal1.pin")

    # n1: first inverter output to the gates of the X inverter
    n1_x = cell.vertical(inv1, indices(columns["n1"])[0])
    x = inv2.gate(indices(gates["n1"])[0])
    cell.gate_bar(inv2, indices(gates["n1"]), TRACK)
    cell.gate_contact(x, TRACK, offset["n1"])
    cell.wire(n1_x - STRAP, TRACK - STRAP, x - GATE_LENGTH / 2, TRACK + STRAP)

    # Pads of the tie gates sit Gat.d from the tie Activ, contact Cnt.d inside
    reach = um("Cnt.d") + um("Cnt.a") / 2
    wn, wp = size["tg"][0]
    x = tg.gate()

    # transmission gate nMOS gate to VDD, up through the gap beside the X_N inverter
    leg = N_EDGE + wn + um("Gat.d")
    top = row.WELL_TIE_ACTIV_Y[0] - um("Gat.d")
    contact = (TIE_CONTACT_X[drive]["VDD"], top - reach)
    cell.wire(gap1[0], leg, x + GATE_LENGTH / 2, leg + GATE_LENGTH, "GatPoly")
    cell.wire(gap1[0], leg, gap1[1], top, "GatPoly")
    poly_contact(cell.draw, *contact, pad=(contact[0] - reach, top - 2 * reach, gap1[1], top))
    cell.wire(xn.column(-1) - STRAP, contact[1] - reach + um("Cnt.d") - um("M1.c1"),
              contact[0] + um("Cnt.a") / 2, row.CELL_HEIGHT)

    # transmission gate pMOS gate to VSS, down through the gap beside the first inverter
    leg = P_EDGE - wp - um("Gat.d")
    bottom = row.SUBSTRATE_TIE_ACTIV_Y[1] + um("Gat.d")
    contact = (TIE_CONTACT_X[drive]["VSS"], bottom + reach)
    cell.wire(x - GATE_LENGTH / 2, leg - GATE_LENGTH, gap2[1], leg, "GatPoly")
    cell.wire(gap2[0], bottom, gap2[1], leg, "GatPoly")
    poly_contact(cell.draw, *contact, pad=(contact[0] - reach, bottom, contact[0] + reach, bottom + 2 * reach))
    cell.wire(contact[0] - um("Cnt.a") / 2, 0.0, inv1.column(0) + STRAP,
              contact[1] + um("Cnt.a") / 2 + um("M1.c1"))

    return cell.finish()


if __name__ == "__main__":
    main(__doc__, build, WIDTHS)
