"""Shared-rail bench tests"""

import importlib.util
import os
import re
import shutil
import subprocess
import sys

import pytest

from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases" / "shared_rail"
LIBERTY = CASES / "xor2.lib"

# case Liberty at 0.0966 ns and 0.01 pF, by hand between its loads of 0.005 and 0.015 pF
TABLE = {"rise": 0.110e-9, "fall": 0.100e-9}

# figures of run_output.txt over the case Liberty, by hand: every worst is a falling edge, and on
# padl_bufinv_4 two copies stay within 1.10 (0.1097 ns) and three do not (0.1145 ns)
RUN_OUTPUT = {"ratio_bufinv_1_n1": 1.189888e-10 / TABLE["fall"], "ratio_bufinv_1_n8": 2.152704e-10 / TABLE["fall"],
              "ratio_bufinv_4_n1": 1.047907e-10 / TABLE["fall"], "ratio_bufinv_4_n8": 1.360667e-10 / TABLE["fall"],
              "fanout_bufinv_1": 0, "fanout_bufinv_4": 2}

SPEC = importlib.util.spec_from_file_location("shared_rail", ROOT / "benches" / "shared_rail.py")
shared_rail = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(shared_rail)


def write_log(path, ratios=None, overrides=None):
    """A run log whose delays are the table's times a ratio for each splitter drive and count, or for one
    drive, count, state and edge; every other delay is the table's own."""
    ratios, overrides = ratios or {}, overrides or {}
    lines = ["", "No. of Data Rows : 2220"]
    for state in shared_rail.STATES:
        for drive in shared_rail.DRIVES:
            for count in shared_rail.COUNTS:
                for edge in shared_rail.EDGES:
                    ratio = overrides.get((drive, count, state, edge), ratios.get(drive, {}).get(count, 1.0))
                    lines.append(f"delay_bufinv_{drive}_n{count}_b{state}_{edge}    =  {ratio * TABLE[edge]:.6e} "
                                 f"targ=  4.000000e-10 trig=  2.805000e-10")
    path.write_text("\n".join(lines) + "\n")
    return path


def other(drive):
    return next(each for each in shared_rail.DRIVES if each != drive)


def run(capsys, run_log, liberty=LIBERTY):
    """Exit status and printed figures of the post script."""
    status = shared_rail.main(["--run-log", str(run_log), "--liberty", str(liberty)])
    printed = capsys.readouterr()
    figures = {}
    for line in printed.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, printed.err


def assert_fails(capsys, run_log, liberty=LIBERTY, says=""):
    status, figures, errors = run(capsys, run_log, liberty)
    assert status != 0
    assert figures == {}
    reason = errors.strip().splitlines()[-1]
    assert reason.startswith("shared_rail: ") and says in reason


# table lookup

def test_interpolation_at_grid_points():
    index = [[0.0186, 0.0966, 0.174], [0.001, 0.005, 0.015]]
    values = [[0.060, 0.070, 0.090], [0.080, 0.100, 0.120], [0.100, 0.120, 0.150]]
    assert shared_rail.interpolate(index, values, 0.0966, 0.005) == pytest.approx(0.100, abs=1e-12)
    assert shared_rail.interpolate(index, values, 0.174, 0.015) == pytest.approx(0.150, abs=1e-12)
    assert shared_rail.interpolate(index, values, 0.0186, 0.001) == pytest.approx(0.060, abs=1e-12)


def test_interpolation_between_points():
    # tx = 0.25, ty = 0.75: 0.75*0.25*1 + 0.25*0.25*3 + 0.75*0.75*2 + 0.25*0.75*5
    index = [[0.1, 0.3], [0.01, 0.03]]
    values = [[1.0, 2.0], [3.0, 5.0]]
    assert shared_rail.interpolate(index, values, 0.15, 0.025) == pytest.approx(2.4375)


def test_extrapolation_beyond_the_table():
    index = [[0.1, 0.3], [0.01, 0.03]]
    values = [[1.0, 2.0], [3.0, 5.0]]
    assert shared_rail.interpolate(index, values, 0.4, 0.01) == pytest.approx(4.0)


def test_case_liberty_at_the_bench_point():
    point = shared_rail.deck_parameters(ROOT / "benches" / "shared_rail.sp", ("slew", "load"))
    assert point["slew"] == pytest.approx(96.6e-12)
    assert point["load"] == pytest.approx(10e-15)
    delays = shared_rail.liberty_delays(LIBERTY, point["slew"], point["load"])
    assert delays["rise"] == pytest.approx(TABLE["rise"])
    assert delays["fall"] == pytest.approx(TABLE["fall"])


def test_limit_is_the_benches():
    assert shared_rail.ratio_limit(ROOT / "benches" / "limits.sp") == pytest.approx(1.10)


# ratios and fan-out

def test_ngspice_output_reads(capsys):
    status, figures, _ = run(capsys, CASES / "run_output.txt")
    assert status == 0
    assert figures["ratio_bufinv_1_n1"] == pytest.approx(RUN_OUTPUT["ratio_bufinv_1_n1"], abs=1e-4)
    assert figures["ratio_bufinv_1_n8"] == pytest.approx(RUN_OUTPUT["ratio_bufinv_1_n8"], abs=1e-4)
    assert figures["ratio_bufinv_4_n1"] == pytest.approx(RUN_OUTPUT["ratio_bufinv_4_n1"], abs=1e-4)
    assert figures["ratio_bufinv_4_n8"] == pytest.approx(RUN_OUTPUT["ratio_bufinv_4_n8"], abs=1e-4)
    assert figures["fanout_bufinv_1"] == RUN_OUTPUT["fanout_bufinv_1"]
    assert figures["fanout_bufinv_4"] == RUN_OUTPUT["fanout_bufinv_4"]


@pytest.mark.parametrize("drive", shared_rail.DRIVES)
def test_just_past_at_two_gives_one(tmp_path, capsys, drive):
    ratios = {drive: {1: 1.05, 2: 1.101, 3: 1.05, 4: 1.05, 8: 1.05}, other(drive): {8: 1.099}}
    status, figures, _ = run(capsys, write_log(tmp_path / "run.log", ratios))
    assert status == 0
    assert figures[f"ratio_bufinv_{drive}_n2"] == pytest.approx(1.101, abs=1e-4)
    assert figures[f"fanout_bufinv_{drive}"] == 1
    assert figures[f"fanout_bufinv_{other(drive)}"] == 8


@pytest.mark.parametrize("drive", shared_rail.DRIVES)
def test_just_within_gives_more(tmp_path, capsys, drive):
    ratios = {drive: {1: 1.05, 2: 1.099, 3: 1.099, 4: 1.12, 8: 1.3}, other(drive): {1: 1.101}}
    status, figures, _ = run(capsys, write_log(tmp_path / "run.log", ratios))
    assert status == 0
    assert figures[f"fanout_bufinv_{drive}"] == 3
    assert figures[f"fanout_bufinv_{other(drive)}"] == 0
    status, figures, _ = run(capsys, write_log(tmp_path / "run.log", {drive: {1: 1.01, 2: 1.02, 3: 1.03, 4: 1.04,
                                                                                 8: 1.099}}))
    assert figures[f"fanout_bufinv_{drive}"] == 8


@pytest.mark.parametrize("drive", shared_rail.DRIVES)
def test_fanout_zero_when_one_is_past(tmp_path, capsys, drive):
    status, figures, _ = run(capsys, write_log(tmp_path / "run.log", {drive: {1: 1.101, 2: 1.05, 3: 1.05, 4: 1.05,
                                                                             8: 1.05}}))
    assert status == 0
    assert figures[f"fanout_bufinv_{drive}"] == 0
    assert figures[f"fanout_bufinv_{other(drive)}"] == 8


@pytest.mark.parametrize("drive", shared_rail.DRIVES)
@pytest.mark.parametrize("first, second", [((0, "rise"), (1, "fall")), ((1, "fall"), (0, "rise")),
                                           ((0, "fall"), (1, "rise")), ((1, "rise"), (0, "fall")),
                                           ((0, "rise"), (0, "fall")), ((1, "fall"), (1, "rise"))])
def test_worst_state_and_edge_is_picked(tmp_path, capsys, drive, first, second):
    overrides = {(drive, 2, *first): 1.15, (drive, 2, *second): 1.25}
    status, figures, _ = run(capsys, write_log(tmp_path / "run.log", overrides=overrides))
    assert status == 0
    assert figures[f"ratio_bufinv_{drive}_n2"] == pytest.approx(1.25, abs=1e-4)
    assert figures[f"ratio_bufinv_{drive}_n1"] == pytest.approx(1.0, abs=1e-4)
    assert figures[f"ratio_bufinv_{other(drive)}_n2"] == pytest.approx(1.0, abs=1e-4)
    assert figures[f"fanout_bufinv_{drive}"] == 1
    assert figures[f"fanout_bufinv_{other(drive)}"] == 8


def test_each_edge_is_divided_by_its_own_table(tmp_path, capsys):
    # Equal delays of 0.105 ns are within the rise table and past the fall table.
    log = tmp_path / "run.log"
    log.write_text("".join(f"delay_bufinv_{drive}_n{count}_b{state}_{edge} = 1.05e-10\n"
                           for drive in shared_rail.DRIVES for count in shared_rail.COUNTS
                           for state in shared_rail.STATES for edge in shared_rail.EDGES))
    status, figures, _ = run(capsys, log)
    assert status == 0
    assert figures["ratio_bufinv_1_n1"] == pytest.approx(1.05, abs=1e-4)
    assert figures["ratio_bufinv_4_n1"] == pytest.approx(1.05, abs=1e-4)


# checks that cannot run

def test_missing_run_log_fails(tmp_path, capsys):
    assert_fails(capsys, tmp_path / "run.log", says="is missing")


def test_garbled_line_fails(capsys):
    assert_fails(capsys, CASES / "garbled_output.txt", says="delay_bufinv_4_n2_b1_rise")


def test_missing_count_fails(capsys):
    assert_fails(capsys, CASES / "missing_count_output.txt", says="delay_bufinv_4_n4_b0_rise")


@pytest.mark.parametrize("drive", shared_rail.DRIVES)
def test_missing_drive_fails(tmp_path, capsys, drive):
    log = write_log(tmp_path / "run.log")
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if not line.startswith(f"delay_bufinv_{drive}_")))
    assert_fails(capsys, log, says=f"delay_bufinv_{drive}_n1_b0_rise")


def test_log_of_the_one_splitter_deck_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("".join(f"delay_n{count}_b{state}_{edge} = 1.05e-10\n" for count in shared_rail.COUNTS
                           for state in shared_rail.STATES for edge in shared_rail.EDGES))
    assert_fails(capsys, log, says="delay_bufinv_1_n1_b0_rise")


@pytest.mark.parametrize("drive", shared_rail.DRIVES)
@pytest.mark.parametrize("value", ["0", "-1.2e-10", "nan", ""])
def test_delay_that_is_no_delay_fails(tmp_path, capsys, drive, value):
    log = write_log(tmp_path / "run.log")
    name = f"delay_bufinv_{drive}_n3_b0_fall"
    assert f"{name}    =  1.000000e-10" in log.read_text()
    log.write_text(log.read_text().replace(f"{name}    =  1.000000e-10", f"{name}    =  {value}"))
    assert_fails(capsys, log, says=name)


def test_delay_printed_twice_fails(tmp_path, capsys):
    log = write_log(tmp_path / "run.log")
    log.write_text(log.read_text() + "delay_bufinv_4_n1_b0_rise = 1.2e-10\n")
    assert_fails(capsys, log, says="twice")


def test_missing_liberty_arc_fails(capsys):
    assert_fails(capsys, CASES / "run_output.txt", CASES / "no_arc.lib", says="0 timing arcs from A without when")


def with_side_state_arc(when):
    """The case Liberty with an arc from A under a when ahead of the default arc, its delays doubled."""
    text = LIBERTY.read_text()
    related = text.index('related_pin : "A";')
    start = text.rindex("      timing ()", 0, related)
    end = text.index("\n      }\n", related) + len("\n      }\n")
    arc = text[start:end].replace('related_pin : "A";', f'related_pin : "A";\n        when : "{when}";')
    arc = re.sub(r'values \((.*?)\);', lambda found: re.sub(r"\d+\.\d+", lambda number: f"{2 * float(number.group()):g}",
                                                           found.group()), arc, flags=re.S)
    return text[:start] + arc + text[start:]


@pytest.mark.parametrize("when", ["B", "!B"])
def test_arc_of_a_side_state_is_passed_over(tmp_path, when):
    liberty = tmp_path / "case.lib"
    liberty.write_text(with_side_state_arc(when))
    assert liberty.read_text().count('related_pin : "A";') == 2
    assert '"0.12, 0.14, 0.18"' in liberty.read_text(), "the arc under when must differ from the default"
    point = shared_rail.deck_parameters(ROOT / "benches" / "shared_rail.sp", ("slew", "load"))
    delays = shared_rail.liberty_delays(liberty, point["slew"], point["load"])
    assert delays["rise"] == pytest.approx(TABLE["rise"])
    assert delays["fall"] == pytest.approx(TABLE["fall"])


def test_only_arcs_of_side_states_fail(tmp_path, capsys):
    text = LIBERTY.read_text().replace('related_pin : "A";', 'related_pin : "A";\n        when : "B";')
    liberty = tmp_path / "case.lib"
    liberty.write_text(text)
    assert_fails(capsys, CASES / "run_output.txt", liberty, says="0 timing arcs from A without when")


def test_missing_liberty_fails(tmp_path, capsys):
    assert_fails(capsys, CASES / "run_output.txt", tmp_path / "padl_typ_1p20V_25C.lib", says="is missing")


@pytest.mark.parametrize("old, new, says", [("padl_xor2_1", "padl_bufinv_1", "groups cell padl_xor2_1"),
                                            ("cell_fall", "fall_transition", "groups cell_fall"),
                                            ("pin (X)", "pin (X_N)", "groups pin X"),
                                            ('index_2 ("0.001, 0.005, 0.015");\n          values ( \\',
                                             'values ( \\', "index_1 and index_2")])
def test_missing_cell_pin_or_table_fails(tmp_path, capsys, old, new, says):
    liberty = tmp_path / "case.lib"
    liberty.write_text(LIBERTY.read_text().replace(old, new))
    assert_fails(capsys, CASES / "run_output.txt", liberty, says=says)


def test_missing_limit_fails(tmp_path, capsys):
    limits = tmp_path / "limits.sp"
    limits.write_text("* no ratio here\n.param rail_skew_max=30p\n")
    status = shared_rail.main(["--run-log", str(CASES / "run_output.txt"), "--liberty", str(LIBERTY),
                               "--limits", str(limits)])
    assert status != 0
    assert "data_ratio_max" in capsys.readouterr().err


# as signoff runs it

def test_signoff_environment(tmp_path):
    shutil.copy(CASES / "run_output.txt", tmp_path / "run.log")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="typ_1p20V_25C")
    script = ROOT / "benches" / "shared_rail.py"
    done = subprocess.run([sys.executable, str(script), "--liberty", str(LIBERTY)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert f"fanout_bufinv_4 = {RUN_OUTPUT['fanout_bufinv_4']}" in done.stdout.splitlines()
    (tmp_path / "run.log").unlink()
    done = subprocess.run([sys.executable, str(script), "--liberty", str(LIBERTY)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
