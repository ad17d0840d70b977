"""padl_bufinv_1 layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from layout.cell import PIN, STRAP, CellDrawing, main  # noqa: E402
from layout.devices import GATE_LENGTH, poly_contact  # noqa: E402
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


def build(drive):
    size = WIDTHS[drive]
    cell = CellDrawing(f"padl_bufinv_{drive}", SITES)
    placed = {}
    for name, left in ISLANDS.items():
        widths = size["out"] if name in ("inv4", "inv2") else size[name]
        placed[name] = cell.island(left, [widths], N_EDGE, P_EDGE, joined=name != "tg")

    inv4, tg, inv1, inv2 = (placed[name] for name in ISLANDS)

    # supply straps
    cell.strap(inv4, 1)
    cell.strap(inv1, 0)
    cell.strap(inv2, 0)

    # outputs, wide enough for a Via1
    cell.vertical(inv4, 0, PIN, "X_N", label=(inv4.column(0), TRACK))
    cell.vertical(inv2, 1, PIN, "X", label=(inv2.column(1), TRACK))

    # n2: transmission gate output to the gate of inv4
    cell.vertical(tg, 0)
    x = inv4.gate()
    cell.gate_contact(x, TRACK, 0.125)
    cell.wire(x + 0.045, TRACK - STRAP, tg.column(0) + STRAP, TRACK + STRAP)

    # A: transmission gate input and gate of inv1
    a_x = cell.vertical(tg, 1, PIN)
    x = inv1.gate()
    cell.gate_contact(x, TRACK, -0.155)
    cell.pin("A", a_x - PIN, TRACK - PIN, x - 0.075, TRACK + PIN)
    cell.wire(a_x - PIN, tg.n.diffusions[1].metal[0], a_x + PIN, tg.p.diffusions[1].metal[1], "Metal1.pin")

    # n1: inv1 output to the gate of inv2
    n1_x = cell.vertical(inv1, 1)
    x = inv2.gate()
    cell.gate_contact(x, TRACK, -0.145)
    cell.wire(n1_x - STRAP, TRACK - STRAP, x - GATE_LENGTH / 2, TRACK + STRAP)

    # Pads of the tie gates sit Gat.d from the tie Activ, contact Cnt.d inside
    reach = um("Cnt.d") + um("Cnt.a") / 2
    wn, wp = WIDTHS[drive]["tg"]
    x = tg.gate()

    # transmission gate nMOS gate to VDD, up through the gap beside inv4
    leg = N_EDGE + wn + um("Gat.d")
    top = row.WELL_TIE_ACTIV_Y[0] - um("Gat.d")
    contact = (TIE_CONTACT_X["VDD"], top - reach)
    cell.wire(GAP1[0], leg, x + GATE_LENGTH / 2, leg + GATE_LENGTH, "GatPoly")
    cell.wire(GAP1[0], leg, GAP1[1], top, "GatPoly")
    poly_contact(cell.draw, *contact, pad=(contact[0] - reach, top - 2 * reach, GAP1[1], top))
    cell.wire(inv4.column(1) - STRAP, contact[1] - reach + um("Cnt.d") - um("M1.c1"),
              contact[0] + um("Cnt.a") / 2, row.CELL_HEIGHT)

    # transmission gate pMOS gate to VSS, down through the gap beside inv1
    leg = P_EDGE - wp - um("Gat.d")
    bottom = row.SUBSTRATE_TIE_ACTIV_Y[1] + um("Gat.d")
    contact = (TIE_CONTACT_X["VSS"], bottom + reach)
    cell.wire(x - GATE_LENGTH / 2, leg - GATE_LENGTH, GAP2[1], leg, "GatPoly")
    cell.wire(GAP2[0], bottom, GAP2[1], leg, "GatPoly")
    poly_contact(cell.draw, *contact, pad=(contact[0] - reach, bottom, contact[0] + reach, bottom + 2 * reach))
    cell.wire(contact[0] - um("Cnt.a") / 2, 0.0, inv1.column(0) + STRAP,
              contact[1] + um("Cnt.a") / 2 + um("M1.c1"))

    return cell.finish()


if __name__ == "__main__":
    main(__doc__, build, WIDTHS)
