"""Kit comparison tests"""

from types import SimpleNamespace

import numpy
import pytest

from char import kitcompare, libread
from char.spice import CORNERS
from tests.conftest import ROOT


def flat(value, shape=(2, 2)):
    return numpy.full(shape, value)


def test_point_just_inside_and_just_past_the_bound():
    kit = flat(100.0)
    ours = flat(100.0)
    ours[0, 1] = 124.9
    assert kitcompare.judge({("A->Y", "cell_rise"): (ours, kit)}, typical=False)[1] == []
    ours[0, 1] = 125.1
    assert len(kitcompare.judge({("A->Y", "cell_rise"): (ours, kit)}, typical=False)[1]) == 1


def test_median_just_inside_and_just_past_the_bound():
    kit = flat(100.0)
    assert kitcompare.judge({("A->Y", "cell_rise"): (flat(109.9), kit)}, typical=True)[1] == []
    failures = kitcompare.judge({("A->Y", "cell_rise"): (flat(110.1), kit)}, typical=True)[1]
    assert len(failures) == 1 and "median" in failures[0]
    assert kitcompare.judge({("A->Y", "cell_rise"): (flat(110.1), kit)}, typical=False)[1] == []


def test_worst_point_in_both_orders():
    kit = flat(100.0)
    for first, second in ((130.0, 90.0), (90.0, 130.0)):
        ours = numpy.array([[first, 100.0], [second, 100.0]])
        failures = kitcompare.judge({("A->Y", "cell_rise"): (ours, kit)}, typical=False)[1]
        assert len(failures) == 1 and "+30.0%" in failures[0]


def test_swapped_edges_are_caught_in_both_orders():
    rise, fall = flat(130.0), flat(100.0)
    tables = {("A->Y", "cell_rise"): (fall, rise), ("A->Y", "cell_fall"): (rise, fall)}
    assert any("ordered" in failure for failure in kitcompare.judge(tables, typical=False)[1])
    tables = {("A->Y", "cell_rise"): (rise, fall), ("A->Y", "cell_fall"): (fall, rise)}
    assert any("ordered" in failure for failure in kitcompare.judge(tables, typical=False)[1])


def test_edges_closer_than_the_order_bound_may_swap():
    assert kitcompare.misordered(flat(100.0), flat(119.0), flat(119.0), flat(100.0)) == []
    assert len(kitcompare.misordered(flat(100.0), flat(121.0), flat(121.0), flat(100.0))) == 4


@pytest.mark.parametrize("ours, kit", [
    (flat(1.0, (2, 3)), flat(1.0)),
    (flat(float("nan")), flat(1.0)),
    (flat(1.0), flat(0.0)),
    (numpy.zeros((0, 0)), numpy.zeros((0, 0))),
])
def test_garbled_tables_fail(ours, kit):
    with pytest.raises(ValueError):
        kitcompare.errors(ours, kit)


def test_nothing_to_compare_fails():
    with pytest.raises(ValueError):
        kitcompare.judge({}, typical=True)


# arcs matched with the kit's Liberty, and the command, with characterise stubbed

CASES = ROOT / "tests" / "cases" / "kitcompare"
SLEWS = [0.01, 0.1]
LOADS = [0.001, 0.01]
INV = {"cell_rise": [[0.10, 0.20], [0.30, 0.40]], "rise_transition": [[0.05, 0.10], [0.15, 0.20]],
       "cell_fall": [[0.10, 0.20], [0.30, 0.40]], "fall_transition": [[0.05, 0.10], [0.15, 0.20]]}


def scaled(tables, factor):
    return {kind: [[value * factor for value in row] for row in values] for kind, values in tables.items()}


def inverter(tables=INV, loads=LOADS, slews=SLEWS):
    arcs = [{"output": "Y", "group": ["A"], "side": None, "senses": {"A": "negative_unate"}, "tables": tables}]
    return {"cell": "case_inv_1", "slews": slews, "loads": {"Y": loads},
            "corners": {corner: {"arcs": arcs} for corner in CORNERS}}


def xor(states=True, sense="positive_unate"):
    """An XOR2 of the kit's figures: the default arc has the largest delay of the two when arcs at each point."""
    low = {"cell_rise": [[0.25, 0.20], [0.30, 0.40]], "cell_fall": [[0.10, 0.20], [0.30, 0.40]]}
    high = {"cell_rise": [[0.20, 0.30], [0.40, 0.50]], "cell_fall": [[0.20, 0.30], [0.40, 0.50]]}
    slowest = {"cell_rise": [[0.25, 0.30], [0.40, 0.50]], "cell_fall": [[0.20, 0.30], [0.40, 0.50]]}
    arcs = [{"output": "X", "group": ["A"], "side": None, "senses": {"A": "non_unate"}, "tables": slowest}]
    if states:
        arcs += [{"output": "X", "group": ["A"], "side": {"B": 0}, "senses": {"A": sense}, "tables": low},
                 {"output": "X", "group": ["A"], "side": {"B": 1}, "senses": {"A": "negative_unate"}, "tables": high}]
    return {"cell": "case_xor2_1", "slews": SLEWS, "loads": {"X": LOADS},
            "corners": {corner: {"arcs": arcs} for corner in CORNERS}}


def test_arcs_matched_by_when_condition():
    tables, failures = kitcompare.kit_tables(libread.read(CASES / "kit.lib"), "case_xor2_1", xor(), "typ_1p20V_25C")
    print(f"kitcompare case: {sorted(tables)}")
    assert failures == []
    assert sorted({arc for arc, _ in tables}) == ["A->X", "A->X when !B", "A->X when B"]
    for (arc, kind), (ours, kit) in tables.items():
        assert numpy.allclose(ours, kit), (arc, kind)


def test_default_arc_against_the_slowest_of_the_kits_when_arcs():
    # the kit's default arc is a copy of its when "B" arc, which is the faster at the first point
    tables, _ = kitcompare.kit_tables(libread.read(CASES / "kit.lib"), "case_xor2_1", xor(), "typ_1p20V_25C")
    assert tables["A->X", "cell_rise"][1].tolist() == [[0.25, 0.30], [0.40, 0.50]]


def test_kit_arc_that_we_lack_fails():
    _, failures = kitcompare.kit_tables(libread.read(CASES / "kit.lib"), "case_xor2_1", xor(states=False),
                                        "typ_1p20V_25C")
    assert sorted(failures) == ["A->X when !B: the kit's arc has none of ours",
                                "A->X when B: the kit's arc has none of ours"]


def test_our_arc_that_the_kit_lacks_fails():
    result = inverter()
    result["corners"]["typ_1p20V_25C"]["arcs"].append(
        {"output": "Y", "group": ["A"], "side": {"B": 1}, "senses": {"A": "negative_unate"}, "tables": INV})
    _, failures = kitcompare.kit_tables(libread.read(CASES / "kit.lib"), "case_inv_1", result, "typ_1p20V_25C")
    assert failures == ["A->Y when B: the kit's Liberty has 0 such arcs"]


def test_sense_other_than_the_kits_fails():
    _, failures = kitcompare.kit_tables(libread.read(CASES / "kit.lib"), "case_xor2_1", xor(sense="negative_unate"),
                                        "typ_1p20V_25C")
    assert len(failures) == 1 and "sense" in failures[0]


@pytest.mark.parametrize("loads", [[0.001, 0.011], [0.001, 0.009], [0.001]])
def test_load_index_other_than_the_kits_fails(loads):
    with pytest.raises(ValueError, match="loads"):
        kitcompare.kit_tables(libread.read(CASES / "kit.lib"), "case_inv_1", inverter(loads=loads), "typ_1p20V_25C")


def test_slew_index_other_than_the_kits_fails():
    with pytest.raises(ValueError, match="slews"):
        kitcompare.kit_tables(libread.read(CASES / "kit.lib"), "case_inv_1", inverter(slews=[0.01, 0.2]),
                              "typ_1p20V_25C")


def command(monkeypatch, result, liberty="kit.lib"):
    """Runs main() on a stubbed characterisation against a Liberty case."""
    monkeypatch.setattr(kitcompare, "describe", lambda name, *_: (SimpleNamespace(name=name), None))
    monkeypatch.setattr(kitcompare, "characterise", lambda cell, folder, jobs: result | {
        "runs": {corner: {"count": 1, "cpu_s": 0.0} for corner in CORNERS}})
    monkeypatch.setattr(kitcompare, "kit_liberty", lambda corner: CASES / liberty)
    return kitcompare.main([result["cell"]])


def test_command_passes_a_cell_within_its_bounds(monkeypatch):
    assert command(monkeypatch, inverter(scaled(INV, 1.05))) == 0


@pytest.mark.parametrize("factor", [1.3, 0.7])
def test_command_exits_nonzero_on_a_broken_bound(monkeypatch, capsys, factor):
    assert command(monkeypatch, inverter(scaled(INV, factor))) == 1
    assert "FAIL case_inv_1" in capsys.readouterr().out


def test_command_exits_nonzero_on_an_unmatched_arc(monkeypatch):
    assert command(monkeypatch, xor(states=False)) == 1


def test_command_exits_nonzero_on_another_load_index(monkeypatch):
    assert command(monkeypatch, inverter(loads=[0.001, 0.02])) == 1


@pytest.mark.parametrize("liberty", ["garbled.lib", "missing.lib"])
def test_command_exits_nonzero_on_a_bad_kit_liberty(monkeypatch, liberty):
    assert command(monkeypatch, inverter(), liberty) == 1


def test_printed_error_is_in_percent_of_the_kits_figure(capsys):
    kit = flat(100.0)
    ours = flat(100.0)
    ours[0, 0] = 150.0
    ours[1, 1] = 50.0
    kitcompare.print_tables("typ_1p20V_25C", {("A->Y", "cell_rise"): (ours, kit)})
    rows = [line.split() for line in capsys.readouterr().out.splitlines()[2:]]
    assert rows == [["+50.0", "+0.0"], ["+0.0", "-50.0"]]
