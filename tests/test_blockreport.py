"""Block report tests"""

import os
import re
from pathlib import Path

import pytest

from benches.shared_rail import interpolate, library_units, table_axes
from char import libread
from conftest import ROOT
from flow import blockreport

CASES = ROOT / "tests" / "cases" / "blockreport"
NETLIST = ROOT / "tests" / "fixtures" / "function" / "showcase_6_final.v"


def corner(name):
    print(f"blockreport case {name}", flush=True)
    return blockreport.read_corner(CASES / f"{name}.txt")


def edited(tmp_path, name, old, new):
    text = (CASES / f"{name}.txt").read_text()
    assert old in text
    path = tmp_path / f"{name}.txt"
    path.write_text(text.replace(old, new, 1))
    return path


def test_routed_corners_pass(tmp_path):
    for name in ("typ", "slow"):
        found = corner(name)
        assert found["corner"] == name
        assert blockreport.judge(found) == []
        assert [cell for _, cell in blockreport.cells_on_path(found)].count("padl_xor2_1") == 4
    output = tmp_path / "report.md"
    code = blockreport.main([str(CASES / "typ.txt"), str(CASES / "slow.txt"), "--skew-corner", "slow",
                             "--block", "padl_showcase", "-o", str(output)])
    assert code == 0
    text = output.read_text()
    assert "- PASS" in text and "## Rail arrival difference, slow" in text
    assert "## Rail arrival difference, typ" not in text


@pytest.mark.parametrize("reports", [("no_padl_liberty", "slow"), ("typ", "slew_everywhere")])
def test_faulty_corner_exits_1(tmp_path, capsys, reports):
    print(f"blockreport exit status with the fault in {reports}", flush=True)
    output = tmp_path / "report.md"
    code = blockreport.main([*(str(CASES / f"{name}.txt") for name in reports), "--skew-corner", "slow",
                             "--block", "padl_showcase", "-o", str(output)])
    printed = capsys.readouterr().out
    assert code == 1
    assert "blockreport: FAIL " in printed and "- FAIL " in output.read_text()
    assert "- PASS" not in output.read_text()


def test_liberty_left_out_fails():
    faults = blockreport.judge(corner("no_padl_liberty"))
    assert any("no padl_* library cell" in fault for fault in faults)
    assert any("critical path holds no PADL instance" in fault for fault in faults)
    assert any("PADL pins have no arrival" in fault for fault in faults)


def test_critical_path_without_padl_fails():
    # The output port's point names the top module, padl_showcase, as its cell
    found = corner("late_outputs")
    assert any(point.get("cell") == "padl_showcase" for point in found["path"])
    assert blockreport.judge(found) == ["typ: the critical path holds no PADL instance"]


def test_slew_violation_at_padl_input_fails():
    faults = blockreport.judge(corner("slew_everywhere"))
    assert faults and all("at PADL input" in fault for fault in faults)
    assert any("row[5].u_xor/B_N" in fault for fault in faults)


def test_slew_violation_elsewhere_is_listed(tmp_path):
    found = corner("slew_ports")
    assert len(found["slew"]) == 9
    assert blockreport.judge(found) == []
    output = tmp_path / "report.md"
    assert blockreport.main([str(CASES / "slew_ports.txt"), "--skew-corner", "slow", "--block", "b",
                             "-o", str(output)]) == 0
    assert output.read_text().count("(VIOLATED)") == 0 and "| `x[7]` | 0.05 |" in output.read_text()


def test_slew_just_past_limit(tmp_path):
    row = "row[3].u_xor/{pin}                         0.1498    0.1499   -0.0001 (VIOLATED)\n== area"
    for pin, failing in (("A_N", True), ("X_N", False)):
        print(f"blockreport slew just past the limit at {pin}", flush=True)
        path = edited(tmp_path, "slow", "== area", "max slew\n" + row.format(pin=pin))
        faults = blockreport.judge(blockreport.read_corner(path))
        assert bool(faults) == failing


def test_worst_skew_in_both_orders():
    pins = {
        "u1/A": ("padl_xor2_1", "input", 1.000, 2.000),
        "u1/A_N": ("padl_xor2_1", "input", 2.010, 1.030),
        "u2/B": ("padl_xor2_1", "input", 1.000, 1.000),
        "u2/B_N": ("padl_xor2_1", "input", 1.000, 1.020),
        "u2/X": ("padl_xor2_1", "output", 9.0, 9.0),
        "u2/X_N": ("padl_xor2_1", "output", 0.0, 0.0),
    }
    skews = blockreport.pair_skews(pins)
    assert [(i, p) for i, p, _, _ in skews] == [("u1", "A"), ("u2", "B")]
    assert skews[0][2:] == pytest.approx((0.030, 0.010))
    for order in (skews, skews[::-1]):
        worst = blockreport.worst_skew(order)
        assert worst[:3] == ("u1", "A", "rising") and worst[3] == pytest.approx(0.030)
    assert blockreport.worst_skew([]) is None


def pin_line(name):
    return next(line for line in (CASES / "slow.txt").read_text().splitlines() if line.startswith(name + " "))


@pytest.mark.parametrize("pin, field, failing", [
    ("row[0].u_xor/A_N", 6, True),
    ("row[0].u_xor/X", 6, True),
    ("split[0].u_a/X_N", 6, True),
    ("split[0].u_a/A", 6, False),
    ("split[0].u_a/A", 5, True),
])
def test_dont_touch_marks(tmp_path, pin, field, failing):
    print(f"blockreport mark {field} cleared on {pin}", flush=True)
    line = pin_line(pin)
    fields = line.split()
    fields[field] = "0"
    found = blockreport.read_corner(edited(tmp_path, "slow", line, " ".join(fields)))
    faults = blockreport.judge(found)
    assert bool(faults) == failing
    assert all("not dont_touch" in fault for fault in faults)


def test_untimed_pin_fails(tmp_path):
    line = pin_line("row[0].u_xor/A_N")
    fields = line.split()
    fields[4] = "-INF"
    path = edited(tmp_path, "slow", line, " ".join(fields))
    found = blockreport.read_corner(path)
    assert ("row[0].u_xor", "A") not in [(i, p) for i, p, _, _ in blockreport.pair_skews(found["pins"])]
    assert blockreport.judge(found) == ["slow: 1 PADL pins have no arrival, for example row[0].u_xor/A_N"]


def test_skew_by_hand():
    # tree[7].u_xor A/A_N at the slow corner, from the padl_pins lines of the case
    lines = {}
    for line in (CASES / "slow.txt").read_text().splitlines():
        if line.startswith(("tree[7].u_xor/A ", "tree[7].u_xor/A_N ")):
            name, _, _, rise, fall, _, _ = line.split()
            lines[name] = (float(rise), float(fall))
    true, complement = lines["tree[7].u_xor/A"], lines["tree[7].u_xor/A_N"]
    skews = dict(((i, p), (r, f)) for i, p, r, f in blockreport.pair_skews(corner("slow")["pins"]))
    assert skews["tree[7].u_xor", "A"] == pytest.approx((abs(true[0] - complement[1]),
                                                         abs(true[1] - complement[0])))


def test_area_against_netlist_and_lef():
    # Recompute the cell area from the final netlist of the same run and the LEF sizes. The netlist
    # is the old showcase, which the pair check now fails on the drive rule, and its area still
    # must match the reports of its own run.
    sizes = {}
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    for lef in (kit, ROOT / "lef" / "padl.lef"):
        for name, width, height in re.findall(r"MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+)", lef.read_text(), re.S):
            sizes[name] = float(width) * float(height)
    cells = re.findall(r"^\s*(sg13g2_\w+|padl_\w+)\s", NETLIST.read_text(), re.M)
    assert cells
    assert corner("slow")["area"] == pytest.approx(sum(sizes[cell] for cell in cells), abs=0.01)


def test_stage_delay_by_hand():
    # row[7].u_xor B_N to X at the slow corner; X rises on this path, as report_checks
    # -format full shows on the same database
    found = corner("slow")
    points = {point["pin"]: point for point in found["path"]}
    start, end = points["row[7].u_xor/B_N"], points["row[7].u_xor/X"]
    delay = end["arrival"] - start["arrival"]
    library = libread.read(ROOT / "lib" / "padl_slow_1p08V_125C.lib")
    seconds, farads = library_units(library)
    arc = [arc for arc in library.one("cell", "padl_xor2_1").one("pin", "X").all("timing")
           if arc.attributes.get("related_pin") == "B_N"][0]
    table = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        index, values = table_axes(library, arc.one(kind))
        table[kind] = interpolate(index, values, start["slew"] / seconds, end["capacitance"] / farads) * seconds
    print(f"blockreport stage delay {delay * 1e12:.1f} ps and slew {end['slew'] * 1e12:.1f} ps; Liberty "
          + ", ".join(f"{kind} {value * 1e12:.1f} ps" for kind, value in table.items()), flush=True)
    assert delay == pytest.approx(table["cell_rise"], rel=0.03)
    assert abs(delay - table["cell_fall"]) > 0.05 * delay
    assert end["slew"] == pytest.approx(table["rise_transition"], rel=0.05)
    assert abs(end["slew"] - table["fall_transition"]) > 0.10 * end["slew"]


@pytest.mark.parametrize("old, new, message", [
    ("== padl_pins", "== pins", "sections"),
    ("== area\n", "== area\n== area\n", "appears twice"),
    ("== slew\n", "== slew\nsomething odd\n", "cannot read slew line"),
    ("== run\n", "stray\n== run\n", "before the first section"),
    ("cell_area_um2 ", "cell_area ", "area section"),
    ("\n== end", "\nrow[0].u_xor/A padl_xor2_1 input 0.7 0.7e 1 1\n== end", "not a finite number"),
    ("\n== end", "\nrow[0].u_xor/A padl_xor2_1 input 0.7 0.7 1\n== end", "cannot read pin line"),
    ("\n== end", "\nrow[0].u_xor/A padl_xor2_1 input 0.7 0.7 1 yes\n== end", "cannot read pin line"),
    ('{"checks": [', '{"checks": [[', "critical path"),
    ("corner slow\n", "", "names no corner"),
    ('"slack"', '"margin_of_slack"', "lacks a point or a figure"),
    ('"pin": "b_q[7]$_DFF_P_/Q"', '"name": "b_q[7]$_DFF_P_/Q"', "lacks a point or a figure"),
    ("\n== end", "", "sections"),
])
def test_garbled_report_fails(tmp_path, old, new, message):
    print(f"blockreport garbled case: {message}", flush=True)
    with pytest.raises(blockreport.ReportError, match=re.escape(message)):
        blockreport.read_corner(edited(tmp_path, "slow", old, new))


def test_missing_report_fails(tmp_path, capsys):
    assert blockreport.main([str(tmp_path / "none.txt"), "--skew-corner", "slow", "--block", "b",
                             "-o", str(tmp_path / "r.md")]) == 2
    assert "missing" in capsys.readouterr().err


def test_skew_corner_must_be_given(tmp_path):
    assert blockreport.main([str(CASES / "typ.txt"), "--skew-corner", "slow", "--block", "b",
                             "-o", str(tmp_path / "r.md")]) == 2
    assert blockreport.main([str(CASES / "slow.txt"), str(CASES / "slow.txt"), "--skew-corner", "slow",
                             "--block", "b", "-o", str(tmp_path / "r.md")]) == 2
