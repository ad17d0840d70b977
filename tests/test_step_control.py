"""Liberty tables against a fine time step"""

import re

import pytest

from char import libread
from char.cells import describe
from char.characterise import Deck, Runner, KIT_SLEWS, candidate, differ
from char.spice import kit_liberty
from tests.conftest import ROOT

# light-load output edges of padl_fa_1 that a loose step once stretched by 6%
POINTS = [
    ("typ_1p20V_25C", "S_N", "A", "!B&CI", "fall_transition", 6, 0),
    ("slow_1p08V_125C", "S_N", "A", "!B&CI", "rise_transition", 0, 0),
]


def side_of(when, group):
    """Both rails of every pin that a when string names, none of them in the switching group."""
    side = {}
    for term in when.split("&"):
        pin = term.removeprefix("!")
        if not re.fullmatch(r"[A-Za-z]\w*", pin):
            raise ValueError(f"when {when} has a term {term!r} that names no pin")
        side[pin], side[pin + "_N"] = (0, 1) if term.startswith("!") else (1, 0)
    if set(side) & set(group):
        raise ValueError(f"when {when} names the switching group {group}")
    return side


def arc_of(pin, related, when=None):
    """The one timing group of an output pin from a related pin, with that when string or none."""
    found = [timing for timing in pin.all("timing")
             if timing.attributes.get("related_pin") == related and timing.attributes.get("when") == when]
    if len(found) != 1:
        raise ValueError(f"pin {pin.name}: {len(found)} arcs from {related} when {when}")
    return found[0]


def point_deck(cell, library, point):
    """A one-copy deck of a table point at the fine step, the edge that gives the table, and its Liberty value."""
    corner, output, related, when, table, slew_index, load_index = point
    group = (related, related + "_N")
    side = side_of(when, group)
    (slews, _), values = arc_of(library.one("pin", output), related, when).one(table).table()
    if list(slews) != list(KIT_SLEWS):
        raise ValueError(f"{table} of {output} has slews {list(slews)}")
    axes = {pin: arc_of(library.one("pin", pin), related).one("cell_rise").table()[0][1] for pin in cell.outputs}
    copy = {pin: float(axis[load_index]) for pin, axis in axes.items()}
    limits = {pin: float(axis[-1]) for pin, axis in axes.items()}
    out_edge = 1 if table.startswith("rise") else 0
    edges = [edge for edge in (1, 0) if candidate(cell, group, side, edge, output, out_edge)]
    if len(edges) != 1:
        raise ValueError(f"{len(edges)} input edges give {table} of {output} when {when}")
    deck = Deck(cell, corner, group, side, KIT_SLEWS[slew_index], [copy], limits)
    return deck, edges[0], float(values[slew_index][load_index])


@pytest.fixture(scope="module")
def fine_runs(tmp_path_factory):
    netlist = ROOT / "build" / "extracted" / "padl_fa_1.spice"
    cell, _ = describe("padl_fa_1", netlist, ROOT / "signoff" / "padl.toml", ROOT / "lef" / "padl.lef",
                       kit_liberty("typ_1p20V_25C"))
    named, expected = [], {}
    for index, point in enumerate(POINTS):
        library = libread.read(ROOT / "lib" / f"padl_{point[0]}.lib").one("cell", "padl_fa_1")
        deck, edge, value = point_deck(cell, library, point)
        named.append((f"point{index}", deck))
        expected[f"point{index}"] = edge, value
    runner = Runner(tmp_path_factory.mktemp("fine"), 2, fine=True)
    print(f"step control: {len(named)} points of padl_fa_1 at a {runner.control[1] * 1000:g} ps step", flush=True)
    found = runner.all(named)
    return {name: (found[name][0][edge]["outputs"], value) for name, (edge, value) in expected.items()}


@pytest.mark.parametrize("index", range(len(POINTS)))
def test_transition_within_the_arcs_tolerance_of_a_fine_step(fine_runs, index):
    corner, output, related, when, table, slew_index, load_index = POINTS[index]
    outputs, liberty = fine_runs[f"point{index}"]
    fine = outputs[output]["transition"]
    print(f"step control: {corner} {related} to {output} when {when} {table}[{slew_index}][{load_index}]: "
          f"Liberty {liberty * 1000:.2f} ps, fine step {fine * 1000:.2f} ps", flush=True)
    assert not differ(liberty, fine), f"Liberty {liberty * 1000:.2f} ps against {fine * 1000:.2f} ps"


@pytest.mark.parametrize("when", ["A&!B", "B&"])
def test_when_string_that_names_the_group_or_no_pin_fails(when):
    with pytest.raises(ValueError):
        side_of(when, ("A", "A_N"))


def test_side_of_a_when_string():
    assert side_of("!B&CI", ("A", "A_N")) == {"B": 0, "B_N": 1, "CI": 1, "CI_N": 0}
