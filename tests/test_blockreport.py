"""Block report tests"""

import json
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
ADDER = CASES / "adder_path.json"
GROUP = {name: CASES / f"group_path_{name}.json" for name in ("typ", "slow")}


def corner(name):
    print(f"blockreport case {name}", flush=True)
    return blockreport.read_corner(CASES / f"{name}.txt")


def edited(tmp_path, name, old, new):
    text = (CASES / f"{name}.txt").read_text()
    assert old in text
    path = tmp_path / f"{name}.txt"
    path.write_text(text.replace(old, new, 1))
    return path


def with_section(tmp_path, name, section, checks, extra_pins=()):
    """A case with the none of one section replaced by checks and pin lines added to its padl_pins section."""
    text = (CASES / f"{name}.txt").read_text()
    empty = f"\n== {section}\nnone\n"
    assert text.count(empty) == 1 and text.count("\n== end") == 1
    text = text.replace(empty, f"\n== {section}\n" + json.dumps({"checks": checks}, indent=2) + "\n")
    text = text.replace("\n== end", "".join(f"\n{line}" for line in extra_pins) + "\n== end")
    path = tmp_path / f"{name}_{section}.txt"
    path.write_text(text)
    return path


def with_adder(tmp_path, name, checks=None, extra_pins=()):
    """A case with the hand-written adder path, or the checks given, in its adder section."""
    checks = json.loads(ADDER.read_text())["checks"] if checks is None else checks
    return with_section(tmp_path, name, "adder", checks, extra_pins)


def group_checks(corner_name):
    return json.loads(GROUP[corner_name].read_text())["checks"]


def with_group(tmp_path, name, checks=None, extra_pins=()):
    """A case with the captured group path of its corner, or the checks given, in its group section."""
    return with_section(tmp_path, name, "group", group_checks(name) if checks is None else checks, extra_pins)


def adder_check(cells):
    """The hand-written adder path with the cell of each full adder on it replaced, in order."""
    check = json.loads(ADDER.read_text())["checks"][0]
    instances = [name for name, cell in blockreport.cells_on(check["source_path"]) if cell == "padl_fa_1"]
    assert len(instances) == len(cells) == 8
    for point in check["source_path"]:
        if point["instance"] in instances:
            point["cell"] = cells[instances.index(point["instance"])]
    return check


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


# adder path

def test_adder_path_read_and_written(tmp_path):
    paths = [with_adder(tmp_path, name) for name in ("typ", "slow")]
    for path in paths:
        found = blockreport.read_corner(path)
        assert blockreport.judge(found) == []
        assert blockreport.full_adders_on(found["adder"][0]["source_path"]) == [f"ripple[{k}].u_fa" for k in range(8)]
    output = tmp_path / "report.md"
    assert blockreport.main([*map(str, paths), "--skew-corner", "slow", "--block", "padl_showcase",
                             "-o", str(output)]) == 0
    text = output.read_text()
    print(f"blockreport adder path: {text.split('## Adder path, slow')[1].splitlines()[2]}", flush=True)
    for name in ("typ", "slow"):
        section = text.split(f"## Adder path, {name}\n")[1].split("\n## ")[0]
        assert "Worst path through a full adder: `ci_q$_DFF_P_/Q` to `co$_DFF_P_/D`, arrival 1.501 ns, " \
               "slack 0.099 ns, 8 full adders on it." in section
        assert "| `ripple[7].u_fa/CO` | padl_fa_1 | 1.500 | 0.050 |" in section
        assert "`ripple[0].u_fa` (padl_fa_1)" in section
    # The critical path of each corner stays in its own section
    assert text.index("## Critical path, slow") < text.index("## Adder path, typ")
    assert text.index("## Adder path, slow") < text.index("## CCS group path, typ")


def test_block_without_adder_says_so(tmp_path):
    output = tmp_path / "report.md"
    assert blockreport.main([str(CASES / "typ.txt"), str(CASES / "slow.txt"), "--skew-corner", "slow",
                             "--block", "padl_showcase", "-o", str(output)]) == 0
    text = output.read_text()
    print("blockreport case without a full adder", flush=True)
    for name in ("typ", "slow"):
        assert f"## Adder path, {name}\n\nThe block holds no full adder.\n" in text
        assert f"## CCS group path, {name}\n\nThe block holds no carry-select multiplexer.\n" in text
    assert corner("slow")["adder"] is None and corner("slow")["group"] is None


@pytest.mark.parametrize("count, failing", [(0, True), (1, False), (8, False)])
def test_full_adders_on_the_adder_path(tmp_path, count, failing):
    print(f"blockreport adder path with {count} of 8 full adders left on it", flush=True)
    check = adder_check(["padl_fa_1"] * count + ["padl_xor2_1"] * (8 - count))
    found = blockreport.read_corner(with_adder(tmp_path, "slow", [check]))
    assert len(blockreport.full_adders_on(found["adder"][0]["source_path"])) == count
    assert blockreport.judge(found) == (["slow: the adder path holds no full adder"] if failing else [])


def test_adder_path_count(tmp_path):
    check = json.loads(ADDER.read_text())["checks"][0]
    print("blockreport adder section with no, one and two paths", flush=True)
    found = blockreport.read_corner(with_adder(tmp_path, "slow", []))
    assert blockreport.judge(found) == ["slow: no timed path passes through a full adder"]
    assert blockreport.judge(blockreport.read_corner(with_adder(tmp_path, "slow", [check]))) == []
    with pytest.raises(blockreport.ReportError, match="expected at most one adder path, found 2"):
        blockreport.read_corner(with_adder(tmp_path, "slow", [check, check]))


def test_full_adder_pins_need_an_adder_path(tmp_path):
    pins = ["ripple[0].u_fa/CI padl_fa_1 input 0.701 0.701 1 1", "ripple[0].u_fa/CI_N padl_fa_1 input 0.701 0.701 1 1"]
    print("blockreport full adder pins with and without an adder path", flush=True)
    found = blockreport.read_corner(edited(tmp_path, "slow", "\n== end", "".join(f"\n{pin}" for pin in pins)
                                           + "\n== end"))
    assert blockreport.judge(found) == ["slow: the block holds full adders, and the adder section names none"]
    assert blockreport.judge(blockreport.read_corner(with_adder(tmp_path, "slow", extra_pins=pins))) == []


def test_adder_path_without_padl_liberty_fails(tmp_path):
    # Without the PADL Liberty OpenSTA finds no path through a full adder and writes an empty list
    found = blockreport.read_corner(with_adder(tmp_path, "no_padl_liberty", []))
    print(f"blockreport adder section without the PADL Liberty: {found['adder']}", flush=True)
    assert "typ: no timed path passes through a full adder" in blockreport.judge(found)


# CCS group path

GROUP_CELLS = ["group[1].u_c1", "group[2].u_c1", "group[3].u_c1", "u_gco"]


def test_group_path_read_and_written(tmp_path):
    paths = [with_group(tmp_path, name) for name in ("typ", "slow")]
    for path in paths:
        found = blockreport.read_corner(path)
        assert blockreport.judge(found) == []
        assert blockreport.through_cells(found["group"][0]["source_path"], "group") == GROUP_CELLS
    output = tmp_path / "report.md"
    assert blockreport.main([*map(str, paths), "--skew-corner", "slow", "--block", "padl_showcase",
                             "-o", str(output)]) == 0
    text = output.read_text()
    for name in ("typ", "slow"):
        check = group_checks(name)[0]
        section = text.split(f"## CCS group path, {name}\n")[1].split("\n## ")[0]
        summary = section.splitlines()[1]
        print(f"blockreport group path, {name}: {summary}", flush=True)
        assert summary == (f"Worst path through a carry-select multiplexer: `{check['startpoint']}` to "
                           f"`{check['endpoint']}`, arrival {check['data_arrival_time'] * 1e9:.3f} ns, slack "
                           f"{check['slack'] * 1e9:.3f} ns, 4 carry-select multiplexers on it.")
        assert check["endpoint"] == "gco$_DFF_P_/D"
        assert "`u_gco` (padl_ccs_1)" in section


@pytest.mark.parametrize("count, failing", [(0, True), (1, False), (4, False)])
def test_multiplexers_on_the_group_path(tmp_path, count, failing):
    print(f"blockreport group path with {count} of 4 carry-select multiplexers left on it", flush=True)
    check = group_checks("slow")[0]
    for point in check["source_path"]:
        if point.get("instance") in GROUP_CELLS[count:]:
            point["cell"] = "padl_xor2_1"
    found = blockreport.read_corner(with_group(tmp_path, "slow", [check]))
    assert len(blockreport.through_cells(found["group"][0]["source_path"], "group")) == count
    assert blockreport.judge(found) == (["slow: the group path holds no carry-select multiplexer"] if failing else [])


def test_group_path_count(tmp_path):
    check = group_checks("slow")[0]
    print("blockreport group section with no, one and two paths", flush=True)
    found = blockreport.read_corner(with_group(tmp_path, "slow", []))
    assert blockreport.judge(found) == ["slow: no timed path passes through a carry-select multiplexer"]
    assert blockreport.judge(blockreport.read_corner(with_group(tmp_path, "slow", [check]))) == []
    with pytest.raises(blockreport.ReportError, match="expected at most one group path, found 2"):
        blockreport.read_corner(with_group(tmp_path, "slow", [check, check]))


def test_multiplexer_pins_need_a_group_path(tmp_path):
    pins = ["u_gco/S padl_ccs_1 input 0.701 0.701 1 1", "u_gco/S_N padl_ccs_1 input 0.701 0.701 1 1"]
    print("blockreport carry-select multiplexer pins with and without a group path", flush=True)
    found = blockreport.read_corner(edited(tmp_path, "slow", "\n== end", "".join(f"\n{pin}" for pin in pins)
                                           + "\n== end"))
    assert blockreport.judge(found) == ["slow: the block holds carry-select multiplexers, and the group section "
                                        "names none"]
    assert blockreport.judge(blockreport.read_corner(with_group(tmp_path, "slow", extra_pins=pins))) == []


def test_group_path_without_padl_liberty_fails(tmp_path):
    found = blockreport.read_corner(with_group(tmp_path, "no_padl_liberty", []))
    print(f"blockreport group section without the PADL Liberty: {found['group']}", flush=True)
    assert "typ: no timed path passes through a carry-select multiplexer" in blockreport.judge(found)


def test_report_script_writes_the_sections_in_order():
    names = re.findall(r"^section \$out (\w+)$", (ROOT / "flow" / "report.tcl").read_text(), re.M)
    print(f"blockreport sections of flow/report.tcl: {names}", flush=True)
    assert names == blockreport.SECTIONS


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
    # Recompute the cell area from the final netlist of the same run and the LEF sizes of that time.
    # The netlist is the old showcase, which the pair check now fails on the drive rule, and its area
    # still must match the reports of its own run.
    sizes = {}
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    for lef in (kit, ROOT / "tests" / "fixtures" / "function" / "showcase_padl.lef"):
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
    ("== adder\nnone\n", "", "sections"),
    ("== adder\nnone\n", "== adder\n", "cannot read the adder path"),
    ("== adder\nnone\n", "== adder\nnone\nnone\n", "cannot read the adder path"),
    ("== adder\nnone\n", "== adder\nNone\n", "cannot read the adder path"),
    ("== adder\nnone\n", '== adder\n{"checks": {}}\n', "checks is not a list"),
    ("== adder\nnone\n", '== adder\n{"checks": [{"startpoint": "a"}]}\n', "adder path lacks a point or a figure"),
    ("== adder\nnone\n", "== adder\nnone\n== adder\nnone\n", "appears twice"),
    ("== adder\nnone\n== group\n", "== group\n== adder\nnone\n", "sections"),
    ("== group\nnone\n", "", "sections"),
    ("== group\nnone\n", "== group\nnone\nnone\n", "cannot read the group path"),
    ("== group\nnone\n", '== group\n{"checks": [{"endpoint": "gco"}]}\n', "group path lacks a point or a figure"),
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
