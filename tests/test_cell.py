# Device column drawing tests

import klayout.db as db
import pytest

from layout.cell import CellDrawing
from layout.devices import GATE_LENGTH, nm
from tech.rules import LAYERS, um


def region(cell, name):
    number, datatype = LAYERS[name]
    return db.Region(cell.draw.cell.begin_shapes_rec(cell.layout.layer(number, datatype))).merged()


def enclosure(outer, inner):
    """Least margin of the outer box around the inner box on the x sides and on the y sides, in um."""
    return (min(inner.left - outer.left, outer.right - inner.right) / 1000,
            min(inner.bottom - outer.bottom, outer.top - inner.top) / 1000)


@pytest.mark.parametrize("vertical", [True, False])
def test_via_landings(vertical):
    print(f"cell: Via1 landings, endcaps {'vertical' if vertical else 'horizontal'}")
    cell = CellDrawing("test_via", 2)
    cell.via(0.5, 1.8, vertical=vertical)
    via = region(cell, "Via1").bbox()
    assert via.width() == via.height() == nm(um("V1.a"))
    metal1 = [box for box in (polygon.bbox() for polygon in region(cell, "Metal1").each())
              if box.contains(via.center())][0]
    metal2 = region(cell, "Metal2").bbox()
    across, along = enclosure(metal1, via) if vertical else enclosure(metal1, via)[::-1]
    assert across >= um("V1.c") - 1e-9 and along >= um("V1.c1") - 1e-9
    across, along = enclosure(metal2, via) if vertical else enclosure(metal2, via)[::-1]
    assert across >= um("M2.c") - 1e-9 and along >= um("M2.c1") - 1e-9
    assert min(metal2.width(), metal2.height()) >= nm(um("M2.a"))


@pytest.mark.parametrize("offset", [0.125, -0.155, 0.0])
def test_gate_contact_pad(offset):
    print(f"cell: gate contact offset {offset} um keeps Cnt.d and covers the gate")
    cell = CellDrawing("test_contact", 3)
    centre = cell.gate_contact(0.7, 1.68, offset)
    assert centre == pytest.approx(0.7 + offset)
    contact = [polygon.bbox() for polygon in region(cell, "Cont").each()
               if polygon.bbox().center().y == nm(1.68)][0]
    pad = region(cell, "GatPoly").bbox()
    assert min(enclosure(pad, contact)) >= um("Cnt.d") - 1e-9
    assert pad.left <= nm(0.7 - GATE_LENGTH / 2) and pad.right >= nm(0.7 + GATE_LENGTH / 2)


def test_island_shares_diffusion():
    print("cell: a four-finger island has five columns and gates on common lines")
    cell = CellDrawing("test_island", 6)
    island = cell.island(0.2, [(0.5, 0.9)] * 4, 0.73, 3.07)
    assert len(island.n.diffusions) == len(island.p.diffusions) == 5
    assert [gate.x for gate in island.n.gates] == [gate.x for gate in island.p.gates]
    assert island.column(2) == island.p.diffusions[2].x
    assert island.gate(3) == island.n.gates[3].x


def test_vertical_pin_and_strap():
    print("cell: a column joined as a pin, and a column strapped to both rails")
    cell = CellDrawing("test_strap", 4)
    island = cell.island(0.2, [(0.74, 1.12)], 0.6, 3.185)
    cell.vertical(island, 0, 0.11, "X")
    cell.strap(island, 1)
    pins = region(cell, "Metal1.pin")
    assert pins.count() == 1 and pins.bbox().width() == nm(0.22)
    metal = list(region(cell, "Metal1").each())

    def piece(diffusion):
        point = db.Point(nm(diffusion.x), nm(sum(diffusion.metal) / 2))
        return [polygon for polygon in metal if polygon.inside(point)][0]

    low, high = piece(island.n.diffusions[1]), piece(island.p.diffusions[1])
    assert low.bbox().bottom <= nm(-0.22) and low.bbox().top < nm(3.56)
    assert high.bbox().top >= nm(4.0) and high.bbox().bottom > nm(0.22)


@pytest.mark.parametrize("order", [[1, 3], [3, 1]])
def test_drains_join_columns(order):
    print(f"cell: drain columns {order} joined by a pin bar on the track, the column pin on {order[0]}")
    cell = CellDrawing("test_drains", 6)
    island = cell.island(0.2, [(0.74, 1.12)] * 4, 0.6, 3.185)
    cell.drains(island, order, "X", 1.68)
    pieces = list(region(cell, "Metal1").each())
    joined = [piece for piece in pieces if piece.inside(db.Point(nm(island.column(1)), nm(1.68)))]
    assert len(joined) == 1 and joined[0].inside(db.Point(nm(island.column(3)), nm(1.68)))
    middle = island.n.diffusions[2]
    assert not joined[0].inside(db.Point(nm(middle.x), nm(sum(middle.metal) / 2)))
    pins = list(region(cell, "Metal1.pin").each())
    assert len(pins) == 1 and pins[0].inside(db.Point(nm(island.column(order[0])), nm(2.5)))
    assert not pins[0].inside(db.Point(nm(island.column(order[1])), nm(2.5)))

    # a Via1 with its Metal1 enclosure fits the pin bar anywhere between the columns
    for x in (island.column(1) + 0.2, (island.column(1) + island.column(3)) / 2, island.column(3) - 0.2):
        along, across = um("V1.a") / 2 + um("V1.c1"), um("V1.a") / 2 + um("V1.c")
        landing = db.Region(db.Box(nm(x - along), nm(1.68 - across), nm(x + along), nm(1.68 + across)))
        assert (landing - region(cell, "Metal1.pin")).is_empty()
    labels = [shape.text for shape in cell.draw.cell.shapes(cell.draw.layer("Metal1.text")).each()]
    assert [(label.string, label.x, label.y) for label in labels] == [("X", nm(island.column(order[0])), nm(1.68))]


def test_gate_bar_joins_gates():
    print("cell: a poly bar joins four gates, and a bar over one gate draws nothing")
    cell = CellDrawing("test_bar", 6)
    island = cell.island(0.2, [(0.74, 1.12)] * 4, 0.6, 3.185)
    assert region(cell, "GatPoly").count() == 4
    cell.gate_bar(island, [0], 1.68)
    assert region(cell, "GatPoly").count() == 4
    cell.gate_bar(island, [0, 1, 2, 3], 1.68)
    assert region(cell, "GatPoly").count() == 1
    assert region(cell, "GatPoly").bbox().width() == nm(island.gate(3) - island.gate(0) + GATE_LENGTH)
