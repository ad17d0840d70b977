"""Chain bench tests"""

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from benches import ripple
from char import libread
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases" / "chain"
DECK = ROOT / "benches" / "chain.sp"
LIMITS = ROOT / "benches" / "limits.sp"
EXTRACTED = ROOT / "build" / "extracted"
KIT_NETLIST = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RUN_LOG = CASES / "run_output.txt"
STA_OUTPUT = CASES / "sta_output.txt"
RIPPLE_STA_OUTPUT = CASES / "ripple_sta_output.txt"
SELECT_STA_OUTPUT = CASES / "select_sta_output.txt"
RIPPLE_NETLIST = CASES / "ripple8_kit.v"
CASE_LIBERTY = CASES / "xor2_typ.lib"
CARRY_LIBERTY = CASES / "fa_typ.lib"
CCS_LIBERTY = CASES / "ccs_typ.lib"
LIBERTY = ROOT / "build" / "lib" / "padl_typ_1p20V_25C.lib"

SPEC = importlib.util.spec_from_file_location("chain", ROOT / "benches" / "chain.py")
chain = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(chain)

PADL = [one for one in chain.CHAINS if one.session == "chain_padl"]
SELECT = [one for one in chain.CHAINS if one.session == "chain_select"]
KIT = next(one for one in chain.CHAINS if one.session == "chain_kit")
CARRY = next(one for one in chain.CHAINS if one.name == "carry")
RIPPLE = next(one for one in chain.CHAINS if one.session == "chain_ripple")
CCS_DATA = next(one for one in chain.CHAINS if one.name == "ccs_data")
CCS_SELECT = next(one for one in chain.CHAINS if one.name == "ccs_select")
CCS_FANOUT = next(one for one in chain.CHAINS if one.name == "ccs_select_fanout5")


@pytest.fixture(scope="module", autouse=True)
def built_liberty():
    assert LIBERTY.is_file(), f"{LIBERTY} is missing: run make library first"


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """The cell netlist as signoff supplies it, the extracted PADL cells followed by the kit's cells."""
    parts = []
    for name in tomllib.loads((ROOT / "signoff" / "padl.toml").read_text())["library"]["cells"]:
        netlist = EXTRACTED / f"{name}.spice"
        assert netlist.is_file(), f"{netlist} is missing: run make extract first"
        parts.append(netlist.read_text())

    # The kit's own netlist stands in for the kit cells that signoff extracts, whose ports are the same.
    parts.append((kit_root() / KIT_NETLIST).read_text())
    path = tmp_path_factory.mktemp("chain") / "cells.spice"
    path.write_text("\n".join(parts))
    print(f"chain tests: cell netlist {path} from {EXTRACTED} and the kit")
    return path


def spans_log(path, stages, chains=chain.CHAINS):
    """A run log whose spans are stages or bits of the given delay in ps, each inside its window of the deck."""
    starts = {(0, "rise"): 0.1e-9, (0, "fall"): 2.0e-9, (1, "rise"): 5.8e-9, (1, "fall"): 7.7e-9,
              (None, "rise"): 0.1e-9, (None, "fall"): 1.9e-9}
    select_starts = {"rise": 0.1e-9, "fall": 4.8e-9}
    lines = ["", "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", ""]
    for one in chains:
        for side in one.sides:
            for edge in chain.EDGES:
                span = one.count * stages.get((one, side, edge), stages.get(one, 70.0)) * 1e-12
                trig = (select_starts[edge] if one.session == "chain_select" else starts[side, edge]) + 0.3e-9
                lines.append(f"{one.measure(side, edge):<20}=  {span:.6e} targ=  {trig + span:.6e} trig=  {trig:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def session(cells, chains=PADL, liberty=LIBERTY, top="chain_padl"):
    """An OpenSTA session of the deck over some chains, its script written but not run."""
    deck = chain.read_deck(DECK)
    sources = chain.deck_sources(deck)
    nodes = chain.check_measures(deck, chain.CHAINS)
    one = chain.Timing(deck, chain.subcircuit_ports(cells), sources, chains, liberty, top, nodes)
    one.text = one.script(f"{top}.v")
    return one


def kit_session(cells):
    return session(cells, [KIT], kit_liberty_path(), "chain_kit")


def ripple_session(cells):
    return session(cells, [RIPPLE], kit_liberty_path(), "chain_ripple")


def select_session(cells, liberty=LIBERTY):
    return session(cells, SELECT, liberty, "chain_select")


def run(capsys, *extra, cells, run_log=RUN_LOG, liberty=LIBERTY, kit_liberty=None, work=None, limits=LIMITS, deck=DECK):
    """Exit status, printed figures and progress of the post script."""
    kit_liberty = kit_liberty or kit_liberty_path()
    arguments = ["--run-log", str(run_log), "--cells", str(cells), "--corner", "typ_1p20V_25C", "--liberty", str(liberty),
                 "--kit-liberty", str(kit_liberty), "--limits", str(limits), "--deck", str(deck), *extra]
    if work:
        arguments += ["--work", str(work)]
    status = chain.main(arguments)
    printed = capsys.readouterr()
    figures = {}
    for line in printed.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, printed.err


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must name the kit, whose cells and Liberty the kit chains use"
    return chain.Path(root)


def kit_liberty_path():
    return kit_root() / chain.KIT_LIBERTY.format(corner="typ_1p20V_25C")


def assert_fails(capsys, says, **arguments):
    status, figures, errors = run(capsys, **arguments)
    assert status != 0
    assert figures == {}
    reason = errors.strip().splitlines()[-1]
    assert reason.startswith("chain: ") and says in reason, reason


# the deck

def test_deck_spans_the_middle_stages():
    deck = chain.read_deck(DECK)
    nodes = chain.check_measures(deck, chain.CHAINS)
    assert len(deck.measures) == 5 * 4 + 2 * 2 + 4 + 4 + 2
    assert nodes[PADL[0]] == ("su2", "su6") and nodes[KIT] == ("kt2", "kt6")
    assert nodes[CARRY] == ("fc2", "fc8")
    assert (nodes[CCS_DATA], nodes[CCS_SELECT], nodes[CCS_FANOUT]) == (("cd2", "cd6"), ("cs2", "cs6"), ("cf2", "cf6"))
    assert sorted(line.split()[2] for line in deck.measures if line.split()[2].startswith(("cs_", "cf_"))) == \
        ["cf_fall", "cf_rise", "cs_fall", "cs_rise"]
    assert nodes[RIPPLE] == ("kr_c0", "kr_s7")


def measures_changed(old, new, count=1):
    deck = chain.read_deck(DECK)
    changed = [line.replace(old, new) for line in deck.measures]
    assert sum(a != b for a, b in zip(changed, deck.measures)) == count
    deck.measures = changed
    return deck


@pytest.mark.parametrize("old, new, count, says", [
    ("targ v(su6) val=$&half td=2.0n", "targ v(su7) val=$&half td=2.0n", 1, "does not span select_bufinv1 from su2 to su6"),
    ("trig v(fc2) val=$&half td=5.8n", "trig v(fc3) val=$&half td=5.8n", 1, "does not span carry from fc2 to fc8"),
    ("targ v(fc8)", "targ v(fc6)", 4, "does not span carry from fc2 to fc8"),
    ("trig v(kr_c0) val=$&half td=5.8n", "trig v(kr_a0) val=$&half td=5.8n", 1, "does not span kit_ripple from kr_c0"),
    ("targ v(kr_s7) val=$&half td=2.0n", "targ v(kr_c8) val=$&half td=2.0n", 1, "end on 2 nodes, not one"),
    ("meas tran kt_fall", "meas tran kt_fell", 1, "measure kt_fell belongs to no chain"),
    ("meas tran su_s0_rise trig v(su2)", "meas tran su_s0_rise trig v(su2 )", 1, "cannot read"),
    ("targ v(cd6) val=$&half td=5.8n", "targ v(cd5) val=$&half td=5.8n", 1, "does not span ccs_data from cd2 to cd6"),
    ("trig v(cf2) val=$&half td=4.8n", "trig v(cf1l1) val=$&half td=4.8n", 1, "does not span ccs_select_fanout5 from cf2 to cf6"),
    ("meas tran cs_rise", "meas tran cs_s0_rise", 1, "measure cs_s0_rise belongs to no chain"),
])
def test_deck_with_another_span_fails(old, new, count, says):
    with pytest.raises(chain.BenchError, match=re.escape(says)):
        chain.check_measures(measures_changed(old, new, count), chain.CHAINS)


@pytest.mark.parametrize("prefix, name", [("fc", "carry"), ("cd", "ccs_data"), ("cf", "ccs_select_fanout5")])
def test_deck_without_a_chain_fails(prefix, name):
    deck = chain.read_deck(DECK)
    deck.measures = [line for line in deck.measures if not line.startswith(f"meas tran {prefix}_")]
    with pytest.raises(chain.BenchError, match=f"no measure of chain {name}$"):
        chain.check_measures(deck, chain.CHAINS)


@pytest.mark.parametrize("old, new, says", [("td=4.8n fall=1\nend\n", "td=4.8n fall=1\n", "foreach chain has no end"),
                                            ("\nend\n", "\n", "cannot read 'foreach chain cs cf'"),
                                            ("foreach chain su sb da pa cd\n", "", "end without foreach"),
                                            ("foreach chain su sb da pa cd", "foreach chain", "cannot read")])
def test_deck_with_a_broken_loop_fails(tmp_path, old, new, says):
    deck = tmp_path / "chain.sp"
    deck.write_text(DECK.read_text().replace(old, new, 1))
    assert deck.read_text() != DECK.read_text()
    with pytest.raises(chain.BenchError, match=says):
        chain.read_deck(deck)


def test_windows_follow_the_sources(cells):
    padl = [(round(window.start * 1e12), window.edge, dict(window.levels)["side"]) for window in session(cells).windows]
    assert padl == [(100, "rise", 0), (2000, "fall", 0), (3900, None, 1), (5800, "rise", 1), (7700, "fall", 1)]
    assert [(round(window.start * 1e12), window.edge) for window in ripple_session(cells).windows] == \
        [(100, "rise"), (2000, "fall"), (3900, None), (5800, "rise"), (7700, "fall")]
    kit = kit_session(cells).windows
    assert [(round(window.start * 1e12), window.edge, window.levels) for window in kit] == \
        [(100, "rise", (("high", 1),)), (1900, "fall", (("high", 1),))]
    assert chain.case_window(kit, None, "fall").start == pytest.approx(1.9e-9)
    select = select_session(cells).windows
    assert [(round(window.start * 1e12), window.edge, window.levels) for window in select] == \
        [(100, "rise", (("high", 1),)), (4800, "fall", (("high", 1),))]
    assert chain.case_window(select, None, "fall").start == pytest.approx(4.8e-9)
    with pytest.raises(chain.BenchError, match="0 input edges"):
        chain.case_window(kit, 1, "rise")


def test_expressions():
    scope = {"vdd": 1.0, "ramp": 161e-12}
    assert chain.evaluate("{100p+ramp}", scope) == pytest.approx(261e-12)
    assert chain.evaluate("96.6p", scope) == pytest.approx(96.6e-12)
    assert chain.evaluate("{-2*vdd/4}", scope) == pytest.approx(-0.5)
    assert chain.evaluate("1meg", scope) == pytest.approx(1e6)
    for text, says in (("{slew/0.6}", "does not set"), ("{vdd/0}", "divides by zero"), ("{vdd**2}", "cannot evaluate")):
        with pytest.raises(chain.BenchError, match=says):
            chain.evaluate(text, scope)


def test_netlist_is_the_decks(cells):
    deck = chain.read_deck(DECK)
    sources = chain.deck_sources(deck)
    built = chain.design(deck, chain.subcircuit_ports(cells), sources, PADL, "chain_padl")
    assert "padl_xor2_1 xsu3 (.A(su2), .A_N(su2n), .B(su3b), .B_N(su3bn), .X(su3), .X_N(su3n));" in built.verilog
    assert "padl_xor2_1 xda3 (.A(das), .A_N(dasn), .B(da2), .B_N(da2n), .X(da3), .X_N(da3n));" in built.verilog
    assert "padl_bufinv_4 xsb3b (.A(side), .X(sb3b), .X_N(sb3bn));" in built.verilog
    assert "padl_fa_1 xfc3 (.A(fc3a), .A_N(fc3an), .B(fc3b), .B_N(fc3bn), .CI(fc2), .CI_N(fc2n), .S(fc3s), .S_N(fc3sn), " \
        ".CO(fc3), .CO_N(fc3n));" in built.verilog
    assert "padl_bufinv_4 xfc3a (.A(side), .X(fc3a), .X_N(fc3an));" in built.verilog
    assert "padl_bufinv_4 xfc3b (.A(side), .X(fc3bn), .X_N(fc3b));" in built.verilog
    assert "padl_ccs_1 xcd3 (.S(cd3p), .S_N(cd3pn), .A0(cd3g), .A0_N(cd3gn), .A1(cd2), .A1_N(cd2n), .X(cd3), .X_N(cd3n));" \
        in built.verilog
    assert "padl_bufinv_1 xcd3p (.A(high), .X(cd3p), .X_N(cd3pn));" in built.verilog
    assert "padl_bufinv_4 xcd3g (.A(side), .X(cd3g), .X_N(cd3gn));" in built.verilog
    assert built.inputs == ["chain_in", "high", "side"]
    ends = ("da8", "da8n", "pa8", "pa8n", "sb8", "sb8n", "su8", "su8n", "fc10", "fc10n", "fc10s", "fc10sn", "cd8", "cd8n")
    wires = [f"fc{bit}{rail}" for bit in range(1, 10) for rail in ("", "n")]
    wires += [f"cd{stage}{rail}" for stage in range(1, 8) for rail in ("", "n")]
    assert built.loads == {node: pytest.approx(10e-15) for node in ends} | {node: pytest.approx(3e-15) for node in wires}
    assert "vdd" not in built.verilog.replace("VDD", "")

    # the carry on the select pairs, every A0 pair held low and every A1 pair high on its own padl_bufinv_4
    built = chain.design(deck, chain.subcircuit_ports(cells), sources, SELECT, "chain_select")
    assert built.inputs == ["high", "select_in"]
    assert "padl_ccs_1 xcs3 (.S(cs2), .S_N(cs2n), .A0(cs3g), .A0_N(cs3gn), .A1(cs3t), .A1_N(cs3tn), .X(cs3), .X_N(cs3n));" \
        in built.verilog
    assert "padl_bufinv_4 xcs3g (.A(high), .X(cs3gn), .X_N(cs3g));" in built.verilog
    assert "padl_bufinv_4 xcs3t (.A(high), .X(cs3t), .X_N(cs3tn));" in built.verilog
    for load in range(1, 5):
        assert f"padl_ccs_1 xcf3l{load} (.S(cf3), .S_N(cf3n), .A0(cf3l{load}g), .A0_N(cf3l{load}gn), .A1(cf3l{load}t), " \
            f".A1_N(cf3l{load}tn), .X(cf3l{load}), .X_N(cf3l{load}n));" in built.verilog
        assert f"padl_bufinv_4 xcf3l{load}g (.A(high), .X(cf3l{load}gn), .X_N(cf3l{load}g));" in built.verilog
    assert not any(name.startswith("xcf8l") for name, _, _ in built.instances)
    kinds = [cell for _, cell, _ in built.instances]
    counts = (kinds.count("padl_ccs_1"), kinds.count("padl_bufinv_4"), kinds.count("padl_bufinv_1"))
    assert counts == (8 + 8 + 7 * 4, 2 * (8 + 8 + 7 * 4), 2)
    wires = [f"{prefix}{stage}{rail}" for prefix in ("cs", "cf") for stage in range(1, 8) for rail in ("", "n")]
    ends = ("cs8", "cs8n", "cf8", "cf8n")
    assert built.loads == {node: pytest.approx(10e-15) for node in ends} | {node: pytest.approx(3e-15) for node in wires}

    # the kit ripple, every a and b on its own kit cell from the side level
    built = chain.design(deck, chain.subcircuit_ports(cells), sources, [RIPPLE], "chain_ripple")
    assert built.inputs == ["chain_in", "side"]
    assert sorted(built.loads) == sorted([f"kr_s{bit}" for bit in range(8)] + ["kr_c8"])
    assert "sg13g2_buf_1 xkr_c0 (.X(kr_c0), .A(chain_in));" in built.verilog
    assert "sg13g2_inv_1 xkr_b5 (.Y(kr_b5), .A(side));" in built.verilog
    assert len(built.instances) == 63 + 17


def test_deck_with_its_own_cell_fails(tmp_path, capsys, cells):
    deck = tmp_path / "chain.sp"
    text = DECK.read_text()
    deck.write_text(text.replace("* chain 1:", ".subckt padl_bufinv_4 A X X_N VDD VSS\nXunit A X X_N VDD VSS padl_bufinv_1\n"
                                 ".ends\n\n* chain 1:", 1))
    assert deck.read_text() != text
    assert_fails(capsys, "defines its own subcircuit padl_bufinv_4", deck=deck, work=tmp_path, cells=cells)


# ngspice spans

def test_ngspice_output_reads(cells):
    spans = chain.read_spans(RUN_LOG, chain.CHAINS)
    assert len(spans) == 6 * 4 + 2 * 2 + 2 + 4
    delays = chain.stage_delays({key: value for key, value in spans.items() if key[0] in PADL}, session(cells).windows)
    assert all(50e-12 < value < 100e-12 for value in delays.values())
    select = chain.stage_delays({key: value for key, value in spans.items() if key[0] in SELECT}, select_session(cells).windows)
    assert set(select) == {(one, None, edge) for one in SELECT for edge in chain.EDGES}
    assert all(50e-12 < select[CCS_SELECT, None, edge] < 100e-12 < select[CCS_FANOUT, None, edge] < 200e-12 for edge in chain.EDGES)
    assert spans[CCS_FANOUT, None, "fall"][0] / select[CCS_FANOUT, None, "fall"] == pytest.approx(4)
    ripple = chain.stage_delays({key: value for key, value in spans.items() if key[0] == RIPPLE}, ripple_session(cells).windows)
    assert all(60e-12 < value < 100e-12 for value in ripple.values())
    assert spans[RIPPLE, 1, "fall"][0] / ripple[RIPPLE, 1, "fall"] == pytest.approx(8)
    assert spans[CARRY, 0, "rise"][0] / delays[CARRY, 0, "rise"] == pytest.approx(6)


@pytest.mark.parametrize("one, side, edge, stage", [(PADL[0], 0, "rise", 500.0), (CARRY, 0, "fall", 300.0), (CARRY, 1, "rise", 270.0)])
def test_span_outside_its_window_fails(tmp_path, one, side, edge, stage, cells):
    log = spans_log(tmp_path / "run.log", {(one, side, edge): stage})
    spans = chain.read_spans(log, PADL)
    with pytest.raises(chain.BenchError, match=f"{one.measure(side, edge)} runs .* outside the window"):
        chain.stage_delays(spans, session(cells).windows)


@pytest.mark.parametrize("one, edge, stage", [(CCS_SELECT, "rise", 1150.0), (CCS_FANOUT, "rise", 1200.0)])
def test_select_span_outside_its_window_fails(tmp_path, one, edge, stage, cells):
    # The window of a rising select edge ends at the falling edge, 4.8 ns, and the span starts at 0.4 ns.
    log = spans_log(tmp_path / "run.log", {(one, None, edge): stage})
    with pytest.raises(chain.BenchError, match=f"{one.measure(None, edge)} runs .* outside the window"):
        chain.stage_delays(chain.read_spans(log, SELECT), select_session(cells).windows)
    log = spans_log(tmp_path / "run.log", {(one, None, edge): 1050.0})
    assert chain.stage_delays(chain.read_spans(log, SELECT), select_session(cells).windows)[one, None, edge] == pytest.approx(1050e-12)


def test_ripple_span_outside_its_window_fails(tmp_path, cells):
    log = spans_log(tmp_path / "run.log", {(RIPPLE, 1, "rise"): 250.0})
    with pytest.raises(chain.BenchError, match="kr_s1_rise runs .* outside the window"):
        chain.stage_delays(chain.read_spans(log, [RIPPLE]), ripple_session(cells).windows)


@pytest.mark.parametrize("name, value, says", [("su_s0_fall", "0", "not a delay"), ("su_s0_fall", "-1e-10", "not a delay"),
                                               ("su_s0_fall", "nan", "not a delay"), ("kt_rise", "x", "cannot read"),
                                               ("fc_s1_rise", "0", "not a delay"), ("kr_s0_fall", "x", "cannot read"),
                                               ("cd_s1_fall", "-6e-11", "not a delay"), ("cs_fall", "0", "not a delay"),
                                               ("cf_rise", "x", "cannot read")])
def test_span_that_is_no_delay_fails(tmp_path, capsys, name, value, says, cells):
    log = spans_log(tmp_path / "run.log", {})
    lines = [line if not line.startswith(name) else f"{name} = {value} targ= 1e-9 trig= 2e-10"
             for line in log.read_text().splitlines()]
    log.write_text("\n".join(lines) + "\n")
    assert_fails(capsys, says, run_log=log, cells=cells)


def test_missing_run_log_fails(tmp_path, capsys, cells):
    assert_fails(capsys, "is missing", run_log=tmp_path / "run.log", cells=cells)


def test_garbled_run_log_fails(capsys, cells):
    assert_fails(capsys, "da_s1_rise", run_log=CASES / "garbled_output.txt", cells=cells)


@pytest.mark.parametrize("name", ["pa_s1_fall", "fc_s0_rise", "kr_s1_fall", "cd_s0_fall", "cs_rise", "cf_fall"])
def test_missing_span_fails(tmp_path, capsys, name, cells):
    log = spans_log(tmp_path / "run.log", {})
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith(name)))
    assert_fails(capsys, f"no value printed for {name}", run_log=log, cells=cells)


def test_select_span_at_a_side_level_is_not_read(tmp_path, capsys, cells):
    # A chain without a side level reads cs_rise only; the same value printed as at side level 0 does not stand in for it.
    log = spans_log(tmp_path / "run.log", {})
    log.write_text(log.read_text().replace("cs_rise ", "cs_s0_rise ", 1))
    assert_fails(capsys, "no value printed for cs_rise", run_log=log, cells=cells)


def test_span_printed_twice_fails(tmp_path, capsys, cells):
    log = spans_log(tmp_path / "run.log", {})
    log.write_text(log.read_text() + "kt_fall = 2e-10 targ= 2.4e-09 trig= 2.2e-09\n")
    assert_fails(capsys, "twice", run_log=log, cells=cells)


# OpenSTA

def test_sta_output_reads():
    paths = chain.read_paths(STA_OUTPUT.read_text())
    assert set(paths) == {one.measure(side, edge) for one in PADL for side in (0, 1) for edge in chain.EDGES}
    point = paths["su_s0_rise"]["xsu4/X_N"]
    assert point.edge == "rise" and point.cap > 0 and point.slew > 0 and point.delay > 0
    assert list(paths["da_s1_fall"])[:3] == ["chain_in", "xda0/A", "xda0/X_N"]
    assert list(paths["fc_s0_fall"])[-3:] == ["xfc10/CI", "xfc10/CO_N", "fc10n"]
    assert list(paths["fc_s0_rise"])[2:4] == ["xfc0/X_N", "xfc1/CI_N"]
    assert list(paths["cd_s1_rise"])[2:6] == ["xcd0/X_N", "xcd1/A1_N", "xcd1/X", "xcd2/A1"]
    ripple = chain.read_paths(RIPPLE_STA_OUTPUT.read_text())
    assert set(ripple) == {RIPPLE.measure(side, edge) for side in (0, 1) for edge in chain.EDGES}
    assert list(ripple["kr_s1_fall"])[-3:] == ["xkr_g096/A", "xkr_g096/Y", "kr_s7"]
    select = chain.read_paths(SELECT_STA_OUTPUT.read_text())
    assert set(select) == {one.measure(None, edge) for one in SELECT for edge in chain.EDGES}
    assert list(select["cs_rise"])[:5] == ["select_in", "xcs0/A", "xcs0/X_N", "xcs1/S_N", "xcs1/X"]
    assert not any(re.match(r"xc[sf]\d+l", pin) for path in select.values() for pin in path)


@pytest.mark.parametrize("old, new, says", [("Path Type: max", "Warning: unknown cell", "cannot read OpenSTA's line"),
                                            ("0.0", "O.0", "cannot read OpenSTA's line"),
                                            ("chain case da_s0_fall", "chain case su_s0_rise", "twice")])
def test_garbled_sta_output_fails(old, new, says):
    with pytest.raises(chain.BenchError, match=says):
        chain.read_paths(STA_OUTPUT.read_text().replace(old, new, 1))


def test_sta_without_a_path_fails():
    text = STA_OUTPUT.read_text()
    cut = text.index("chain case su_s1_fall")
    with pytest.raises(chain.BenchError, match="no path"):
        chain.read_paths(text[:cut] + "chain case su_s1_fall\nNo paths found.\n")


def test_sta_path_off_the_chain_fails(cells):
    one = session(cells)
    one.paths = chain.read_paths(STA_OUTPUT.read_text())
    for pin in ("xda6/X", "xda6/X_N"):
        one.paths["da_s1_rise"].pop(pin, None)
    with pytest.raises(chain.BenchError, match="passes 0 outputs of xda6"):
        one.delays()
    one.paths = chain.read_paths(STA_OUTPUT.read_text())
    one.paths["pa_s0_fall"]["xpa2/X"] = one.paths["pa_s0_fall"]["xpa2/X_N"] = chain.Point("rise", 0.004, 0.03, 0.07, 0.5)
    with pytest.raises(chain.BenchError, match="passes 2 outputs of xpa2"):
        one.delays()
    one.paths = chain.read_paths(STA_OUTPUT.read_text())
    for pin in ("xfc7/CO", "xfc7/CO_N"):
        one.paths["fc_s1_fall"].pop(pin, None)
    with pytest.raises(chain.BenchError, match="passes 0 outputs of xfc7"):
        one.delays()


@pytest.mark.parametrize("name, instance, pins, says", [
    ("cs_rise", "xcs4", ("xcs4/X", "xcs4/X_N"), "passes 0 outputs of xcs4"),
    ("cf_fall", "xcf2", ("xcf2/X", "xcf2/X_N"), "passes 0 outputs of xcf2"),
])
def test_select_path_off_the_chain_fails(name, instance, pins, says, cells):
    one = select_session(cells)
    one.paths = chain.read_paths(SELECT_STA_OUTPUT.read_text())
    assert len(one.delays()) == 4
    for pin in pins:
        one.paths[name].pop(pin, None)
    with pytest.raises(chain.BenchError, match=says):
        one.delays()
    one.paths = chain.read_paths(SELECT_STA_OUTPUT.read_text())
    one.paths[name][f"{instance}/X"] = one.paths[name][f"{instance}/X_N"] = chain.Point("rise", 0.01, 0.03, 0.06, 0.3)
    with pytest.raises(chain.BenchError, match=f"passes 2 outputs of {instance}"):
        one.delays()


def test_select_sta_without_a_case_fails(cells):
    one = select_session(cells)
    text = SELECT_STA_OUTPUT.read_text()
    one.paths = chain.read_paths(text[:text.index("chain case cf_fall")])
    with pytest.raises(chain.BenchError, match="OpenSTA reported no path for cf_fall"):
        one.delays()


def test_sta_of_the_ripple(cells):
    one = ripple_session(cells)
    one.paths = chain.read_paths(RIPPLE_STA_OUTPUT.read_text())
    delays = one.delays()
    path = one.paths["kr_s1_fall"]
    assert delays[RIPPLE, 1, "fall"] == pytest.approx((path["kr_s7"].time - path["xkr_c0/X"].time) * 1e-9 / 8)
    assert 70e-12 < delays[RIPPLE, 1, "fall"] < 110e-12


@pytest.mark.parametrize("pin", ["xkr_c0/X", "kr_s7"])
def test_ripple_path_off_its_span_fails(pin, cells):
    one = ripple_session(cells)
    one.paths = chain.read_paths(RIPPLE_STA_OUTPUT.read_text())
    one.paths["kr_s0_rise"].pop(pin)
    with pytest.raises(chain.BenchError, match="does not run from kr_c0 to kr_s7"):
        one.delays()


def test_sta_script_matches_the_deck(cells):
    lines = session(cells).text.splitlines()
    assert "set_input_transition 0.0966 [get_ports chain_in]" in lines
    assert "set_load 0.01 [get_ports su8n]" in lines
    assert lines.count("set_case_analysis 0 [get_ports side]") == 2
    assert lines.count("set_case_analysis 1 [get_ports side]") == 2
    report = lines[lines.index('puts "chain case da_s1_rise"') + 1]
    assert report.startswith("report_checks -unconstrained -rise_from [get_ports chain_in] -to [get_ports {da8 da8n}]")
    report = lines[lines.index('puts "chain case fc_s0_fall"') + 1]
    assert report.startswith("report_checks -unconstrained -fall_from [get_ports chain_in] -to [get_ports {fc10 fc10n}]")
    ripple = ripple_session(cells).text.splitlines()
    assert "set_load 0.01 [get_ports kr_c8]" in ripple
    assert ripple.count("set_case_analysis 1 [get_ports side]") == 2
    report = ripple[ripple.index('puts "chain case kr_s1_rise"') + 1]
    assert report.startswith("report_checks -unconstrained -rise_from [get_ports chain_in] -to [get_ports {kr_s7}]")
    kit = kit_session(cells).text.splitlines()
    assert "set_case_analysis 1 [get_ports high]" in kit
    assert "report_checks -unconstrained -fall_from [get_ports kit_in] -to [get_ports {kt8}] " \
        "-format full -fields {slew cap input_pins} -digits 6" in kit


def test_missing_sta_fails(tmp_path, capsys, cells):
    status, figures, errors = run(capsys, "--sta", "no_such_sta", work=tmp_path, cells=cells)
    assert status != 0 and figures == {}
    assert errors.strip().splitlines()[-1] == "chain: OpenSTA (no_such_sta) is not on the PATH"


def fake_sta(folder, body):
    program = folder / "fake_sta"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    return str(program)


def test_sta_that_stops_fails(tmp_path, capsys, cells):
    program = fake_sta(tmp_path, "echo 'Error: link failed' >&2; exit 3")
    status, figures, errors = run(capsys, "--sta", program, work=tmp_path, cells=cells)
    assert status != 0 and figures == {}
    assert "OpenSTA ended with status 3" in errors and "link failed" in errors


def test_sta_that_warns_fails(tmp_path, capsys, cells):
    program = fake_sta(tmp_path, "echo 'Warning: padl_xor2_1 not found' >&2")
    status, figures, errors = run(capsys, "--sta", program, work=tmp_path, cells=cells)
    assert status != 0 and figures == {}
    assert "OpenSTA printed on stderr" in errors


def without_cell(text, cell, follower):
    """Liberty text with one cell group cut out, up to the cell that follows it."""
    start, end = text.index(f"  cell ({cell}) {{"), text.index(f"  cell ({follower}) {{")
    return text[:start] + text[end:]


@pytest.mark.parametrize("cell, follower, instance", [("padl_bufinv_4", "padl_ccs_1", "xsb1b"), ("padl_bufinv_1", "padl_bufinv_4", "xsu0"),
                                                      ("padl_fa_1", "padl_xor2_1", "xfc1"), ("padl_ccs_1", "padl_fa_1", "xcd1")])
def test_liberty_without_a_cell_fails(tmp_path, capsys, cell, follower, instance, cells):
    liberty = tmp_path / "padl_typ_1p20V_25C.lib"
    liberty.write_text(without_cell(LIBERTY.read_text(), cell, follower))
    assert_fails(capsys, f"has no cell {cell}, which {instance} is an instance of", liberty=liberty, work=tmp_path, cells=cells)


def test_missing_liberty_fails(tmp_path, capsys, cells):
    assert_fails(capsys, "is missing", liberty=tmp_path / "padl_typ_1p20V_25C.lib", work=tmp_path, cells=cells)


def test_garbled_liberty_fails(tmp_path, capsys, cells):
    liberty = tmp_path / "padl_typ_1p20V_25C.lib"
    liberty.write_text(LIBERTY.read_text().replace('time_unit : "1ns";', 'time_unit : "1 furlong";'))
    assert_fails(capsys, "time_unit", liberty=liberty, work=tmp_path, cells=cells)


def test_missing_cell_netlist_fails(tmp_path, capsys):
    assert_fails(capsys, "is missing", cells=tmp_path / "cells.spice", work=tmp_path)


def test_cell_netlist_without_bufinv4_fails(tmp_path, capsys, cells):
    text = cells.read_text()
    start, end = text.index(".subckt padl_bufinv_4 "), text.index(".ends padl_bufinv_4")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text[:start] + text[end + len(".ends padl_bufinv_4"):])
    assert_fails(capsys, "xsb1b is an instance of padl_bufinv_4, which the cell netlist does not define", cells=netlist, work=tmp_path)


@pytest.mark.parametrize("cell, instance", [("padl_fa_1", "xfc1"), ("padl_ccs_1", "xcd1")])
def test_cell_netlist_without_a_chain_cell_fails(tmp_path, capsys, cells, cell, instance):
    text = cells.read_text()
    start, end = text.index(f".subckt {cell} "), text.index(f".ends {cell}")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text[:start] + text[end + len(f".ends {cell}"):])
    assert_fails(capsys, f"{instance} is an instance of {cell}, which the cell netlist does not define", cells=netlist, work=tmp_path)


def test_select_session_without_the_ccs_cell_fails(tmp_path, cells):
    # The select chains have their own session, which must fail alike on a Liberty without padl_ccs_1.
    liberty = tmp_path / "padl_typ_1p20V_25C.lib"
    liberty.write_text(without_cell(LIBERTY.read_text(), "padl_ccs_1", "padl_fa_1"))
    with pytest.raises(chain.BenchError, match="has no cell padl_ccs_1, which xcs1 is an instance of"):
        select_session(cells, liberty)


def test_cell_netlist_with_other_ports_fails(tmp_path, capsys, cells):
    netlist = tmp_path / "cells.spice"
    text = cells.read_text()
    netlist.write_text(text.replace(".subckt padl_bufinv_4 A X X_N VDD VSS", ".subckt padl_bufinv_4 A X VDD VSS"))
    assert netlist.read_text() != text
    assert_fails(capsys, "xsb1b has 5 nodes, but padl_bufinv_4 has the ports A X VDD VSS", cells=netlist, work=tmp_path)


# Liberty tables, checked by hand at one stage and one bit

def test_hand_check_of_one_stage():
    # Stage 4 of chain 1, side level 0, rising input: OpenSTA's worst path runs through xsu4 from A_N to
    # X_N rising, at the slew at xsu4/A_N and the load at xsu4/X_N that the path reports.
    path = chain.read_paths(STA_OUTPUT.read_text())["su_s0_rise"]
    slew, load, delay = path["xsu4/A_N"].slew, path["xsu4/X_N"].cap, path["xsu4/X_N"].delay
    assert (slew, load, delay) == (0.029640, 0.003779, 0.055851)

    # Bilinear between the slews 0.0186 and 0.0966 ns and the loads 0.001 and 0.0232502 pF of cell_rise,
    # whose corners are 0.042967 0.107131 / 0.0773645 0.141646: tx = 0.01104 / 0.078 = 0.14154 and
    # ty = 0.002779 / 0.0222502 = 0.12490, so the weights 0.75124, 0.10722, 0.12386 and 0.01768 give
    # 0.032279 + 0.011487 + 0.009582 + 0.002504 = 0.055852 ns.
    tx = (0.029640 - 0.0186) / (0.0966 - 0.0186)
    ty = (0.003779 - 0.001) / (0.0232502 - 0.001)
    by_hand = (1 - tx) * (1 - ty) * 0.042967 + (1 - tx) * ty * 0.107131 + tx * (1 - ty) * 0.0773645 + tx * ty * 0.141646
    assert by_hand == pytest.approx(delay, abs=1e-6)

    looked_up = chain.table_delay(CASE_LIBERTY, "padl_xor2_1", "X_N", "A_N", "rise", slew * 1e-9, load * 1e-12)
    assert looked_up * 1e9 == pytest.approx(by_hand, rel=1e-9)


def test_hand_check_of_one_carry_bit():
    # Bit 4 of the carry ripple, side level 0, rising input: OpenSTA's worst path runs through xfc4 from CI
    # to CO rising, at the slew at xfc4/CI and the load at xfc4/CO that the path reports.
    path = chain.read_paths(STA_OUTPUT.read_text())["fc_s0_rise"]
    slew, load, delay = path["xfc4/CI"].slew, path["xfc4/CO"].cap, path["xfc4/CO"].delay
    assert (slew, load, delay) == (0.056178, 0.019650, 0.079534)

    # Bilinear between the slews 0.0186 and 0.0966 ns and the loads 0.001 and 0.0463244 pF of cell_rise,
    # whose corners are 0.0365541 0.102979 / 0.0680783 0.136827: tx = 0.037578 / 0.078 = 0.48177 and
    # ty = 0.01865 / 0.0453244 = 0.41148, so the weights 0.30499, 0.21324, 0.28353 and 0.19824 give
    # 0.011149 + 0.021959 + 0.019302 + 0.027124 = 0.079534 ns.
    tx = (0.056178 - 0.0186) / (0.0966 - 0.0186)
    ty = (0.019650 - 0.001) / (0.0463244 - 0.001)
    by_hand = (1 - tx) * (1 - ty) * 0.0365541 + (1 - tx) * ty * 0.102979 + tx * (1 - ty) * 0.0680783 + tx * ty * 0.136827
    assert by_hand == pytest.approx(delay, abs=1e-6)

    looked_up = chain.table_delay(CARRY_LIBERTY, "padl_fa_1", "CO", "CI", "rise", slew * 1e-9, load * 1e-12)
    assert looked_up * 1e9 == pytest.approx(by_hand, rel=1e-9)


def test_hand_check_of_one_select_stage():
    # Stage 4 of the chain through the S pairs, rising input: OpenSTA's worst path runs through xcs4 from S to
    # X rising, at the slew at xcs4/S and the load at xcs4/X that the path reports.
    path = chain.read_paths(SELECT_STA_OUTPUT.read_text())["cs_rise"]
    slew, load, delay = path["xcs4/S"].slew, path["xcs4/X"].cap, path["xcs4/X"].delay
    assert (slew, load, delay) == (0.030470, 0.009955, 0.055663)

    # Bilinear between the slews 0.0186 and 0.0966 ns and the loads 0.001 and 0.0455753 pF of cell_rise,
    # whose corners are 0.0375231 0.102535 / 0.0708145 0.136265: tx = 0.01187 / 0.078 = 0.15218 and
    # ty = 0.008955 / 0.0445753 = 0.20090, so the weights 0.67750, 0.17032, 0.12161 and 0.03057 give
    # 0.025422 + 0.017464 + 0.008612 + 0.004166 = 0.055663 ns.
    tx = (0.030470 - 0.0186) / (0.0966 - 0.0186)
    ty = (0.009955 - 0.001) / (0.0455753 - 0.001)
    by_hand = (1 - tx) * (1 - ty) * 0.0375231 + (1 - tx) * ty * 0.102535 + tx * (1 - ty) * 0.0708145 + tx * ty * 0.136265
    assert by_hand == pytest.approx(delay, abs=1e-6)

    looked_up = chain.table_delay(CCS_LIBERTY, "padl_ccs_1", "X", "S", "rise", slew * 1e-9, load * 1e-12)
    assert looked_up * 1e9 == pytest.approx(by_hand, rel=1e-9)


def test_ccs_arcs_have_no_side_states():
    # The table checks read the arc without a when condition, which is the one OpenSTA takes while the
    # Liberty gives padl_ccs_1 no when arcs.
    cell = libread.read(LIBERTY).one("cell", "padl_ccs_1")
    for output in ("X", "X_N"):
        arcs = cell.one("pin", output).all("timing")
        assert len(arcs) == 6 and not any("when" in arc.attributes for arc in arcs), output


def test_carry_arcs_have_no_side_states():
    # The table checks read the arc without a when condition, which is the one OpenSTA takes from CI only
    # while the committed Liberty gives the carry outputs no side-state arcs of the carry input.
    cell = libread.read(LIBERTY).one("cell", "padl_fa_1")
    for output in ("CO", "CO_N"):
        arcs = [arc for arc in cell.one("pin", output).all("timing") if arc.attributes.get("related_pin") in ("CI", "CI_N")]
        assert len(arcs) == 2 and not any("when" in arc.attributes for arc in arcs), output


@pytest.mark.parametrize("select", [False, True])
def test_hand_check_live(tmp_path, cells, select):
    # The same comparison at every middle stage and bit of a fresh OpenSTA run of the deck with the built Liberty.
    timing = select_session(cells) if select else session(cells)
    chains = SELECT if select else PADL
    timing.run("sta", tmp_path)
    print(f"chain tests: hand check of {len(timing.paths)} paths of {timing.design.top}")
    kinds = {name: cell for name, cell, _ in timing.design.instances}
    for name, path in timing.paths.items():
        one = next(one for one in chains if name.startswith(f"{one.prefix}_"))
        for stage in range(one.first, one.last + 1):
            pins = [pin for pin in path if pin.startswith(f"x{one.prefix}{stage}/")]
            assert len(pins) == 2, (name, pins)
            related, output = (pin.split("/")[1] for pin in pins)
            point = path[pins[1]]
            table = chain.table_delay(LIBERTY, kinds[f"x{one.prefix}{stage}"], output, related, point.edge,
                                      path[pins[0]].slew * 1e-9, point.cap * 1e-12)
            assert table * 1e9 == pytest.approx(point.delay, abs=2e-6), (name, stage)


def test_table_without_the_arc_fails():
    with pytest.raises(chain.BenchError, match="0 timing arcs from A "):
        chain.table_delay(CASE_LIBERTY, "padl_xor2_1", "X_N", "A", "rise", 30e-12, 4e-15)
    with pytest.raises(chain.BenchError, match="groups pin X"):
        chain.table_delay(CASE_LIBERTY, "padl_xor2_1", "X", "A_N", "rise", 30e-12, 4e-15)
    with pytest.raises(chain.BenchError, match="0 timing arcs from CI_N "):
        chain.table_delay(CARRY_LIBERTY, "padl_fa_1", "CO", "CI_N", "rise", 56e-12, 20e-15)
    with pytest.raises(chain.BenchError, match="0 timing arcs from S_N "):
        chain.table_delay(CCS_LIBERTY, "padl_ccs_1", "X", "S_N", "rise", 30e-12, 10e-15)


def test_table_with_two_default_arcs_fails(tmp_path):
    text = CARRY_LIBERTY.read_text()
    start = text.index("      timing () {")
    end = text.index("\n    }\n  }\n}")
    liberty = tmp_path / "fa_typ.lib"
    liberty.write_text(text[:end] + "\n" + text[start:end] + text[end:])
    with pytest.raises(chain.BenchError, match="has 2 timing arcs from CI without a when condition"):
        chain.table_delay(liberty, "padl_fa_1", "CO", "CI", "rise", 56e-12, 20e-15)


# figures

def spec_rows():
    return {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "padl.toml").read_text())["spec"]}


def test_limits_are_the_spec_rows():
    low, high = chain.ratio_limits(LIMITS)
    assert (low, high) == (0.90, 1.10)
    rows = spec_rows()
    for one in PADL + SELECT:
        ratio = rows[f"chain_{one.name}_ratio"]
        assert ratio["figure"] == f"chain.{one.name}_ratio"
        assert (ratio["min"], ratio["max"]) == (low, high)
        assert "corners" not in ratio
        if one.against == "kit":
            assert rows[f"chain_{one.name}_over_kit"]["figure"] == f"chain.{one.name}_over_kit"
    assert not any(row["figure"].startswith("chain.ccs_") and not row["figure"].endswith("_ratio") for row in rows.values())
    assert rows["chain_carry_bit"]["figure"] == f"chain.{CARRY.figure('ngspice')}"
    assert rows["chain_carry_bit"]["corners"] == ["typ_1p20V_25C"]
    assert not any(row["figure"].startswith("chain.kit_") for row in rows.values())


def test_missing_limit_fails(tmp_path, capsys, cells):
    limits = tmp_path / "limits.sp"
    limits.write_text(".param data_ratio_max=1.10\n.param sta_ratio_max=1.10\n")
    assert_fails(capsys, "sta_ratio_min", limits=limits, cells=cells)


def delays(values, one=PADL[0], ripple=None):
    """Delays in seconds for one PADL chain and the kit chain and ripple, from ps values in the order s0 rise,
    s0 fall, s1 rise, s1 fall."""
    keys = [(one, side, edge) for side in (0, 1) for edge in chain.EDGES]
    found = {key: value * 1e-12 for key, value in zip(keys, values)}
    found[KIT, None, "rise"] = 100e-12
    found[KIT, None, "fall"] = 100e-12
    for side in (0, 1):
        for edge, value in zip(chain.EDGES, ripple or (100.0, 100.0)):
            found[RIPPLE, side, edge] = value * 1e-12
    return found


@pytest.mark.parametrize("ratio", [1.101, 0.899])
def test_just_past_a_limit(ratio):
    simulated = delays([70.0 * ratio, 60.0, 60.0, 60.0])
    timed = delays([70.0, 65.0, 65.0, 65.0])
    printed = chain.figures(simulated, timed, [PADL[0], KIT])
    assert printed["select_bufinv1_ratio"] == pytest.approx(ratio)
    assert not 0.90 <= printed["select_bufinv1_ratio"] <= 1.10


@pytest.mark.parametrize("ratio, passes", [(1.101, False), (1.099, True), (0.899, False), (0.901, True)])
def test_carry_ratio_either_side_of_a_limit(ratio, passes):
    row = spec_rows()["chain_carry_ratio"]
    simulated = delays([60.0, 80.0 * ratio, 61.0, 62.0], CARRY)
    timed = delays([70.0, 80.0, 79.0, 78.0], CARRY)
    printed = chain.figures(simulated, timed, [CARRY, KIT, RIPPLE])
    assert printed["carry_ratio"] == pytest.approx(ratio)
    assert (row["min"] <= printed["carry_ratio"] <= row["max"]) == passes


def select_delays(select, fanout, data=(60.0, 60.0, 60.0, 60.0)):
    """Delays in seconds of the three carry-select chains, from ps values: the select chains rise and fall,
    the data chain in the order s0 rise, s0 fall, s1 rise, s1 fall."""
    found = {(CCS_DATA, side, edge): value * 1e-12 for (side, edge), value in
             zip([(side, edge) for side in (0, 1) for edge in chain.EDGES], data)}
    for one, values in ((CCS_SELECT, select), (CCS_FANOUT, fanout)):
        found |= {(one, None, edge): value * 1e-12 for edge, value in zip(chain.EDGES, values)}
    return found


CCS = [CCS_DATA, CCS_SELECT, CCS_FANOUT]


@pytest.mark.parametrize("name", ["ccs_data", "ccs_select", "ccs_select_fanout5"])
@pytest.mark.parametrize("ratio, passes", [(1.101, False), (1.099, True), (0.899, False), (0.901, True)])
def test_ccs_ratio_either_side_of_a_limit(name, ratio, passes):
    row = spec_rows()[f"chain_{name}_ratio"]
    timed = select_delays((70.0, 69.0), (120.0, 119.0), (65.0, 64.0, 64.5, 63.0))
    simulated = {key: value * (ratio if key[0].name == name else 1.0) for key, value in timed.items()}
    printed = chain.figures(simulated, timed, CCS)
    assert printed[f"{name}_ratio"] == pytest.approx(ratio)
    assert (row["min"] <= printed[f"{name}_ratio"] <= row["max"]) == passes


@pytest.mark.parametrize("data, select, over", [((64.0, 65.0, 64.5, 63.0), (68.0, 67.0), 65.0 / 68.0),
                                                ((65.0, 64.0, 63.0, 64.5), (67.0, 68.0), 65.0 / 68.0),
                                                ((70.0, 71.0, 72.0, 69.0), (66.0, 65.0), 72.0 / 66.0),
                                                ((69.0, 72.0, 71.0, 70.0), (65.0, 66.0), 72.0 / 66.0)])
def test_data_form_over_select_form(data, select, over):
    # The slowest data stage over the slowest select stage, whichever edge and side level is slowest and whichever form wins.
    printed = chain.figures(select_delays(select, (120.0, 121.0), data), select_delays((60.0, 60.0), (60.0, 60.0)), CCS)
    assert printed["ccs_data_over_ccs_select"] == pytest.approx(over)
    assert printed["ccs_data_ngspice_ps"] == pytest.approx(max(data))
    assert printed["ccs_select_ngspice_ps"] == pytest.approx(max(select))
    assert printed["ccs_select_fanout5_ngspice_ps"] == pytest.approx(121.0)
    assert not any(name.startswith(("ccs_select_over", "ccs_select_fanout5_over")) for name in printed)


@pytest.mark.parametrize("first, second", [(120.0, 125.0), (125.0, 120.0)])
def test_slower_select_edge_is_picked(first, second):
    printed = chain.figures(select_delays((60.0, 60.0), (first, second)), select_delays((60.0, 60.0), (second, first)), CCS)
    assert printed["ccs_select_fanout5_ngspice_ps"] == pytest.approx(125.0)
    assert printed["ccs_select_fanout5_sta_ps"] == pytest.approx(125.0)
    assert printed["ccs_select_fanout5_ratio"] == pytest.approx(1.0)


def test_data_form_without_the_select_form_fails():
    found = select_delays((60.0, 60.0), (60.0, 60.0))
    found = {key: value for key, value in found.items() if key[0] != CCS_SELECT}
    with pytest.raises(chain.BenchError, match="compared with ccs_select, which was not measured"):
        chain.figures(found, found, [CCS_DATA, CCS_FANOUT])


@pytest.mark.parametrize("bit, passes", [(53.1, False), (52.9, True)])
def test_carry_bit_either_side_of_the_limit(bit, passes):
    limit = spec_rows()["chain_carry_bit"]["max"]
    assert limit == 53
    simulated = delays([50.0, 51.0, bit, 50.5], CARRY)
    printed = chain.figures(simulated, simulated, [CARRY, KIT, RIPPLE])
    assert printed["carry_bit"] == pytest.approx(bit)
    assert (printed["carry_bit"] <= limit) == passes


@pytest.mark.parametrize("first, second", [(0, 3), (3, 0), (1, 2), (2, 1)])
def test_slowest_carry_bit_is_picked_either_way(first, second):
    values = [70.0] * 4
    values[first], values[second] = 75.0, 78.0
    printed = chain.figures(delays(values, CARRY), delays([80.0] * 4, CARRY), [CARRY, KIT, RIPPLE])
    assert printed["carry_bit"] == pytest.approx(78.0)
    assert printed["carry_sta_bit"] == pytest.approx(80.0)
    assert printed["carry_ratio"] == pytest.approx(78.0 / 80.0)
    assert printed["carry_over_kit_ripple"] == pytest.approx(0.78)
    printed = chain.figures(delays([80.0] * 4, CARRY), delays(values, CARRY), [CARRY, KIT, RIPPLE])
    assert printed["carry_sta_bit"] == pytest.approx(78.0)


@pytest.mark.parametrize("ripple, slowest", [((90.0, 95.0), 95.0), ((95.0, 90.0), 95.0)])
def test_slower_ripple_edge_is_picked(ripple, slowest):
    simulated = delays([70.0] * 4, CARRY, ripple)
    timed = delays([70.0] * 4, CARRY, (ripple[1] * 1.2, ripple[0] * 1.2))
    printed = chain.figures(simulated, timed, [CARRY, KIT, RIPPLE])
    assert printed["kit_ripple_bit"] == pytest.approx(slowest)
    assert printed["kit_ripple_sta_bit"] == pytest.approx(slowest * 1.2)
    assert printed["carry_over_kit_ripple"] == pytest.approx(70.0 / slowest)


def test_carry_without_the_kit_ripple_fails():
    simulated = delays([70.0] * 4, CARRY)
    with pytest.raises(chain.BenchError, match="compared with kit_ripple, which was not measured"):
        chain.figures(simulated, simulated, [CARRY, KIT])


@pytest.mark.parametrize("stage, passes", [(70.1, False), (69.9, True)])
def test_over_kit_either_side_of_the_limit(stage, passes):
    limit = spec_rows()["chain_select_bufinv1_over_kit"]["max"]
    assert limit == 0.70
    simulated = delays([stage, 65.0, 66.0, 67.0])
    printed = chain.figures(simulated, simulated, [PADL[0], KIT])
    assert printed["select_bufinv1_over_kit"] == pytest.approx(stage / 100)
    assert (printed["select_bufinv1_over_kit"] <= limit) == passes
    assert printed["select_bufinv1_ratio"] == pytest.approx(1.0)


@pytest.mark.parametrize("first, second", [(0, 3), (3, 0), (1, 2), (2, 1), (0, 1), (1, 0)])
def test_worst_case_is_picked_either_way(first, second):
    values = [70.0] * 4
    values[first], values[second] = 75.0, 80.0
    simulated, timed = delays(values), delays([60.0] * 4)
    printed = chain.figures(simulated, timed, [PADL[0], KIT])
    assert printed["select_bufinv1_ngspice_ps"] == pytest.approx(80.0)
    assert printed["select_bufinv1_ratio"] == pytest.approx(80.0 / 60.0)
    assert printed["select_bufinv1_over_kit"] == pytest.approx(0.80)

    # the same in OpenSTA
    printed = chain.figures(delays([60.0] * 4), simulated, [PADL[0], KIT])
    assert printed["select_bufinv1_sta_ps"] == pytest.approx(80.0)
    assert printed["select_bufinv1_ratio"] == pytest.approx(60.0 / 80.0)


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_slower_kit_edge_is_picked(slower):
    simulated = delays([60.0] * 4)
    simulated[KIT, None, slower] = 120e-12
    timed = delays([60.0] * 4)
    timed[KIT, None, slower] = 150e-12
    printed = chain.figures(simulated, timed, [PADL[0], KIT])
    assert printed["select_bufinv1_over_kit"] == pytest.approx(0.5)
    assert printed["kit_ngspice_ps"] == pytest.approx(120.0)
    assert printed["kit_ratio"] == pytest.approx(0.8)


# as signoff runs it

def test_case_run(tmp_path, capsys, cells):
    status, figures, errors = run(capsys, work=tmp_path, cells=cells)
    assert status == 0, errors
    assert "timed select_bufinv1, select_bufinv4, data, parity, carry, ccs_data" in errors and "timed kit_ripple" in errors
    assert "timed ccs_select, ccs_select_fanout5" in errors
    names = {f"{one.name}_{figure}" for one in PADL if one.against == "kit" for figure in ("ngspice_ps", "sta_ps", "ratio", "over_kit")}
    names |= {"carry_bit", "carry_sta_bit", "carry_ratio", "carry_over_kit_ripple", "ccs_data_over_ccs_select"}
    names |= {f"{one.name}_{figure}" for one in CCS for figure in ("ngspice_ps", "sta_ps", "ratio")}
    assert set(figures) == names | {"kit_ngspice_ps", "kit_sta_ps", "kit_ratio", "kit_ripple_bit", "kit_ripple_sta_bit", "kit_ripple_ratio"}
    assert all(math.isfinite(value) and value > 0 for value in figures.values())
    assert (tmp_path / "chain_padl.v").is_file() and (tmp_path / "chain_kit.log").is_file()
    assert (tmp_path / "chain_ripple.log").is_file() and (tmp_path / "chain_select.log").is_file()
    assert 60 < figures["carry_bit"] < 100 and 60 < figures["kit_ripple_bit"] < 100
    assert 60 < figures["ccs_data_ngspice_ps"] < figures["ccs_select_ngspice_ps"] < 100 < figures["ccs_select_fanout5_ngspice_ps"] < 200


def test_signoff_environment(tmp_path, cells):
    shutil.copy(RUN_LOG, tmp_path / "run.log")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="typ_1p20V_25C", SIGNOFF_NETLIST=str(cells))
    script = ROOT / "benches" / "chain.py"
    done = subprocess.run([sys.executable, str(script), "--liberty", str(LIBERTY)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert any(line.startswith("select_bufinv1_ratio = ") for line in done.stdout.splitlines())
    assert (tmp_path / "chain_padl.tcl").is_file()
    (tmp_path / "run.log").unlink()
    done = subprocess.run([sys.executable, str(script), "--liberty", str(LIBERTY)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""


# kit ripple

def kit_cells():
    return ripple.kit_cells(kit_liberty_path())


def test_deck_holds_the_kit_ripple(tmp_path, capsys):
    assert ripple.main(["--check", "--work", str(tmp_path)]) == 0
    assert "holds the kit ripple as written" in capsys.readouterr().err
    assert (tmp_path / "ripple8_kit.v").read_text() == RIPPLE_NETLIST.read_text()


@pytest.mark.parametrize("old, new, says", [
    ("XKR_G092 kr_n034 kr_n015 kr_n033 vdd 0 sg13g2_or2_1", "XKR_G092 kr_n034 kr_n015 kr_n033 vdd 0 sg13g2_or2_2", "does not hold"),
    ("td=5.8n rise=1 targ v(kr_s7) val=$&half td=5.8n fall=1", "td=5.8n rise=1 targ v(kr_s7) val=$&half td=5.8n rise=1", "does not hold"),
    (ripple.BEGIN + "\n", "", "has 1 blocks between"),
])
def test_stale_kit_ripple_fails(tmp_path, capsys, old, new, says):
    deck = tmp_path / "chain.sp"
    deck.write_text(DECK.read_text().replace(old, new, 1))
    assert deck.read_text() != DECK.read_text()
    assert ripple.main(["--check", "--deck", str(deck), "--work", str(tmp_path)]) == 1
    assert says in capsys.readouterr().err.strip().splitlines()[-1]


def test_mapped_netlist_reads():
    netlist = ripple.read_netlist(RIPPLE_NETLIST, kit_cells())
    assert len(netlist.instances) == 63
    assert netlist.inputs == [f"a[{i}]" for i in range(8)] + [f"b[{i}]" for i in range(8)] + ["c0"]
    assert netlist.outputs == [f"s[{i}]" for i in range(8)] + ["c8"]
    assert netlist.instances["_096_"] == ("sg13g2_xnor2_1", {"A": "_036_", "B": "_037_", "Y": "s[7]"}, ["Y"])
    assert netlist.driver("s[7]") == ("_096_", "Y") and netlist.driver("c0") is None


@pytest.mark.parametrize("old, new, says", [("endmodule", "  assign c8 = c0;\nendmodule", "cannot read 'assign c8 = c0'"),
                                            ("sg13g2_xnor2_1 _096_", "sg13g2_xnor9_1 _096_", "no kit cell"),
                                            (".B(_037_),\n    .Y(s[7])", ".Y(s[7])", "connects A Y"),
                                            ("module ripple8", "module adder8", "has no module ripple8")])
def test_garbled_mapped_netlist_fails(tmp_path, old, new, says):
    mapped = tmp_path / "ripple8_kit.v"
    mapped.write_text(RIPPLE_NETLIST.read_text().replace(old, new, 1))
    assert mapped.read_text() != RIPPLE_NETLIST.read_text()
    with pytest.raises(ripple.RippleError, match=re.escape(says)):
        ripple.read_netlist(mapped, kit_cells())


def test_path_is_held_at_both_side_levels():
    cells = kit_cells()
    netlist = ripple.read_netlist(RIPPLE_NETLIST, cells)
    path = [("_057_", "B1"), ("_059_", "B"), ("_069_", "A1"), ("_092_", "A"), ("_094_", "B"), ("_096_", "A")]
    levels = ripple.sensitise(netlist, cells, path)
    assert levels[0]["s[7]"] == levels[1]["s[7]"] == 0
    assert levels[0]["c8"] == levels[1]["c8"] == 1


@pytest.mark.parametrize("path, says", [([("_112_", "A2")], "_112_/B1 is on _050_, which the carry input reaches"),
                                        ([("_111_", "A2")], "at side level 1 the output of _111_ does not follow its A2")])
def test_path_that_is_not_held_fails(path, says):
    cells = kit_cells()
    with pytest.raises(ripple.RippleError, match=re.escape(says)):
        ripple.sensitise(ripple.read_netlist(RIPPLE_NETLIST, cells), cells, path)


def test_paths_that_differ_between_corners_fail(tmp_path, monkeypatch):
    found = ripple.critical_path

    def moved(mapped, liberty, netlist, scope, folder):
        stages, end, delay = found(mapped, liberty, netlist, scope, folder)
        return (stages, "c8", delay) if "slow" in str(liberty) else (stages, end, delay)

    monkeypatch.setattr(ripple, "critical_path", moved)
    with pytest.raises(ripple.RippleError, match=r"ends at s\[7\] at typ_1p20V_25C and at c8 at slow_1p08V_125C"):
        ripple.generate(DECK, tmp_path)


def test_ripple_tools_that_fail(tmp_path, monkeypatch, capsys):
    with pytest.raises(ripple.RippleError, match="no_such_yosys is not on the PATH"):
        ripple.run(["no_such_yosys"], tmp_path)
    with pytest.raises(ripple.RippleError, match="false ended with status 1"):
        ripple.run(["false"], tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    assert ripple.main(["--check", "--work", str(tmp_path)]) == 1
    assert capsys.readouterr().err.strip() == "ripple: PDK_ROOT is not set"
