"""Comparison with a fine-step characterisation"""

import copy
import json

import pytest

from char import stepcheck


def result(values, side=None, corner="typ_1p20V_25C"):
    """A one-arc characterisation of a cell with a 1 x 2 delay table."""
    return {"cell": "test_inv", "slews": [0.0186], "loads": {"Y": [0.001, 0.01]},
            "corners": {corner: {"arcs": [{"output": "Y", "group": ["A"], "side": side,
                                           "tables": {"cell_rise": [list(values)]}}]}}}


def test_equal_tables_pass():
    summary, failures = stepcheck.compare(result([0.1, 0.2]), result([0.1, 0.2]))
    assert failures == []
    assert summary["typ_1p20V_25C"]["entries"] == 2
    assert summary["typ_1p20V_25C"]["worst_excess"] == 0


@pytest.mark.parametrize("value, fails", [(0.1049, False), (0.1051, True), (0.0219, False), (0.0221, True)])
def test_entry_just_within_and_just_past_the_tolerance(value, fails):
    reference = 0.1 if value > 0.05 else 0.02
    _, failures = stepcheck.compare(result([value, 0.2]), result([reference, 0.2]))
    assert bool(failures) == fails


@pytest.mark.parametrize("values", [[0.103, 0.21], [0.21, 0.103]])
def test_worst_entry_in_either_order(values):
    summary, _ = stepcheck.compare(result(values), result([0.1, 0.1]))
    worst = summary["typ_1p20V_25C"]
    assert worst["worst_excess"] == pytest.approx(0.11 / 0.005)
    assert f"[0, {values.index(0.21)}]" in worst["worst"]


def test_arc_of_one_step_only_fails():
    fine = result([0.1, 0.2])
    fine["corners"]["typ_1p20V_25C"]["arcs"].append(
        {"output": "Y", "group": ["A"], "side": {"B": 1}, "tables": {"cell_rise": [[0.1, 0.2]]}})
    _, failures = stepcheck.compare(result([0.1, 0.2]), fine)
    assert len(failures) == 1 and "only the fine step" in failures[0]


@pytest.mark.parametrize("garble", ["grid", "corner", "number", "empty", "cell", "twice"])
def test_garbled_characterisation_fails(garble):
    ours, fine = result([0.1, 0.2]), result([0.1, 0.2])
    if garble == "grid":
        fine["loads"]["Y"] = [0.001, 0.02]
    elif garble == "corner":
        fine = result([0.1, 0.2], corner="slow_1p08V_125C")
    elif garble == "number":
        fine["corners"]["typ_1p20V_25C"]["arcs"][0]["tables"]["cell_rise"] = [[float("nan"), 0.2]]
    elif garble == "empty":
        ours, fine = result([]), result([])
    elif garble == "cell":
        fine["cell"] = "test_buf"
    else:
        fine["corners"]["typ_1p20V_25C"]["arcs"].append(copy.deepcopy(fine["corners"]["typ_1p20V_25C"]["arcs"][0]))
    with pytest.raises(ValueError):
        stepcheck.compare(ours, fine)


def test_command_fails_on_a_missing_or_unread_file(tmp_path):
    ours = tmp_path / "ours.json"
    ours.write_text(json.dumps(result([0.1, 0.2])))
    assert stepcheck.main([str(ours), str(tmp_path / "missing.json")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "test_inv"}')
    assert stepcheck.main([str(ours), str(garbled)]) == 1


def test_command_fails_on_an_entry_outside(tmp_path):
    ours, fine = tmp_path / "ours.json", tmp_path / "fine.json"
    ours.write_text(json.dumps(result([0.1, 0.2])))
    fine.write_text(json.dumps(result([0.1, 0.25])))
    assert stepcheck.main([str(ours), str(fine)]) == 1
    fine.write_text(json.dumps(result([0.1, 0.2])))
    assert stepcheck.main([str(ours), str(fine)]) == 0


def test_fine_characterisation_of_another_cell_or_a_missing_result_fails(tmp_path):
    from char.__main__ import main
    from tests.conftest import ROOT

    earlier = tmp_path / "earlier.json"
    earlier.write_text(json.dumps({"cell": "padl_bufinv_1", "max_capacitance": {"X": 0.3, "X_N": 0.3}}))
    common = ["--netlist", str(ROOT / "build" / "extracted" / "padl_xor2_1.spice"),
              "--lef", str(ROOT / "lef" / "padl.lef"), "--folder", str(tmp_path / "runs")]
    assert main(["padl_xor2_1", "-o", str(tmp_path / "fine.json"), "--fine-from", str(earlier)] + common) == 1
    assert main(["padl_xor2_1", "-o", str(tmp_path / "fine.json"), "--fine-from", str(tmp_path / "none.json")]
                + common) == 1
    assert not (tmp_path / "fine.json").exists()
