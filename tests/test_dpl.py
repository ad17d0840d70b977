# DPL network and lane drawing tests

import klayout.db as db
import pytest

from layout import dpl
from layout.devices import nm
from tech.rules import LAYERS, um

FINGERS = [(0.30, 0.30)] * 4


def region(cell, name):
    number, datatype = LAYERS[name]
    return db.Region(cell.draw.cell.begin_shapes_rec(cell.layout.layer(number, datatype))).merged()


@pytest.mark.parametrize("side", ["left", "right"])
def test_wraps_on_one_side_stand_inner_and_outer(side):
    print(f"dpl: both wraps on the {side}")
    cell = dpl.LaneCell("test_wraps", 12)
    island, low, high = dpl.network(cell, 1.5, FINGERS, (side, side), dpl.NARROW_EDGES)
    edge = island.n.right if side == "right" else island.n.left
    sign = 1 if side == "right" else -1
    assert low == pytest.approx(edge + sign * dpl.INNER)
    assert high == pytest.approx(edge + sign * dpl.OUTER)


def test_wraps_on_both_sides_stand_inner():
    print("dpl: one wrap on each side")
    cell = dpl.LaneCell("test_wraps", 12)
    island, low, high = dpl.network(cell, 1.5, FINGERS, ("left", "right"), dpl.NARROW_EDGES)
    assert low == pytest.approx(island.n.left - dpl.INNER)
    assert high == pytest.approx(island.n.right + dpl.INNER)


@pytest.mark.parametrize("wraps", [("left",), ("up", "right"), ("left", "right", "left"), ()])
def test_garbled_wraps_fail(wraps):
    print(f"dpl: wraps {wraps}")
    cell = dpl.LaneCell("test_wraps", 12)
    with pytest.raises(ValueError):
        dpl.network(cell, 1.5, FINGERS, wraps, dpl.NARROW_EDGES)


def test_crossovers_keep_m2_spacing_between_wraps():
    print("dpl: crossover landings of the two wraps")
    cell = dpl.LaneCell("test_wraps", 12)
    dpl.network(cell, 1.5, FINGERS, ("right", "right"), dpl.NARROW_EDGES)
    assert region(cell, "Metal2").space_check(nm(um("M2.b"))).is_empty()


@pytest.mark.parametrize("extend", [1, -1])
def test_lone_landing_meets_the_metal1_area(extend):
    print(f"dpl: lone Via1 landing, extended {extend}")
    cell = dpl.LaneCell("test_drop", 4)
    cell.drop(1.0, 1.86, extend)
    metal1 = region(cell, "Metal1")
    lone = [polygon for polygon in metal1.each() if polygon.bbox().top < nm(3.0) and polygon.bbox().bottom > nm(0.5)]
    assert len(lone) == 1 and lone[0].area() >= nm(1) * nm(um("M1.d"))


def test_bare_landing_misses_the_metal1_area():
    print("dpl: lone Via1 landing without extension")
    cell = dpl.LaneCell("test_drop", 4)
    cell.drop(1.0, 1.86)
    lone = [polygon for polygon in region(cell, "Metal1").each()
            if polygon.bbox().top < nm(3.0) and polygon.bbox().bottom > nm(0.5)]
    assert lone[0].area() < nm(1) * nm(um("M1.d"))
