"""Pair check tests"""

import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases" / "paircheck"
PADL = ROOT / "lib" / "padl_typ_1p20V_25C.lib"
BUFINV_4 = CASES / "bufinv_4.lib"
FA_1 = CASES / "fa_1.lib"
CCS_1 = CASES / "ccs_1.lib"
FANOUT = CASES / "fanout.toml"
PROJECT_FANOUT = ROOT / "flow" / "fanout.toml"
ROUTED = ROOT / "tests" / "fixtures" / "function" / "showcase_6_final.v"
KIT = (Path(os.environ.get("PDK_ROOT", "PDK_ROOT-is-not-set")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
       / "sg13g2_stdcell_typ_1p20V_25C.lib")
PAIR = re.compile(r"(PASS|FAIL) (\S+) \S+ (\w+/\w+_N): ")

SPEC = importlib.util.spec_from_file_location("paircheck", ROOT / "flow" / "paircheck.py")
paircheck = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(paircheck)


def progress(message):
    print(f"test_paircheck: {message}", flush=True)


def run(capsys, netlist, liberty=(PADL, BUFINV_4), fanout=FANOUT):
    """Exit status, the line of each pair by instance and pair, the summary and the errors."""
    status = paircheck.main([str(netlist), *(f"--liberty={path}" for path in liberty), "--kit-liberty", str(KIT),
                             "--fanout", str(fanout)])
    printed = capsys.readouterr()
    lines = printed.out.splitlines()
    pairs = {(match.group(2), match.group(3)): line for line in lines if (match := PAIR.match(line))}
    summary = [line for line in lines if line.startswith("pair check: ")]
    return status, pairs, summary, printed.err


def assert_verdicts(capsys, case, count, faults, fanout=FANOUT, failed=None, liberty=(PADL, BUFINV_4)):
    """Every pair of a case passes except the faults, each failing with its reason."""
    status, pairs, summary, errors = run(capsys, case if isinstance(case, Path) else CASES / case, liberty, fanout)
    assert errors == ""
    assert len(pairs) == count
    assert summary == [f"pair check: {count} pairs, {len(faults) if failed is None else failed} failed"]
    assert status == (1 if faults else 0)
    for key, line in pairs.items():
        if key in faults:
            assert line.startswith("FAIL ") and line.endswith(faults[key]), line
        else:
            assert line.startswith("PASS "), line
    return pairs


# Liberty

def test_kit_liberty_is_present():
    progress(f"kit Liberty {KIT}")
    assert KIT.is_file(), f"kit Liberty {KIT} is missing, set PDK_ROOT"


def test_kit_buffers_from_liberty():
    buffers = paircheck.find_buffers(paircheck.read_cells([KIT]))
    progress(f"kit buffers: {', '.join(sorted(buffers))}")
    assert {f"sg13g2_buf_{size}" for size in (1, 2, 4, 8, 16)} <= set(buffers)
    assert buffers["sg13g2_buf_1"] == "A"
    for cell in ("sg13g2_inv_1", "sg13g2_ebufn_2", "sg13g2_and2_1", "sg13g2_dlhq_1", "sg13g2_tiehi"):
        assert cell not in buffers


def test_buffers_found_by_function_not_name():
    progress("buffers are found by function, not by name")
    kit = {"copy": {"I": ("input", None), "Z": ("output", " ( I ) ")},
           "sg13g2_buf_fake": {"A": ("input", None), "X": ("output", "!A")},
           "sg13g2_buf_enable": {"A": ("input", None), "E": ("input", None), "X": ("output", "A")}}
    assert paircheck.find_buffers(kit) == {"copy": "I"}


def test_padl_pairs_from_liberty():
    cells = paircheck.read_cells([PADL])
    progress(f"PADL cells: {', '.join(sorted(cells))}")
    assert cells["padl_xor2_1"]["A_N"][0] == "input" and cells["padl_xor2_1"]["X_N"][0] == "output"
    assert cells["padl_bufinv_1"]["A"][0] == "input" and "A_N" not in cells["padl_bufinv_1"]


# netlist cases

def test_correct_netlist_passes(capsys):
    pairs = assert_verdicts(capsys, "good.v", 6, {})
    progress("splitters into a row of XORs and XOR outputs into XOR pairs pass")
    assert pairs[("\\row[1].u_xor", "A/A_N")].endswith("A from \\split[1].u_a/X, A_N from \\split[1].u_a/X_N")
    assert pairs[("\\row[1].u_xor", "B/B_N")].endswith(
        "B_N from \\split[1].u_b/X_N, 1 data pair on \\split[1].u_b (padl_bufinv_4, limit 2)")
    assert pairs[("\\tree[1].u_xor", "B/B_N")].endswith("B from \\row[1].u_xor/X, B_N from \\row[1].u_xor/X_N")


def test_correct_netlist_passes_the_project_table(capsys):
    progress(f"the correct netlist against {PROJECT_FANOUT}")
    assert_verdicts(capsys, "good.v", 6, {}, fanout=PROJECT_FANOUT)


def test_matched_buffers_pass(capsys):
    pairs = assert_verdicts(capsys, "matched_buffers.v", 2, {})
    progress("equal buffers on both rails pass, through an assign")
    assert pairs[("\\row[0].u_xor", "A/A_N")].count("via sg13g2_buf_4, sg13g2_buf_1") == 2


@pytest.mark.parametrize("case, fault", [("swapped.v", "rails swapped"),
                                         ("one_buffered.v", "buffers differ"),
                                         ("different_buffers.v", "buffers differ"),
                                         ("two_instances.v", "rails driven by two instances"),
                                         ("port_driven.v", "rail not traced to a driver")])
def test_faulty_pair_fails(capsys, case, fault):
    pairs = assert_verdicts(capsys, case, 2, {("\\row[0].u_xor", "A/A_N"): fault})
    progress(f"{case}: A/A_N fails with {fault}")
    if case == "port_driven.v":
        assert "A_N driven by top-level port a_n" in pairs[("\\row[0].u_xor", "A/A_N")]


def test_kit_drivers_fail(capsys):
    pairs = assert_verdicts(capsys, "kit_drivers.v", 4, {
        ("\\row[0].u_xor", "A/A_N"): "A_N driven by sg13g2_inv_1, not a PADL cell",
        ("\\row[0].u_xor", "B/B_N"): "rail not traced to a driver",
        ("\\row[1].u_xor", "A/A_N"): "rail not traced to a driver",
        ("\\row[1].u_xor", "B/B_N"): "rail not traced to a driver"})
    progress("an inverter, an undriven net, a net with two drivers and a constant fail")
    assert "B \\b_t[0] is undriven" in pairs[("\\row[0].u_xor", "B/B_N")]
    assert "A_N a_c[0] has 2 drivers" in pairs[("\\row[1].u_xor", "A/A_N")]
    assert "B tied to 1'b0" in pairs[("\\row[1].u_xor", "B/B_N")]


def test_cell_missing_from_liberty_fails(capsys):
    status, pairs, summary, _ = run(capsys, CASES / "unknown_cell.v")
    progress("a padl_ cell missing from the Liberty fails, and so do the pairs on its nets")
    assert status == 1
    assert summary == ["pair check: 2 pairs, 3 failed"]
    assert all(line.startswith("FAIL ") and "unknown direction" in line for line in pairs.values())


def test_no_padl_instance_fails(capsys):
    status, pairs, summary, _ = run(capsys, CASES / "no_padl.v")
    progress("a netlist without PADL instances fails")
    assert status == 1
    assert pairs == {}
    assert summary == ["pair check: 0 pairs, 0 failed"]


def test_loop_of_assigns_fails(capsys):
    text = (CASES / "swapped.v").read_text()
    text = text.replace(" wire [0:0] a_t;", " wire [0:0] a_t;\n wire loop;")
    text = text.replace(" padl_xor2_1", " assign loop = a_c[0];\n assign a_c[0] = loop;\n padl_xor2_1")
    netlist = paircheck.Netlist(text, "loop.v")
    design = paircheck.Design(netlist, paircheck.read_cells([PADL]), paircheck.read_cells([KIT]))
    progress("a loop of assigns stops the trace")
    assert paircheck.trace(design, "a_c[0]")[2] == "a_c[0] has 2 drivers"
    assert paircheck.trace(design, "loop")[2] == "a_c[0] has 2 drivers"
    text = text.replace("    .X_N(a_c[0]));", "    .X_N());")
    design = paircheck.Design(paircheck.Netlist(text, "loop.v"), design.padl, paircheck.read_cells([KIT]))
    assert paircheck.trace(design, "loop")[2] == "loops through loop"


# drive rule

def test_unit_splitter_on_a_data_pair_fails(capsys):
    pairs = assert_verdicts(capsys, "unit_on_data.v", 2, {
        ("\\row[0].u_xor", "B/B_N"): "1 data pair on \\split[0].u_b (padl_bufinv_1, limit 0): "
                                      "over the data-pin fan-out limit of \\split[0].u_b"})
    progress("padl_bufinv_1 fails on one data pair and passes on a select pair")
    assert "data pair" not in pairs[("\\row[0].u_xor", "A/A_N")]


def test_splitter_at_its_limit_passes(capsys):
    pairs = assert_verdicts(capsys, "at_limit.v", 6, {})
    progress("padl_bufinv_4 passes at its limit of 2, with a select pair beside them")
    for instance in ("\\row[0].u_xor", "\\row[1].u_xor"):
        assert pairs[(instance, "B/B_N")].endswith(", 2 data pairs on \\split[0].u_b (padl_bufinv_4, limit 2)")
    assert pairs[("\\row[2].u_xor", "A/A_N")].endswith("A_N from \\split[0].u_b/X_N")
    assert pairs[("\\row[2].u_xor", "B/B_N")].endswith(", 1 data pair on \\split[1].u_b (padl_bufinv_4, limit 2)")


def test_splitter_past_its_limit_fails(capsys):
    fault = ("3 data pairs on \\split[0].u_b (padl_bufinv_4, limit 2): "
             "over the data-pin fan-out limit of \\split[0].u_b")
    pairs = assert_verdicts(capsys, "past_limit.v", 6, {(f"\\row[{i}].u_xor", "B/B_N"): fault for i in range(3)})
    progress("padl_bufinv_4 fails one pair past its limit, counting a pair behind kit buffers")
    assert "B from \\split[0].u_b/X via sg13g2_buf_1" in pairs[("\\row[2].u_xor", "B/B_N")]


def test_pair_on_two_splitters_counts_on_both(capsys):
    # Each XOR has one rail on each splitter, the padl_bufinv_4 on B of one and on B_N of the other
    loads = ", 2 data pairs on \\split[0].u_b (padl_bufinv_4, limit 2), 2 data pairs on \\split[1].u_b " \
            "(padl_bufinv_1, limit 0)"
    fault = f"{loads}: rails driven by two instances; over the data-pin fan-out limit of \\split[1].u_b"
    assert_verdicts(capsys, "split_rails.v", 4, {("\\row[0].u_xor", "B/B_N"): fault,
                                                 ("\\row[1].u_xor", "B/B_N"): fault})
    progress("a pair split over two splitters counts on both and fails on the one past its limit")


@pytest.mark.parametrize("case, cell, splitters, faults", [
    ("at_limit.v", "padl_bufinv_4", ["\\split[0].u_b", "\\split[1].u_b"],
     {("\\row[0].u_xor", "B/B_N"), ("\\row[1].u_xor", "B/B_N"), ("\\row[2].u_xor", "B/B_N")}),
    ("good.v", "padl_bufinv_1", ["\\split[0].u_a", "\\split[1].u_a"], set())])
def test_splitter_missing_from_the_table_fails(tmp_path, capsys, case, cell, splitters, faults):
    """Every instance of a splitter without a limit fails, and so does every data pair on it."""
    table = tmp_path / "fanout.toml"
    table.write_text(re.sub(rf"\[{cell}\]\n(?:[^\[\n].*\n)*\n?", "", FANOUT.read_text()))
    assert set(paircheck.read_limits(table)) == {"padl_bufinv_1", "padl_bufinv_4"} - {cell}
    status = paircheck.main([str(CASES / case), "--liberty", str(PADL), "--liberty", str(BUFINV_4),
                             "--kit-liberty", str(KIT), "--fanout", str(table)])
    lines = capsys.readouterr().out.splitlines()
    progress(f"{case} with {cell} left out of the table: {lines[-1]}")
    assert status == 1
    assert lines[-1] == f"pair check: 6 pairs, {len(splitters) + len(faults)} failed"
    assert [line for line in lines if line.startswith("FAIL ") and not PAIR.match(line)] == [
        f"FAIL {name} {cell}: splitter has no data-pin fan-out limit" for name in splitters]
    pairs = {(match.group(2), match.group(3)): line for line in lines if (match := PAIR.match(line))}
    assert len(pairs) == 6
    for key, line in pairs.items():
        if key in faults:
            assert line.startswith("FAIL ") and line.endswith(
                f"({cell}, limit none): {cell} has no data-pin fan-out limit"), line
        else:
            assert line.startswith("PASS "), line


# ripple of full adders

def ripple(tmp_path, old, new):
    """The ripple case with one connection changed."""
    text = (CASES / "ripple.v").read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "ripple.v"
    path.write_text(text.replace(old, new))
    return path


def test_carry_pair_into_the_next_carry_pair_passes(capsys):
    pairs = assert_verdicts(capsys, "ripple.v", 6, {}, fanout=PROJECT_FANOUT, liberty=(PADL, FA_1))
    progress("CO/CO_N of one full adder into CI/CI_N of the next passes, and is no splitter's load")
    assert pairs[("\\ripple[1].u_fa", "CI/CI_N")].endswith(
        ": CI from \\ripple[0].u_fa/CO, CI_N from \\ripple[0].u_fa/CO_N")
    assert pairs[("\\ripple[0].u_fa", "CI/CI_N")].endswith(", 1 data pair on u_ci (padl_bufinv_4, limit 1)")
    for bit in (0, 1):
        for pin in ("A", "B"):
            assert pairs[(f"\\ripple[{bit}].u_fa", f"{pin}/{pin}_N")].endswith(
                f", 1 data pair on \\operand[{bit}].u_{pin.lower()} (padl_bufinv_4, limit 1)")


@pytest.mark.parametrize("old, new, fault", [
    (".CI(\\carry_t[1] ),\n    .CI_N(\\carry_c[1] ),", ".CI(\\carry_c[1] ),\n    .CI_N(\\carry_t[1] ),",
     "rails swapped"),
    (".CI_N(\\carry_c[1] ),", ".CI_N(\\sum_c[0] ),", "CO and S_N are not an output pair"),
    (".CI_N(\\carry_c[1] ),", ".CI_N(\\carry_c[2] ),", "rails driven by two instances")])
def test_broken_carry_pair_fails(tmp_path, capsys, old, new, fault):
    key = ("\\ripple[1].u_fa", "CI/CI_N")
    pairs = assert_verdicts(capsys, ripple(tmp_path, old, new), 6, {key: fault}, fanout=PROJECT_FANOUT,
                            liberty=(PADL, FA_1))
    progress(f"carry pair into {key[0]}: {pairs[key]}")


def test_shared_carry_in_splitter_fails(tmp_path, capsys):
    # The carry-in splitter drives the A pair of the first full adder too, two data pairs on a limit of one
    netlist = ripple(tmp_path, ".A(\\addend_a_t[0] ),\n    .A_N(\\addend_a_c[0] ),",
                     ".A(\\carry_t[0] ),\n    .A_N(\\carry_c[0] ),")
    fault = "2 data pairs on u_ci (padl_bufinv_4, limit 1): over the data-pin fan-out limit of u_ci"
    assert_verdicts(capsys, netlist, 6, {("\\ripple[0].u_fa", "A/A_N"): fault,
                                         ("\\ripple[0].u_fa", "CI/CI_N"): fault},
                    fanout=PROJECT_FANOUT, liberty=(PADL, FA_1))
    progress("one padl_bufinv_4 on the A and CI pairs of a full adder fails both on the project table")


def test_full_adder_data_pins():
    found = paircheck.read_data_pins(paircheck.read_cells([FA_1]))
    progress(f"data pins of the full adder: {found}")
    assert found == {"padl_fa_1": {"A", "B", "CI"}}


def test_old_showcase_fails_the_drive_rule(capsys):
    # The routed fixture is the showcase before its B pairs moved onto padl_bufinv_4, so the
    # pair check now fails its eight row B pairs on the unit splitter and passes every other pair.
    fault = "(padl_bufinv_1, limit 0): over the data-pin fan-out limit of \\split[{i}].u_b"
    pairs = assert_verdicts(capsys, ROUTED, 30, {(f"\\row[{i}].u_xor", "B/B_N"): f"1 data pair on \\split[{i}].u_b "
                                                 + fault.format(i=i) for i in range(8)}, fanout=PROJECT_FANOUT)
    progress("the routed fixture of the old showcase fails the drive rule on its 8 row B pairs")
    assert all("data pair" not in line for (instance, _), line in pairs.items() if instance.startswith("\\tree"))


# carry group of multiplexers

GROUP_PAIRS = 11


def group(tmp_path, old, new):
    """The carry group case with one connection changed."""
    text = (CASES / "group.v").read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "group.v"
    path.write_text(text.replace(old, new))
    return path


def test_carry_group_passes(capsys):
    pairs = assert_verdicts(capsys, "group.v", GROUP_PAIRS, {}, fanout=PROJECT_FANOUT, liberty=(PADL, CCS_1))
    progress("X/X_N of a multiplexer into the next A0 or A1 pair passes and is no splitter's load; "
             "S pairs on an XOR or padl_bufinv_1 pass")
    assert pairs[("\\group[1].u_c0", "A1/A1_N")].endswith(", 1 data pair on u_carry0 (padl_bufinv_4, limit 1)")
    assert pairs[("\\group[1].u_c1", "A0/A0_N")].endswith(
        ", 1 data pair on \\group[1].u_g1 (padl_bufinv_4, limit 1)")
    assert pairs[("\\group[1].u_c0", "S/S_N")].endswith(": S from \\row[1].u_xor/X, S_N from \\row[1].u_xor/X_N")
    assert pairs[("u_gco", "S/S_N")].endswith(": S from u_select/X, S_N from u_select/X_N")
    for pin, chain in (("A0", 0), ("A1", 1)):
        assert pairs[("u_gco", f"{pin}/{pin}_N")].endswith(
            f": {pin} from \\group[1].u_c{chain}/X, {pin}_N from \\group[1].u_c{chain}/X_N")


@pytest.mark.parametrize("old, new, faults", [
    (".A0(\\g0_t[1] ),\n    .A0_N(\\g0_c[1] ),", ".A0(\\g1_t[1] ),\n    .A0_N(\\g1_c[1] ),",
     {("\\group[1].u_c0", "A0/A0_N"): "2 data pairs on \\group[1].u_g1 (padl_bufinv_4, limit 1): "
                                       "over the data-pin fan-out limit of \\group[1].u_g1",
      ("\\group[1].u_c1", "A0/A0_N"): "2 data pairs on \\group[1].u_g1 (padl_bufinv_4, limit 1): "
                                       "over the data-pin fan-out limit of \\group[1].u_g1"}),
    (".A1(\\carry0_t[0] ),\n    .A1_N(\\carry0_c[0] ),", ".A1(select_t),\n    .A1_N(select_c),",
     {("\\group[1].u_c0", "A1/A1_N"): "1 data pair on u_select (padl_bufinv_1, limit 0): "
                                       "over the data-pin fan-out limit of u_select"}),
    (".A0(\\carry0_t[1] ),\n    .A0_N(\\carry0_c[1] ),", ".A0(\\carry0_c[1] ),\n    .A0_N(\\carry0_t[1] ),",
     {("u_gco", "A0/A0_N"): "rails swapped"}),
    (".A1_N(\\carry1_c[1] ),", ".A1_N(\\carry0_c[1] ),", {("u_gco", "A1/A1_N"): "rails driven by two instances"}),
    (".S_N(select_c),", ".S_N(\\x_c[1] ),", {("u_gco", "S/S_N"): "rails driven by two instances"})],
    ids=["two data pairs on one splitter", "data pair on padl_bufinv_1", "rails swapped", "two instances",
         "select from two instances"])
def test_broken_carry_group_fails(tmp_path, capsys, old, new, faults):
    pairs = assert_verdicts(capsys, group(tmp_path, old, new), GROUP_PAIRS, faults, fanout=PROJECT_FANOUT,
                            liberty=(PADL, CCS_1))
    for key in faults:
        progress(f"carry group {key[0]} {key[1]}: {pairs[key]}")


def test_multiplexer_data_pins():
    found = paircheck.read_data_pins(paircheck.read_cells([CCS_1]))
    progress(f"data pins of the multiplexer: {found}")
    assert found == {"padl_ccs_1": {"A0", "A1"}}


# fan-out table and data pins

def test_project_table():
    limits = paircheck.read_limits(PROJECT_FANOUT)
    progress(f"project table: {limits}")
    assert limits["padl_bufinv_1"][0] == 0 and "benches/shared_rail.sp" in limits["padl_bufinv_1"][1]
    assert "padl_bufinv_4" in limits
    for liberty in (PADL, BUFINV_4):
        splitters = [cell for cell, pins in paircheck.read_cells([liberty]).items() if paircheck.is_splitter(pins)]
        assert splitters and set(splitters) <= set(limits)


def test_splitters_from_liberty():
    cells = paircheck.read_cells([PADL, BUFINV_4])
    progress("splitters have an output pair and no input pair")
    assert {cell for cell, pins in cells.items() if paircheck.is_splitter(pins)} == {"padl_bufinv_1", "padl_bufinv_4"}
    assert not paircheck.is_splitter({"A": ("input", None), "X": ("output", "A")})
    assert not paircheck.is_splitter({"X": ("output", None), "X_N": ("output", None),
                                      "S": ("input", None), "S_N": ("input", None)})


def test_data_pins_from_cell_files():
    found = paircheck.read_data_pins(paircheck.read_cells([PADL, BUFINV_4]))
    progress(f"data pins: {found}")
    assert found == {"padl_bufinv_1": set(), "padl_bufinv_4": set(), "padl_fa_1": {"A", "B", "CI"}, "padl_xor2_1": {"B"},
                     "padl_ccs_1": {"A0", "A1"}}


@pytest.mark.parametrize("old, new, says", [
    ('data_pins = ["B"]', 'data_pins = ["A", "B"]', None),
    ('data_pins = ["B"]', 'data_pins = ["B", "B"]', "not a list of its input pairs"),
    ('data_pins = ["B"]', 'data_pins = ["B_N"]', "not a list of its input pairs"),
    ('data_pins = ["B"]', 'data_pins = ["X"]', "not a list of its input pairs"),
    ('data_pins = ["B"]', 'data_pins = "B"', "not a list of its input pairs"),
    ('data_pins = ["B"]', 'data_pins = [2]', "not a list of its input pairs"),
    ('data_pins = ["B"]', 'data_pin = ["B"]', "no data_pins for padl_xor2_1"),
    ('data_pins = ["B"]', 'data_pins = ["B"', "cannot read"),
    ("[padl_xor2_1]\n", "[padl_xor2_2]\n", "no data_pins for padl_xor2_1"),
    (None, None, "no data_pins for padl_xor2_1")])
def test_garbled_data_pins_fail(tmp_path, old, new, says):
    """A cell with an input pair needs data_pins naming only its input pairs, once each."""
    text = (ROOT / "cells" / "xor2" / "cell.toml").read_text()
    (tmp_path / "xor2").mkdir()

    # copy the other cells' files unchanged
    for source in (ROOT / "cells").glob("*/cell.toml"):
        if source.parent.name != "xor2":
            (tmp_path / source.parent.name).mkdir()
            (tmp_path / source.parent.name / "cell.toml").write_text(source.read_text())
    if old is not None:
        assert text.count(old) == 1
        (tmp_path / "xor2" / "cell.toml").write_text(text.replace(old, new))
    cells = paircheck.read_cells([PADL])
    if says is None:
        assert paircheck.read_data_pins(cells, tmp_path)["padl_xor2_1"] == {"A", "B"}
        return
    with pytest.raises(paircheck.TableError, match=re.escape(says)) as error:
        paircheck.read_data_pins(cells, tmp_path)
    progress(f"garbled data pins: {error.value}")


@pytest.mark.parametrize("old, new, says", [
    (None, None, "data_pairs of padl_bufinv_4 is 'two'"),
    ('"two"', "-1", "data_pairs of padl_bufinv_4 is -1"),
    ('"two"', "1.5", "data_pairs of padl_bufinv_4 is 1.5"),
    ('"two"', "true", "data_pairs of padl_bufinv_4 is True"),
    ('"two"', "2\nmeasured = false", "exactly data_pairs and run"),
    ('"two"', "2\n[padl_bufinv_4.corner]", "exactly data_pairs and run"),
    ('data_pairs = "two"', "data_pair = 2", "exactly data_pairs and run"),
    ('run = "case, not a measurement"\n\n[padl_bufinv_4]', "\n[padl_bufinv_4]", "exactly data_pairs and run"),
    ('"case, not a measurement"\n\n[padl_bufinv_4]', '" "\n\n[padl_bufinv_4]', "padl_bufinv_1 names no run"),
    ('"two"', "2\nrun = 3", "cannot read the fan-out table"),
    ('"two"', "2 2", "cannot read the fan-out table"),
    ("[padl_bufinv_1]", "padl_bufinv_1 = 0\n[padl_bufinv_0]", "padl_bufinv_1 must be a table"),
    (None, "", "holds no limit")])
def test_garbled_table_fails(tmp_path, capsys, old, new, says):
    """The case's garbled table, and edits of it, fail before the netlist is read."""
    table = CASES / "fanout_garbled.toml"
    if new is not None:
        text = table.read_text()
        table = tmp_path / "fanout.toml"
        if old is None:
            table.write_text(new)
        else:
            assert text.count(old) == 1
            table.write_text(text.replace(old, new))
    status, pairs, summary, errors = run(capsys, CASES / "good.v", fanout=table)
    progress(f"garbled table: {errors.strip()}")
    assert status == 2 and summary == [] and pairs == {}
    assert says in errors


def test_missing_table_fails(tmp_path, capsys):
    status, _, summary, errors = run(capsys, CASES / "good.v", fanout=tmp_path / "fanout.toml")
    progress(f"missing table: {errors.strip()}")
    assert status == 2 and summary == []
    assert "fan-out table" in errors and "fanout.toml is missing" in errors


def test_block_check_passes_the_project_table():
    done = subprocess.run(["make", "-n", "-W", "flow/fanout.toml", "build/padl_showcase/checked"], cwd=ROOT,
                          capture_output=True, text=True, check=True)
    calls = [line for line in done.stdout.replace("\\\n", " ").splitlines() if "flow/paircheck.py" in line]
    progress(f"make block calls {calls}")
    assert len(calls) == 1
    assert re.search(r"--fanout\s+flow/fanout\.toml(\s|$)", calls[0])


def test_table_is_required(capsys):
    with pytest.raises(SystemExit) as stop:
        paircheck.main([str(CASES / "good.v"), "--liberty", str(PADL), "--kit-liberty", str(KIT)])
    progress("a call without the table stops")
    assert stop.value.code == 2 and "--fanout" in capsys.readouterr().err


# files that cannot be read

def test_garbled_netlist_fails(capsys):
    status, pairs, summary, errors = run(capsys, CASES / "garbled.v")
    progress(f"garbled netlist: {errors.strip()}")
    assert status == 2 and summary == []
    assert "garbled.v:21: cannot read" in errors


def test_missing_netlist_fails(tmp_path, capsys):
    status, _, summary, errors = run(capsys, tmp_path / "6_final.v")
    progress(f"missing netlist: {errors.strip()}")
    assert status == 2 and summary == []
    assert "6_final.v is missing" in errors


def test_missing_liberty_fails(tmp_path, capsys):
    status, _, summary, errors = run(capsys, CASES / "good.v", [tmp_path / "padl.lib"])
    progress(f"missing Liberty: {errors.strip()}")
    assert status == 2 and summary == []
    assert "padl.lib is missing" in errors


@pytest.mark.parametrize("old, new", [
    ("module padl_showcase (clk,", "wire padl_showcase (clk,"),
    ("module padl_showcase (clk,", "padl_showcase (clk,"),
    ("module padl_showcase (clk,", "module (clk,"),
    ("module padl_showcase (clk,", "module padl_showcase (clk,,"),
    ("module padl_showcase (clk,", "module padl_showcase ((clk,"),
    ("module padl_showcase (clk,", "module padl_showcase (clk[0],"),
    ("    x);\n input clk;", "    x;\n input clk;"),
    ("    x);\n input clk;", "    x) x;\n input clk;")])
def test_bad_module_header_fails(tmp_path, capsys, old, new):
    text = (CASES / "good.v").read_text()
    assert text.count(old) == 1
    netlist = tmp_path / "6_final.v"
    netlist.write_text(text.replace(old, new))
    status, _, summary, errors = run(capsys, netlist)
    progress(f"bad module header {new.splitlines()[0]!r}: {errors.strip()}")
    assert status == 2 and summary == []
    assert "6_final.v:1: expected a module header" in errors


@pytest.mark.parametrize("old, new, says, line", [
    (" sg13g2_buf_1 input1 (.A(a[0]),\n    .X(net1));",
     " sg13g2_buf_1 input1 (.A(a[0])\n    .X(net1));", "cannot read", None),
    (" sg13g2_buf_1 input1 (.A(a[0]),\n    .X(net1));",
     " sg13g2_buf_1 input1 (.A(a[0]),\n    .X(net1))", "cannot read", None),
    (" sg13g2_buf_1 input1 (.A(a[0]),", " sg13g2_buf_1 input1 (a[0],", "cannot read", None),
    (" sg13g2_buf_1 input1 (.A(a[0]),", " sg13g2_buf_1 input1 (.A(a[1:0]),", "cannot read", None),
    (" sg13g2_buf_1 input1 (.A(a[0]),", " sg13g2_buf_1 input1 (.A(a),", "net a is used whole", None),
    (" sg13g2_buf_1 input1 (.A(a[0]),", " sg13g2_buf_1 input1 (.A(a[2]),", "bit 2 is outside a[1:0]", None),
    (" sg13g2_buf_1 input1 (.A(a[0]),", " sg13g2_buf_1 input1 (.A(net1[0]),", "net net1 is used as a bus", None),
    (" sg13g2_buf_1 input1 (.A(a[0]),", " sg13g2_buf_1 input1 (.A(\\a[0] ),", "net \\a[0] is not declared", None),
    (" sg13g2_buf_1 input1 (.A(a[0]),", " sg13g2_buf_1 input1 (.A(a[0]),\n    .A(a[1]),", "connected twice", None),
    (" sg13g2_buf_1 input2 (.A(a[1]),", " sg13g2_buf_1 input1 (.A(a[1]),", "input1 appears twice", None),
    (" assign x[1] = net11;", " assign x[1] = ~net11;", "cannot read", None),
    (" assign x[1] = net11;", " assign x[1] = net11 ^ net10;", "cannot read", None),
    (" assign x[1] = net11;", " assign x[1] = {net11};", "cannot read", None),
    (" wire \\b_q[1] ;", " wire [3:0] \\b_q[0] ;", "declared twice", None),
    (" wire \\b_q[1] ;", " supply0 \\b_q[1] ;", "cannot read", None),
    (" input clk;", " inpt clk;", "cannot read", None),
    (" input clk;", " wire clk;", "port clk has no direction", 1),
    ("endmodule\n", "endmodule\nmodule extra;\nendmodule\n", "more than one module", None),
    ("endmodule\n", "\n", "no module ending in endmodule", 0)])
def test_unreadable_statement_fails(tmp_path, capsys, old, new, says, line):
    """Each unreadable statement fails naming its first line, the header's for a port, none for the end."""
    text = (CASES / "good.v").read_text()
    assert text.count(old) == 1
    netlist = tmp_path / "6_final.v"
    netlist.write_text(text.replace(old, new))
    status, _, summary, errors = run(capsys, netlist)
    progress(f"unreadable netlist: {errors.strip()}")
    assert status == 2 and summary == []
    assert says in errors
    expected = text[:text.index(old)].count("\n") + 1 if line is None else line
    if expected:
        assert f"6_final.v:{expected}: " in errors
