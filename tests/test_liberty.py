"""Liberty, specify and skew report tests"""

import json
import os
import shutil

import pytest

from char import libread, liberty, report, specify
from char.characterise import KIT_LOADS, KIT_SLEWS
from char.spice import SimulationError, read_printed, run
from tests.conftest import ROOT

TYPICAL = ROOT / "lib" / "padl_typ_1p20V_25C.lib"
SLOW = ROOT / "lib" / "padl_slow_1p08V_125C.lib"
KIT_ROOT = os.environ.get("PDK_ROOT", "")


def test_header_is_the_kits():
    kit = libread.read(os.path.join(KIT_ROOT, liberty.KIT_LIBERTY.format(corner="slow_1p08V_125C")))
    ours = libread.read(SLOW)
    for key in liberty.UNITS + liberty.DEFAULTS + liberty.THRESHOLDS + liberty.NOMINAL:
        assert ours.attributes[key] == kit.attributes[key], key
    assert ours.complex["capacitive_load_unit"] == kit.complex["capacitive_load_unit"]
    assert ours.one("operating_conditions").attributes == kit.one("operating_conditions").attributes


def test_missing_kit_fails(tmp_path):
    with pytest.raises(libread.LibertyError):
        liberty.kit_header(tmp_path / "nokit", "typ_1p20V_25C")


def test_kit_of_another_corner_fails(tmp_path):
    folder = tmp_path / os.path.dirname(liberty.KIT_LIBERTY)
    folder.mkdir(parents=True)
    source = os.path.join(KIT_ROOT, liberty.KIT_LIBERTY.format(corner="slow_1p08V_125C"))
    shutil.copy(source, tmp_path / liberty.KIT_LIBERTY.format(corner="typ_1p20V_25C"))
    with pytest.raises(libread.LibertyError):
        liberty.kit_header(tmp_path, "typ_1p20V_25C")


@pytest.mark.parametrize("text", ["", "library (x) {", "library (x) { a : 1 }", "cell (x) { }",
                                  "library (x) { values (\"1, 2\", \"3\"); } extra"])
def test_garbled_liberty_fails(text):
    with pytest.raises(libread.LibertyError):
        libread.parse(text)


def test_table_of_wrong_shape_fails():
    group = libread.parse('library (x) { t () { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2"); } }')
    with pytest.raises(libread.LibertyError):
        group.one("t").table()


def test_specify_is_the_typical_table_entry():
    library = libread.read(TYPICAL)
    written = specify.read_specify((ROOT / "cells" / "bufinv" / "padl_bufinv_1.v").read_text())
    assert set(written) == {("A", "X"), ("A", "X_N")}
    arcs = specify.delays(library, "padl_bufinv_1")
    for related, output, rise, fall in arcs:
        assert written[related, output] == pytest.approx((rise, fall), abs=0.00006)
    assert any(abs(rise - fall) > 0.0002 for _, _, rise, fall in arcs), "no arc would show a swapped edge"


def test_specify_rewrite_replaces_one_block():
    text = "module m;\nendmodule\n"
    block = f"{specify.BEGIN} from x\n  specify\n    (A => Y) = (1.0000, 2.0000);\n{specify.END}"
    once = specify.rewrite(text, block)
    assert specify.rewrite(once, block) == once
    with pytest.raises(ValueError):
        specify.rewrite(f"{specify.BEGIN} from x\nendmodule\n", block)
    with pytest.raises(ValueError):
        specify.rewrite("module m;\n", block)


@pytest.mark.parametrize("name, fingers", [("padl_bufinv_1", 1), ("padl_bufinv_4", 4)])
def test_max_capacitance_against_a_hand_calculation(name, fingers):
    # Output transition at the shortest slew grows by 4.016 ns/pF (rise) and 2.990 ns/pF (fall) for
    # sg13g2_inv_1 between 0.18 and 0.3 pF in the kit's typical Liberty, and the splitter's output
    # inverters have its size (0.74/1.12 um) in each finger.
    cell = libread.read(TYPICAL).one("cell", name)
    for output in ("X", "X_N"):
        pin = cell.one("pin", output)
        load = pin.number("max_capacitance")
        timing = pin.one("timing")
        rise = timing.one("rise_transition").table()[1][0, -1]
        fall = timing.one("fall_transition").table()[1][0, -1]
        assert rise == pytest.approx(0.0068 + 4.016 / fingers * load, rel=0.10)
        assert fall == pytest.approx(0.0058 + 2.990 / fingers * load, rel=0.10)


def skew_result(cell, max_transition):
    """A characterisation result that holds only what the skew report reads."""
    tables = {corner: {"rise": [[1.0, -2.0], [3.0, -4.0]], "fall": [[-5.0, 6.0], [-7.0, 8.0]]}
              for corner in report.CORNER_ORDER}
    return {"cell": cell, "slews": [0.0186, 0.0966], "loads": {"X": [0.001, 0.02], "X_N": [0.001, 0.02]},
            "max_capacitance": {"X": 0.02, "X_N": 0.02},
            "max_capacitance_reason": {"X": "rail skew 30 ps (typ_1p20V_25C)", "X_N": "rail skew 30 ps (typ_1p20V_25C)"},
            "skew": {"A": {"pair": ["X", "X_N"], "limit_ps": 30.0, "tables_ps": tables,
                           "max_transition": max_transition, "worst_at_max_transition_ps": 29.5}}}


@pytest.mark.parametrize("order", [("padl_bufinv_1", "padl_bufinv_4"), ("padl_bufinv_4", "padl_bufinv_1")])
def test_skew_report_lists_every_drive(order):
    results = [skew_result(cell, 0.15 if cell.endswith("_1") else 0.2) for cell in order]
    text = report.skew_report(results, [f"{cell}.json" for cell in order])
    assert text.startswith(f"# {order[0]} and {order[1]} rail skew")
    assert text.count("The skew is the 50% crossing of X less that of X_N") == 1
    assert "| padl_bufinv_1 | max_transition of A | 0.15 ns |" in text
    assert "| padl_bufinv_4 | max_transition of A | 0.2 ns |" in text
    headings = [line for line in text.splitlines() if line.startswith("## ")]
    assert len(headings) == 8 and headings[0] == f"## {order[0]}, typ_1p20V_25C, A rising"
    assert headings[4] == f"## {order[1]}, typ_1p20V_25C, A rising"


def test_skew_report_of_a_cell_without_skew_or_given_twice_fails(tmp_path, capsys):
    plain = skew_result("padl_xor2_1", 0.15)
    del plain["skew"]
    with pytest.raises(ValueError, match="no rail skew"):
        report.skew_report([skew_result("padl_bufinv_1", 0.15), plain], ["one.json", "two.json"])
    with pytest.raises(ValueError, match="twice"):
        report.skew_report([skew_result("padl_bufinv_1", 0.15)] * 2, ["one.json", "two.json"])
    source = tmp_path / "plain.json"
    source.write_text(json.dumps(plain))
    assert report.main(["skew", str(source), "-o", str(tmp_path / "skew.md")]) == 1
    assert "no rail skew" in capsys.readouterr().err
    assert not (tmp_path / "skew.md").exists()


def skew_entry(report, cell, corner, slew, index):
    """Load and skew of one entry of the skew report."""
    text = report.read_text()
    section = text.split(f"## {cell}, {corner}, A rising")[1].split("##")[0]
    rows = [line for line in section.splitlines() if line.startswith("|")]
    loads = [float(cell.split()[0]) for cell in rows[0].strip("|").split("|")[1:]]
    for line in rows[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if float(cells[0]) == slew:
            return loads[index], float(cells[1 + index])
    raise ValueError(f"no slew {slew} in the report")


@pytest.mark.parametrize("cell", ["padl_bufinv_1", "padl_bufinv_4"])
def test_skew_report_against_a_second_deck(tmp_path, cell):
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        raise SimulationError(f"{netlist} is missing: run make first")
    load, reported = skew_entry(ROOT / "cells" / "bufinv" / "skew.md", cell, "slow_1p08V_125C", 0.3294, 3)
    deck = (ROOT / "tests" / "cases" / "char" / "bufinv_skew_check.sp").read_text()
    deck = deck.replace("{netlist}", str(netlist)).replace("padl_bufinv_1", cell).replace(
        ".param supply=1.08", f".param slew_ns=0.3294 load_pf={load} supply=1.08")
    run(tmp_path / "run", deck.splitlines(), outputs=())
    simulated = read_printed(tmp_path / "run" / "ngspice.out", ["skew_ps"])["skew_ps"]
    print(f"{cell} skew at 0.3294 ns, {load} pF, slow corner: report {reported} ps, second deck {simulated:.1f} ps")
    assert abs(reported) > 10, "pick an entry large enough to show a factor of 2 or a swapped sign"
    assert simulated == pytest.approx(reported, abs=2 + 0.05 * abs(reported))


# arcs of side states

@pytest.mark.parametrize("vector, expected", [
    ({"A": 1, "A_N": 0, "B": 0, "B_N": 1}, "A&!B"),
    ({"B": 0, "B_N": 1}, "!B"),
    ({"A_N": 1, "B": 0}, "A_N&!B"),
])
def test_when_names_a_pair_by_its_true_pin(vector, expected):
    assert liberty.when(vector) == expected


def test_when_of_no_pin_fails():
    with pytest.raises(ValueError):
        liberty.when({})


def full(value):
    return [[value] * len(KIT_LOADS) for _ in KIT_SLEWS]


def xor_result():
    """A characterised XOR whose A pair has a default arc and one arc for each state of B."""
    tables = {kind: full(0.1) for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    energy = {kind: full(0.002) for kind in ("rise_power", "fall_power")}
    arcs = [{"output": "X", "group": ["A", "A_N"], "side": None, "senses": {"A": "non_unate", "A_N": "non_unate"},
             "tables": tables, "energy": energy}]
    for state, senses in (({"B": 0, "B_N": 1}, ("positive_unate", "negative_unate")),
                          ({"B": 1, "B_N": 0}, ("negative_unate", "positive_unate"))):
        arcs.append({"output": "X", "group": ["A", "A_N"], "side": state, "senses": dict(zip(("A", "A_N"), senses)),
                     "tables": tables, "energy": {}})
    capacitance = {pin: {"rise": 0.002, "fall": 0.002, "least": 0.002} for pin in ("A", "A_N", "B", "B_N")}
    leakage = [{"vector": {"A": 0, "A_N": 1, "B": 0, "B_N": 1}, "power_pw": 10.0}]
    return {"cell": "padl_test_1", "area": 1.0, "slews": list(KIT_SLEWS), "loads": {"X": list(KIT_LOADS)},
            "max_capacitance": {"X": 0.3},
            "corners": {"typ_1p20V_25C": {"arcs": arcs, "capacitance": capacitance, "leakage": leakage}}}


def test_arcs_of_side_states_are_written_with_when_and_their_own_sense():
    text = "\n".join(["library (test) {"] + liberty.cell_lines(xor_result(), "typ_1p20V_25C", {"X": "A^B"}) + ["}"])
    pin = libread.parse(text).one("cell", "padl_test_1").one("pin", "X")
    written = sorted((t.attributes["related_pin"], t.attributes.get("when", ""), t.attributes["timing_sense"])
                     for t in pin.all("timing"))
    print(f"timing groups: {written}")
    assert written == [("A", "", "non_unate"), ("A", "!B", "positive_unate"), ("A", "B", "negative_unate"),
                       ("A_N", "", "non_unate"), ("A_N", "!B", "negative_unate"), ("A_N", "B", "positive_unate")]
    assert sorted(group.attributes["related_pin"] for group in pin.all("internal_power")) == ["A", "A_N"]
    assert all("when" not in group.attributes for group in pin.all("internal_power"))


def test_specify_takes_the_arc_without_when():
    text = "\n".join(["library (test) {"] + liberty.cell_lines(xor_result(), "typ_1p20V_25C", {"X": "A^B"}) + ["}"])
    library = libread.parse(text)
    assert sorted((related, output) for related, output, _, _ in specify.delays(library, "padl_test_1")) == \
        [("A", "X"), ("A_N", "X")]
