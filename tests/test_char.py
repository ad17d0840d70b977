"""Characteriser tests"""


import numpy
import pytest

from char import characterise, logic, spice
from char.characterise import Cell, Deck, KIT_LOADS, SEARCH_LOADS, limit_crossing, loads, slowest
from char.spice import CORNERS, SimulationError
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases" / "char"


# cell logic

def test_expression_precedence():
    function = logic.Expression("!A&B | C^D")
    assert function({"A": 0, "B": 1, "C": 0, "D": 0}) == 1
    assert function({"A": 1, "B": 1, "C": 1, "D": 1}) == 0
    assert function({"A": 1, "B": 0, "C": 1, "D": 0}) == 1


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A $ B"])
def test_garbled_expression_fails(text):
    with pytest.raises(logic.ExpressionError):
        logic.Expression(text)


def test_pairs_switch_together_and_legal_vectors_only():
    found = logic.conditions(["A", "A_N", "B", "B_N"], {"X": logic.Expression("A^B")}, "(A ^ A_N) & (B ^ B_N)")
    groups = {condition["group"] for condition in found}
    assert groups == {("A", "A_N"), ("B", "B_N")}
    assert len(found) == 8
    for condition in found:
        for vector in (condition["before"], condition["after"]):
            assert vector["A"] != vector["A_N"] and vector["B"] != vector["B_N"]


def test_senses_of_a_pair():
    found = logic.conditions(["A", "A_N", "B", "B_N"], {"X": logic.Expression("A&B")}, "(A ^ A_N) & (B ^ B_N)")
    assert logic.sense("A", ("A", "A_N"), "X", found) == "positive_unate"
    assert logic.sense("A_N", ("A", "A_N"), "X", found) == "negative_unate"
    found = logic.conditions(["A", "A_N", "B", "B_N"], {"X": logic.Expression("A^B")}, "(A ^ A_N) & (B ^ B_N)")
    assert logic.sense("B", ("B", "B_N"), "X", found) == "non_unate"


def test_no_legal_vector_fails():
    with pytest.raises(logic.ExpressionError):
        logic.legal_vectors(["A", "A_N"], "A & A_N & !A")


# grid

def test_loads_of_the_kit():
    assert loads(0.3) == list(KIT_LOADS)


def test_loads_below_kit_second_point():
    axis = loads(0.02)
    assert len(set(axis)) == 7 and axis == sorted(axis)
    assert axis[0] == 0.001 and axis[-1] == 0.02


@pytest.mark.parametrize("limit", [0.001, 0.0009, 0.0])
def test_loads_at_or_below_lightest_fail(limit):
    with pytest.raises(ValueError):
        loads(limit)


def test_slowest_in_both_orders():
    assert slowest([("a", 0.101), ("b", 0.100)]) == 0
    assert slowest([("b", 0.100), ("a", 0.101)]) == 1


@pytest.mark.parametrize("candidates", [[], [("a", float("nan"))]])
def test_slowest_without_a_number_fails(candidates):
    with pytest.raises(ValueError):
        slowest(candidates)


def test_limit_crossing():
    points = [(1.0, 10.0), (2.0, 20.0), (3.0, 40.0)]
    assert limit_crossing(points, 30.0) == pytest.approx(2.5)
    assert limit_crossing(points, 40.0) == 3.0
    assert limit_crossing(points, 9.99) is None


# waveforms

def test_crossing_just_inside_the_end():
    times = numpy.array([0.0, 1.0, 2.0])
    values = numpy.array([0.0, 0.5, 1.0])
    assert spice.crossing(times, values, 0.999, True) == pytest.approx(1.998)


def test_crossing_just_past_the_end_fails():
    times = numpy.array([0.0, 1.0, 2.0])
    values = numpy.array([0.0, 0.5, 1.0])
    with pytest.raises(SimulationError):
        spice.crossing(times, values, 1.001, True)


def test_crossing_before_a_limit_fails():
    times = numpy.array([0.0, 1.0, 2.0])
    values = numpy.array([0.0, 0.5, 1.0])
    with pytest.raises(SimulationError):
        spice.crossing(times, values, 0.75, True, before=1.4)


def test_falling_crossing_after_a_start():
    times = numpy.array([0.0, 1.0, 2.0, 3.0])
    values = numpy.array([1.0, 0.0, 1.0, 0.0])
    assert spice.crossing(times, values, 0.5, False, after=1.5) == pytest.approx(2.5)


def test_integral():
    times = numpy.array([0.0, 1.0, 2.0])
    assert spice.integral(times, numpy.array([0.0, 2.0, 2.0]), 0.5, 2.0) == pytest.approx(0.5 * 1.5 + 2.0)
    with pytest.raises(SimulationError):
        spice.integral(times, numpy.array([0.0, 2.0, 2.0]), 0.5, 2.1)


@pytest.mark.parametrize("name", ["missing.txt", "garbled_waves.txt", "short_row_waves.txt", "no_header_waves.txt"])
def test_bad_waveform_file_fails(name):
    with pytest.raises(SimulationError):
        spice.read_waves(CASES / name)


def test_printed_values():
    assert spice.read_printed(CASES / "printed.out", ["leak0", "leak1"]) == {"leak0": 1.5e-10, "leak1": 2.0e-11}
    with pytest.raises(SimulationError):
        spice.read_printed(CASES / "printed.out", ["leak2"])
    with pytest.raises(SimulationError):
        spice.read_printed(CASES / "missing.out", ["leak0"])


# cells and decks

def inverter(tmp_path, text=None):
    netlist = tmp_path / "inv.spice"
    netlist.write_text(text or (CASES / "inv.spice").read_text())
    return Cell("test_inv", netlist, {"Y": "!A"}, area=1.0)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError):
        Cell("test_inv", tmp_path / "none.spice", {"Y": "!A"})


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(SimulationError):
        inverter(tmp_path, "* empty\n.subckt other A Y VDD VSS\n.ends\n")


def waves_of(deck, output):
    """Synthetic waves of a deck: the input ramps, and the output follows the given function of time."""
    times = numpy.linspace(0, characterise.START + 2 * deck.window + 0.01, 4001)
    vdd = deck.vdd
    rise = numpy.clip((times - characterise.START) / deck.ramp, 0, 1)
    fall = numpy.clip((times - characterise.START - deck.window) / deck.ramp, 0, 1)
    found = {"time": times * 1e-9}
    for copy in range(len(deck.copies)):
        found[f"v({deck.node(copy, 'A')})"] = vdd * (rise - fall)
        found[f"v({deck.node(copy, 'Y')})"] = output(times, vdd, deck)
        for source in ("vdd", "a"):
            found[f"i(v{copy}_{source})"] = numpy.zeros_like(times)
    return found


def test_measure_of_an_ideal_inverter(tmp_path):
    cell = inverter(tmp_path)
    deck = Deck(cell, "typ_1p20V_25C", ("A",), {}, 0.0186, [{"Y": 0.001}])

    def ideal(times, vdd, deck):
        delay = 0.05
        middle = characterise.START + deck.ramp / 2
        return vdd * (1 - ((times > middle + delay) & (times < middle + deck.window + delay)))

    result = deck.measure(waves_of(deck, ideal))
    assert result[0][1]["outputs"]["Y"]["delay"] == pytest.approx(0.05, abs=0.002)
    assert result[0][0]["outputs"]["Y"]["delay"] == pytest.approx(0.05, abs=0.002)


def test_output_that_never_switches_fails(tmp_path):
    cell = inverter(tmp_path)
    deck = Deck(cell, "typ_1p20V_25C", ("A",), {}, 0.0186, [{"Y": 0.001}])
    with pytest.raises(SimulationError):
        deck.measure(waves_of(deck, lambda times, vdd, deck: numpy.full_like(times, vdd)))


def test_output_still_moving_at_the_window_end_fails(tmp_path):
    cell = inverter(tmp_path)
    deck = Deck(cell, "typ_1p20V_25C", ("A",), {}, 0.0186, [{"Y": 0.001}])

    def slow(times, vdd, deck):
        start = characterise.START
        return vdd * numpy.clip(1 - (times - start) / (3 * deck.window), 0, 1)

    with pytest.raises(SimulationError):
        deck.measure(waves_of(deck, slow))


# max_capacitance from the search runs

def searched(transition, skew_ps=None):
    """Search results in which the transition and skew grow in proportion to the load."""
    copies = []
    for load in SEARCH_LOADS:
        outputs = {"X": {"transition": transition * load, "delay": 0.1},
                   "X_N": {"transition": transition * load, "delay": 0.1 + (skew_ps or 0) * load / 1000}}
        copies.append({1: {"outputs": outputs}, 0: {"outputs": outputs}})
    return copies


def splitter(tmp_path):
    netlist = tmp_path / "split.spice"
    netlist.write_text((CASES / "split.spice").read_text())
    return Cell("test_split", netlist, {"X": "A", "X_N": "!A"})


def test_max_capacitance_where_the_transition_reaches_its_limit(tmp_path):
    cell = splitter(tmp_path)
    found, reasons = characterise.max_capacitances(cell, {"typ_1p20V_25C": searched(4.0)})
    assert found["X"] == pytest.approx(characterise.MAX_TRANSITION_OUT / 4.0, rel=0.01)
    assert found["X"] <= characterise.MAX_TRANSITION_OUT / 4.0


def test_max_capacitance_of_a_splitter_held_by_skew(tmp_path):
    cell = splitter(tmp_path)
    runs = {"typ_1p20V_25C": searched(4.0, 100.0), "slow_1p08V_125C": searched(4.0, 200.0)}
    found, reasons = characterise.max_capacitances(cell, runs, 30.0)
    assert found["X"] == max(load for load in SEARCH_LOADS if load * 200.0 <= 30.0)
    assert "slow" in reasons["X"]


def test_transition_limit_out_of_the_search_range_fails(tmp_path):
    cell = splitter(tmp_path)
    with pytest.raises(SimulationError):
        characterise.max_capacitances(cell, {"typ_1p20V_25C": searched(0.5)})


# ngspice

def test_cpu_time_of_a_run_against_the_process_usage(tmp_path):
    import resource
    deck = ["* one resistor", "v1 a 0 1", "r1 a 0 1k", ".control", "set num_threads=1", "tran 1n 200u", ".endc", ".end"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = spice.run(tmp_path / "run", deck, outputs=())
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    usage = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    assert cpu > 0 and cpu == pytest.approx(usage, rel=0.05, abs=0.02)


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.run(tmp_path / "run", ["* broken deck", "v1 a 0 1", "r1 a 0 nonsense", ".control", "op", ".endc", ".end"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError):
        spice.run(tmp_path / "run", ["* deck", ".end"])


# inputs of the command

def test_rail_skew_limit(tmp_path):
    from char.cells import rail_skew_limit
    assert rail_skew_limit(ROOT / "benches" / "limits.sp") == 30.0
    for text in ("* none\n", ".param rail_skew_max=30p\n.param rail_skew_max=31p\n", ".param rail_skew_max=30\n"):
        path = tmp_path / "limits.sp"
        path.write_text(text)
        with pytest.raises(ValueError):
            rail_skew_limit(path)


def test_lef_area():
    from char.cells import lef_area
    assert lef_area(CASES.parent / "lef" / "padl_test_inv.lef", "padl_test_inv") > 0
    with pytest.raises(ValueError):
        lef_area(CASES.parent / "lef" / "padl_test_inv.lef", "padl_none_1")


def test_cell_name_without_a_function_fails():
    from char.cells import function_folder
    assert function_folder("padl_bufinv_1").name == "bufinv"
    with pytest.raises(ValueError):
        function_folder("sg13g2_inv_1")


# side states, with a stand-in for ngspice

class Standin:
    """Answers every deck from models of delay and transition over side state, slew index, load index and corner.

    The transition is twice the delay unless a model of its own is given.
    """

    def __init__(self, delay, transition=None):
        self.delay, self.count, self.cpu, self.decks = delay, {}, {}, []
        self.transition = transition or (lambda side, slew, load, corner: 2 * delay(side, slew, load, corner))

    def all(self, named):
        found = {}
        for name, deck in named:
            self.decks.append(name)
            slew = characterise.KIT_SLEWS.index(deck.slew)
            copies = []
            for load in range(len(deck.copies)):
                copy = {}
                for edge in (1, 0):
                    figures = {"delay": self.delay(deck.side, slew, load, deck.corner),
                               "transition": self.transition(deck.side, slew, load, deck.corner)}
                    outputs = {pin: dict(figures) for pin in deck.condition(edge)["changes"]}
                    copy[edge] = {"outputs": outputs, "supply_j": 1e-15, "charges_c": {pin: 1e-15 for pin in deck.group},
                                  "window_ns": 1.0, "load_pf": deck.copies[load]}
                copies.append(copy)
            found[name] = copies
        return found

    def leakage(self, cell, corner):
        return [1e-10] * len(cell.vectors)


def xor(tmp_path):
    netlist = tmp_path / "xor.spice"
    netlist.write_text((CASES / "xor.spice").read_text())
    return Cell("test_xor", netlist, {"X": "A^B", "X_N": "!(A^B)"}, legal="(A ^ A_N) & (B ^ B_N)", area=1.0,
                max_capacitance={"X": 0.3, "X_N": 0.3})


def arcs_of(result, corner="typ_1p20V_25C", output="X", group=("A", "A_N")):
    return [arc for arc in result["corners"][corner]["arcs"] if arc["output"] == output and arc["group"] == list(group)]


@pytest.mark.parametrize("slow_first", [True, False])
def test_slowest_side_state_at_each_grid_corner(tmp_path, slow_first):
    first, second = ({"B": 1, "B_N": 0}, {"B": 0, "B_N": 1})[:: 1 if slow_first else -1]

    def delay(side, slew, load, corner):
        # one side state is slower at the shortest slew and lightest load, the other at the far corner,
        # each by less than the arcs tolerance
        return 0.101 + 0.01 * slew if side == first else 0.100 + 0.01 * slew + 0.0003 * load

    runner = Standin(delay)
    result = characterise.characterise(xor(tmp_path), tmp_path, runner=runner)
    (arc,) = arcs_of(result)
    assert arc["side"] is None
    assert arc["tables"]["cell_rise"][0][0] == pytest.approx(0.101)
    assert arc["tables"]["cell_rise"][6][6] == pytest.approx(0.1618)
    assert arc["tables"]["cell_rise"][1][0] == pytest.approx(0.111)
    assert len([name for name in runner.decks if name.startswith("typ_1p20V_25C/A_A_N/")]) == 2 * 7


@pytest.mark.parametrize("slower", [{"B": 1, "B_N": 0}, {"B": 0, "B_N": 1}])
def test_one_slower_side_state_gets_the_only_full_table(tmp_path, slower):
    runner = Standin(lambda side, slew, load, corner: 0.1 + 0.01 * (slew + load) + 0.004 * (side == slower))
    result = characterise.characterise(xor(tmp_path), tmp_path, runner=runner)
    (arc,) = arcs_of(result, "slow_1p08V_125C")
    assert arc["tables"]["cell_fall"][2][3] == pytest.approx(0.15 + 0.004)
    assert len([name for name in runner.decks if name.startswith("slow_1p08V_125C/A_A_N/")]) == 2 * 2 + 5


# side states with arcs of their own

@pytest.mark.parametrize("first, second, apart", [
    (0.100, 0.10499, False), (0.10499, 0.100, False),
    (0.100, 0.10501, True), (0.10501, 0.100, True),
    (0.0300, 0.03199, False), (0.03199, 0.0300, False),
    (0.0300, 0.03201, True), (0.03201, 0.0300, True),
])
def test_side_states_differ_past_the_arcs_tolerance(first, second, apart):
    assert characterise.differ(first, second) is apart


@pytest.mark.parametrize("figures", [(float("nan"), 0.1), (0.1, float("inf"))])
def test_side_state_figure_that_is_no_number_fails(figures):
    with pytest.raises(ValueError):
        characterise.differ(*figures)


HIGH, LOW = {"B": 1, "B_N": 0}, {"B": 0, "B_N": 1}


def split(tmp_path, extra_delay, extra_transition=0.0, state=HIGH, corner="typ_1p20V_25C"):
    """A characterisation in which one side state is slower by the given amounts at one corner, everywhere."""
    def delay(side, slew, load, at):
        return 0.1 + 0.01 * (slew + load) + extra_delay * (side == state and at == corner)

    def transition(side, slew, load, at):
        return 0.2 + 0.02 * (slew + load) + extra_transition * (side == state and at == corner)

    runner = Standin(delay, transition)
    return characterise.characterise(xor(tmp_path), tmp_path, runner=runner), runner


@pytest.mark.parametrize("state", [HIGH, LOW])
def test_side_states_just_within_the_tolerance_share_one_arc(tmp_path, state):
    # 5% of the faster state's delay and transition at the shortest slew and lightest load
    result, runner = split(tmp_path, 0.00499, 0.00999, state)
    assert [arc["side"] for arc in arcs_of(result)] == [None]
    assert len([name for name in runner.decks if name.startswith("typ_1p20V_25C/A_A_N/")]) == 2 * 2 + 5


@pytest.mark.parametrize("state", [HIGH, LOW])
def test_side_states_just_past_the_tolerance_get_arcs_of_their_own(tmp_path, state):
    result, runner = split(tmp_path, 0.00501, 0.0, state)
    other = LOW if state == HIGH else HIGH
    default, *own = arcs_of(result)
    assert default["side"] is None and [arc["side"] for arc in own] == [LOW, HIGH]
    assert default["senses"] == {"A": "non_unate", "A_N": "non_unate"}
    assert own[0]["senses"] == {"A": "positive_unate", "A_N": "negative_unate"}
    assert own[1]["senses"] == {"A": "negative_unate", "A_N": "positive_unate"}
    tables = {arc["side"] and arc["side"]["B"]: arc["tables"] for arc in arcs_of(result)}
    assert tables[state["B"]]["cell_rise"][3][4] == pytest.approx(0.17 + 0.00501)
    assert tables[other["B"]]["cell_rise"][3][4] == pytest.approx(0.17)
    assert tables[None]["cell_rise"][3][4] == pytest.approx(0.17 + 0.00501)
    assert all(arc["energy"] == {} for arc in own) and "rise_power" in default["energy"]
    assert len([name for name in runner.decks if name.startswith("typ_1p20V_25C/A_A_N/")]) == 2 * 7


@pytest.mark.parametrize("state", [HIGH, LOW])
def test_side_state_with_a_longer_transition_only_gets_its_own_arc(tmp_path, state):
    # equal delays, as on sg13g2_xor2_1, where one state's transition is 43% longer
    result, _ = split(tmp_path, 0.0, 0.01001, state)
    default, *own = arcs_of(result)
    assert [arc["side"] for arc in own] == [LOW, HIGH]
    assert default["tables"]["fall_transition"][2][5] == pytest.approx(0.34 + 0.01001)


@pytest.mark.parametrize("state", [HIGH, LOW])
def test_default_arc_takes_the_slowest_delay_and_the_longest_transition(tmp_path, state):
    # the state with the larger delay has the shorter transition
    result, _ = split(tmp_path, 0.02, -0.03, state)
    default, *own = arcs_of(result)
    assert len(own) == 2
    assert default["tables"]["cell_fall"][1][1] == pytest.approx(0.12 + 0.02)
    assert default["tables"]["fall_transition"][1][1] == pytest.approx(0.24)


def test_side_states_that_differ_at_one_corner_get_their_arcs_at_both(tmp_path):
    result, runner = split(tmp_path, 0.01, corner="slow_1p08V_125C")
    for corner in CORNERS:
        assert [arc["side"] for arc in arcs_of(result, corner)] == [None, LOW, HIGH], corner
        assert [arc["side"] for arc in arcs_of(result, corner, "X_N", ("B", "B_N"))] == [None], corner
        assert len([name for name in runner.decks if name.startswith(f"{corner}/A_A_N/")]) == 2 * 7
        assert len([name for name in runner.decks if name.startswith(f"{corner}/B_B_N/")]) == 2 * 2 + 5


@pytest.mark.parametrize("values, expected", [
    ((10.0, 31.0, 20.0), 1.0),
    ((10.0, 20.0, 31.0), 2.0),
    ((10.0, 30.0, 29.0), 3.0),
    ((30.1, 10.0, 10.0), None),
])
def test_last_within_stops_at_the_first_point_past_the_limit(values, expected):
    assert characterise.last_within(list(zip((1.0, 2.0, 3.0), values)), 30.0) == expected


def test_last_within_without_points_fails():
    with pytest.raises(ValueError):
        characterise.last_within([], 30.0)


def test_kit_cell_from_the_kit_liberty():
    from char.cells import kit_cell
    functions, area, caps = kit_cell(spice.kit_liberty("typ_1p20V_25C"), "sg13g2_inv_1")
    assert functions == {"Y": "!(A)"} and area == pytest.approx(5.4432) and caps == {"Y": 0.3}
    with pytest.raises(ValueError):
        kit_cell(spice.kit_liberty("typ_1p20V_25C"), "nokit_inv_1")


def test_settling_of_a_table_deck_is_fixed_at_max_capacitance():
    copies = [{"X": 0.001}, {"X": 0.6}]
    assert characterise.settling(copies, {"X": 0.6}) == characterise.SETTLE_NS_AT_MAX_CAPACITANCE
    assert characterise.settling(copies) == characterise.SETTLE_NS_PER_PF * 0.6


@pytest.mark.parametrize("loads", [{"S": 0.3, "CO": 0.3}, {"CO": 0.3, "S": 0.3}])
def test_settling_takes_the_heaviest_share_in_either_order(loads):
    found = characterise.settling([loads], {"S": 0.3, "CO": 0.6})
    assert found == characterise.SETTLE_NS_AT_MAX_CAPACITANCE


def test_settling_keeps_the_per_pf_bound_where_it_is_shorter():
    # a splitter held by rail skew: max_capacitance far below the transition limit
    found = characterise.settling([{"X": 0.05}], {"X": 0.05})
    assert found == pytest.approx(characterise.SETTLE_NS_PER_PF * 0.05)
    just_past = characterise.SETTLE_NS_AT_MAX_CAPACITANCE / characterise.SETTLE_NS_PER_PF * 1.001
    assert characterise.settling([{"X": just_past}], {"X": just_past}) == characterise.SETTLE_NS_AT_MAX_CAPACITANCE


@pytest.mark.parametrize("limits", [{}, {"X": 0.0}, {"Y": 0.3}])
def test_settling_without_a_max_capacitance_of_every_output_fails(limits):
    with pytest.raises(ValueError):
        characterise.settling([{"X": 0.1}], limits)
