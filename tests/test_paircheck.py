"""Pair check tests"""

import importlib.util
import os
import re
from pathlib import Path

import pytest

from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases" / "paircheck"
PADL = ROOT / "lib" / "padl_typ_1p20V_25C.lib"
KIT = (Path(os.environ.get("PDK_ROOT", "PDK_ROOT-is-not-set")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
       / "sg13g2_stdcell_typ_1p20V_25C.lib")
PAIR = re.compile(r"(PASS|FAIL) (\S+) \S+ (\w+/\w+_N): ")

SPEC = importlib.util.spec_from_file_location("paircheck", ROOT / "flow" / "paircheck.py")
paircheck = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(paircheck)


def progress(message):
    print(f"test_paircheck: {message}", flush=True)


def run(capsys, netlist, liberty=PADL):
    """Exit status, the line of each pair by instance and pair, the summary and the errors."""
    status = paircheck.main([str(netlist), "--liberty", str(liberty), "--kit-liberty", str(KIT)])
    printed = capsys.readouterr()
    lines = printed.out.splitlines()
    pairs = {(match.group(2), match.group(3)): line for line in lines if (match := PAIR.match(line))}
    summary = [line for line in lines if line.startswith("pair check: ")]
    return status, pairs, summary, printed.err


def assert_verdicts(capsys, case, count, faults):
    """Every pair of a case passes except the faults, each failing with its reason."""
    status, pairs, summary, errors = run(capsys, CASES / case)
    assert errors == ""
    assert len(pairs) == count
    assert summary == [f"pair check: {count} pairs, {len(faults)} failed"]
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
    assert "A from \\split[1].u_a/X, A_N from \\split[1].u_a/X_N" in pairs[("\\row[1].u_xor", "A/A_N")]
    assert "B from \\row[1].u_xor/X, B_N from \\row[1].u_xor/X_N" in pairs[("\\tree[1].u_xor", "B/B_N")]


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
    status, _, summary, errors = run(capsys, CASES / "good.v", tmp_path / "padl.lib")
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
