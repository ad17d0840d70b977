"""Function check tests"""

import importlib.util
import os
import re
from pathlib import Path

import pytest

from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases" / "function"
ROUTED = ROOT / "tests" / "fixtures" / "function" / "showcase_6_final.v"
RTL = ROOT / "rtl" / "padl_showcase.v"
TESTBENCH = ROOT / "flow" / "padl_showcase" / "testbench.v"
TOP = "padl_showcase_testbench"
KIT = (Path(os.environ.get("PDK_ROOT", "PDK_ROOT-is-not-set")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
       / "verilog" / "sg13g2_stdcell.v")
MISMATCH = re.compile(r"mismatch vector (\d+) a=(\w+) b=(\w+) expected x=(\w+) parity=(\w) got x=(\w+) parity=(\w)")
ADDER_MISMATCH = re.compile(r"mismatch vector (\d+) a=(\w+) b=(\w+) ci=(\w) expected sum=(\w+) co=(\w) "
                            r"got sum=(\w+) co=(\w)")
GROUP_MISMATCH = re.compile(r"mismatch vector (\d+) a=(\w+) b=(\w+) ci=(\w) expected gco=(\w) got gco=(\w)")
PATTERNS = (MISMATCH, ADDER_MISMATCH, GROUP_MISMATCH)
VECTORS = 495

# The routed fixture is the showcase from before its adder, so it has no ci, sum, co and gco ports.
WITHOUT_ADDER = ("--define", "WITHOUT_ADDER")

SPEC = importlib.util.spec_from_file_location("function", ROOT / "flow" / "function.py")
function = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(function)


def progress(message):
    print(f"test_function: {message}", flush=True)


def run(capsys, tmp_path, netlist, *options, testbench=TESTBENCH, top=TOP):
    """Exit status, printed lines and errors of the runner."""
    status = function.main([str(netlist), "--testbench", str(testbench), "--top", top,
                            "-o", str(tmp_path / "build"), *options])
    printed = capsys.readouterr()
    return status, printed.out.splitlines(), printed.err


def edit(tmp_path, old, new):
    """A copy of the routed netlist with one connection changed."""
    text = ROUTED.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "edited.v"
    path.write_text(text.replace(old, new))
    return path


def assert_mismatches(capsys, tmp_path, netlist, *options, pattern=MISMATCH):
    """The testbench runs the netlist to its end and reports mismatches; the mismatch lines of one kind,
    and no line of the other kinds."""
    status, lines, errors = run(capsys, tmp_path, netlist, *options)
    assert errors == ""
    assert status == 1
    assert any(re.fullmatch(rf"FUNCTION FAIL mismatches=[1-9]\d* of {VECTORS}", line) for line in lines), lines
    assert lines[-1] == f"function: {netlist} fails"
    shown = [match for line in lines if (match := pattern.fullmatch(line))]
    assert 1 <= len(shown) <= 5
    assert not any(other.fullmatch(line) for other in PATTERNS if other is not pattern for line in lines)
    return shown


def broken_rtl(tmp_path, old, new):
    """A copy of the RTL with one line changed."""
    text = RTL.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "broken.v"
    path.write_text(text.replace(old, new))
    return path


def assert_cannot_run(capsys, tmp_path, netlist, says, *options, **keywords):
    status, _, errors = run(capsys, tmp_path, netlist, *options, **keywords)
    assert status == 2
    assert errors.startswith("function: ") and says in errors, errors


# tools and models

def test_kit_models_are_present():
    progress(f"kit models {KIT}")
    assert KIT.is_file(), f"kit models {KIT} are missing, set PDK_ROOT"


# correct designs

# The routed fixture is the old showcase, whose B pairs sit on padl_bufinv_1. The pair check fails
# it on the drive rule (test_paircheck.py), but its function is correct, so it must pass here.
@pytest.mark.parametrize("netlist, options", [(ROUTED, WITHOUT_ADDER), (ROUTED, (*WITHOUT_ADDER, "--specify")),
                                              (RTL, ())], ids=["routed", "routed with delays", "rtl"])
def test_correct_design_passes(capsys, tmp_path, netlist, options):
    status, lines, errors = run(capsys, tmp_path, netlist, *options)
    summary = [line for line in lines if line.startswith("FUNCTION")]
    progress(f"{' '.join([netlist.name, *options])}: {summary}")
    assert errors == ""
    assert status == 0
    assert summary == [f"FUNCTION PASS vectors={VECTORS}"]
    assert (tmp_path / "build" / "simulation.txt").read_text().splitlines() == \
        lines[lines.index(summary[0]):-1]


# faulty netlists

def test_swapped_rails_fail(capsys, tmp_path):
    netlist = edit(tmp_path, ".A(\\a_t[3] ),\n    .A_N(\\a_c[3] ),", ".A(\\a_c[3] ),\n    .A_N(\\a_t[3] ),")
    shown = assert_mismatches(capsys, tmp_path, netlist, *WITHOUT_ADDER)
    progress(f"A and A_N exchanged at row[3]: {len(shown)} mismatches shown")

    # The inverted bit is legal, so it shows as a wrong value, never as x.
    for match in shown:
        expected, got = match.group(4), match.group(6)
        assert "x" not in got and int(expected, 2) ^ int(got, 2) == 0b1000


def test_illegal_pair_gives_x(capsys, tmp_path):
    netlist = edit(tmp_path, ".A_N(\\a_c[3] ),", ".A_N(\\a_t[3] ),")
    shown = assert_mismatches(capsys, tmp_path, netlist, *WITHOUT_ADDER)
    progress(f"A_N tied to the A rail at row[3]: {shown[0].group(0)}")
    for match in shown:
        assert match.group(6)[7 - 3] == "x" and match.group(7) == "x"


def test_wrong_output_net_fails(capsys, tmp_path):
    netlist = edit(tmp_path, "output45 (.A(net44),", "output45 (.A(net45),")
    shown = assert_mismatches(capsys, tmp_path, netlist, *WITHOUT_ADDER)
    progress(f"x[2] driven from the x[3] register: {shown[0].group(0)}")
    for match in shown:
        got = match.group(6)
        assert "x" not in got and got[7 - 2] == got[7 - 3]


def test_carry_rails_swapped_fail(capsys, tmp_path):
    netlist = broken_rtl(tmp_path, ".CI(carry_t[i]), .CI_N(carry_c[i]),",
                         ".CI(i == 4 ? carry_c[i] : carry_t[i]), .CI_N(i == 4 ? carry_t[i] : carry_c[i]),")
    shown = assert_mismatches(capsys, tmp_path, netlist, pattern=ADDER_MISMATCH)
    progress(f"CO and CO_N of ripple[3] exchanged into ripple[4]: {shown[0].group(0)}")

    # The inverted carry is legal, so it shows as a wrong value, never as x, and the bits below stay right.
    for match in shown:
        expected, got = match.group(5), match.group(7)
        assert "x" not in got + match.group(8)
        assert got[8 - 4:] == expected[8 - 4:] and got[:8 - 4] != expected[:8 - 4]


def test_illegal_carry_pair_gives_x(capsys, tmp_path):
    netlist = broken_rtl(tmp_path, ".CI(carry_t[i]), .CI_N(carry_c[i]),",
                         ".CI(carry_t[i]), .CI_N(i == 3 ? carry_t[i] : carry_c[i]),")
    shown = assert_mismatches(capsys, tmp_path, netlist, pattern=ADDER_MISMATCH)
    progress(f"CI_N tied to the CI rail at ripple[3]: {shown[0].group(0)}")
    for match in shown:
        assert match.group(7)[:8 - 3] == "x" * (8 - 3) and match.group(8) == "x"


@pytest.mark.parametrize("old, new, says", [
    ("co <= carry_t[WIDTH];", "co <= carry_t[WIDTH-1];", "carry out from bit 6"),
    ("ci_q <= ci;", "ci_q <= 1'b0;", "carry-in held at 0"),
    ("sum <= sum_t;", "sum <= {sum_t[WIDTH-1:1], carry_t[1]};", "sum[0] from the carry")])
def test_adder_faults_fail(capsys, tmp_path, old, new, says):
    shown = assert_mismatches(capsys, tmp_path, broken_rtl(tmp_path, old, new), pattern=ADDER_MISMATCH)
    progress(f"{says}: {shown[0].group(0)}")


# A fault in the carry group shows only in gco, never in the ripple's sum and co.
@pytest.mark.parametrize("old, new, says", [
    ("gco <= group_t;", "gco <= carry1_t[GROUP-1];", "group carry taken for a carry-in of 1"),
    ("sg13g2_or2_2 u_or0", "sg13g2_and2_2 u_or0", "C_0(1) formed as a_0 & b_0"),
    (".A1(carry0_t[i-1]), .A1_N(carry0_c[i-1]),",
     ".A1(i == 2 ? g0_t[i] : carry0_t[i-1]), .A1_N(i == 2 ? g0_c[i] : carry0_c[i-1]),",
     "the carry-in-0 chain broken at bit 2"),
    ("padl_ccs_1 u_c1 (.S(x_t[i]), .S_N(x_c[i]),",
     "padl_ccs_1 u_c1 (.S(i == 3 ? x_c[i] : x_t[i]), .S_N(i == 3 ? x_t[i] : x_c[i]),",
     "select rails exchanged at bit 3 of the carry-in-1 chain"),
    ("padl_ccs_1 u_gco (.S(select_t), .S_N(select_c),", "padl_ccs_1 u_gco (.S(select_c), .S_N(select_t),",
     "group select rails exchanged")])
def test_group_faults_fail(capsys, tmp_path, old, new, says):
    shown = assert_mismatches(capsys, tmp_path, broken_rtl(tmp_path, old, new), pattern=GROUP_MISMATCH)
    progress(f"{says}: {shown[0].group(0)}")

    # The wrong carry is legal, so it shows as the complement of the right one, never as x.
    for match in shown:
        assert {match.group(5), match.group(6)} == {"0", "1"}
        a, b, ci = int(match.group(2), 16), int(match.group(3), 16), int(match.group(4))
        assert int(match.group(5)) == ((a & 15) + (b & 15) + ci) >> 4


def test_illegal_group_pair_gives_x(capsys, tmp_path):
    netlist = broken_rtl(tmp_path, "padl_ccs_1 u_gco (.S(select_t), .S_N(select_c),",
                         "padl_ccs_1 u_gco (.S(select_t), .S_N(select_t),")
    shown = assert_mismatches(capsys, tmp_path, netlist, pattern=GROUP_MISMATCH)
    progress(f"S_N tied to the S rail at the group select: {shown[0].group(0)}")
    assert all(match.group(6) == "x" for match in shown)


def test_routed_fixture_needs_the_define(capsys, tmp_path):
    status, lines, errors = run(capsys, tmp_path, ROUTED)
    progress("the routed fixture has no adder ports, so it runs only without the adder")
    assert status == 2 and "iverilog failed" in errors
    assert any("``ci'' is not a port of dut" in line for line in lines)


@pytest.mark.parametrize("limit, passing", [(10, False), (VECTORS + 1, False), (VECTORS + 2, True)])
def test_cycle_limit(capsys, tmp_path, limit, passing):
    # The vectors and a latency of two take two clock cycles more than there are vectors
    status, lines, errors = run(capsys, tmp_path, ROUTED, *WITHOUT_ADDER, "--define", f"CYCLE_LIMIT={limit}")
    progress(f"cycle limit of {limit}: {[line for line in lines if line.startswith('FUNCTION')]}")
    assert errors == ""
    if passing:
        assert status == 0 and f"FUNCTION PASS vectors={VECTORS}" in lines
    else:
        assert status == 1 and f"FUNCTION FAIL timeout cycles={limit}" in lines


# checks that cannot run

def test_missing_netlist_fails(capsys, tmp_path):
    assert_cannot_run(capsys, tmp_path, tmp_path / "6_final.v", "6_final.v is missing")
    progress("a missing netlist cannot run")


def test_missing_model_fails(capsys, tmp_path):
    assert_cannot_run(capsys, tmp_path, ROUTED, "extra.v is missing", "--model", str(tmp_path / "extra.v"))
    progress("a missing model cannot run")


def test_garbled_netlist_fails(capsys, tmp_path):
    text = ROUTED.read_text()
    netlist = tmp_path / "garbled.v"
    netlist.write_text(text[:len(text) // 2])
    assert_cannot_run(capsys, tmp_path, netlist, "iverilog failed")
    assert not (tmp_path / "build" / f"{TOP}.vvp").exists()
    progress("a netlist cut in half does not compile")


def test_missing_tool_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert_cannot_run(capsys, tmp_path, ROUTED, "iverilog is not on the PATH")
    progress("no iverilog on the PATH cannot run")


def test_missing_pdk_root_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert_cannot_run(capsys, tmp_path, ROUTED, "PDK_ROOT is not set")
    progress("no PDK_ROOT cannot run")


def test_simulation_error_fails(capsys, tmp_path):
    assert_cannot_run(capsys, tmp_path, RTL, "vvp failed with status 1",
                      testbench=CASES / "fatal_testbench.v", top="fatal_testbench")
    progress("a $fatal after a passing summary fails")


def test_run_without_summary_fails(capsys, tmp_path):
    assert_cannot_run(capsys, tmp_path, RTL, "found 0",
                      testbench=CASES / "silent_testbench.v", top="silent_testbench")
    progress("a testbench that ends without a summary fails")


# summary parser

def test_captured_summaries_read():
    assert function.verdict((CASES / "pass_output.txt").read_text().splitlines()) is True
    assert function.verdict((CASES / "fail_output.txt").read_text().splitlines()) is False
    progress("captured passing and failing outputs read")


@pytest.mark.parametrize("change, says", [
    (lambda lines: [line for line in lines if not line.startswith("FUNCTION")], "found 0"),
    (lambda lines: lines + ["FUNCTION PASS vectors=399"], "found 2"),
    (lambda lines: [line.replace("vectors=399", "vectors=") for line in lines], "cannot read"),
    (lambda lines: [line.replace("PASS", "PAST") for line in lines], "cannot read"),
    (lambda lines: [line.replace("399", "399 extra") for line in lines], "cannot read"),
    (lambda lines: [line.replace("399", "0") for line in lines], "no vectors"),
    (lambda lines: [], "found 0")],
    ids=["no summary", "two summaries", "no count", "misspelt", "trailing text", "no vectors", "empty"])
def test_garbled_summary_fails(change, says):
    lines = change((CASES / "pass_output.txt").read_text().splitlines())
    with pytest.raises(function.FunctionError, match=says):
        function.verdict(lines)
    progress(f"summary {says}: {[line for line in lines if line.startswith('FUNCTION')]}")


def test_failing_summary_without_reason_fails():
    with pytest.raises(function.FunctionError, match="cannot read"):
        function.verdict(["FUNCTION FAIL"])
    progress("a failing summary needs a reason")
