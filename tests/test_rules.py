# Rule table against the kit

from pathlib import Path

import pytest

from tech.rules import (DBU, GRID, LAYER_DECK, LAYERS, RULES, Rule, compare_rules, deck_layer_name,
                        kit_path, read_deck_layers, read_doc_table, read_json_rules, read_kit_rules,
                        read_rule_tables, um)

CASES = Path(__file__).parent / "cases" / "rules"


@pytest.fixture(scope="module")
def kit():
    root = kit_path()
    print(f"reading rule tables of {root}")
    return read_kit_rules(root)


@pytest.fixture(scope="module")
def small_kit():
    return read_rule_tables(CASES / "table.json", [CASES / "main.md", CASES / "extra.md"])


# Committed table
def test_rules_match_kit(kit):
    problems = compare_rules(RULES, kit)
    print(f"compared {len(RULES)} rules, {len(problems)} problems")
    assert problems == []


def test_layers_match_deck():
    deck = read_deck_layers(kit_path() / LAYER_DECK)
    for name, layer in LAYERS.items():
        # Check prBoundary in test_template: the kit cells use its boundary purpose.
        if name == "prBoundary":
            continue
        print(f"layer {name} {layer}")
        assert deck[deck_layer_name(name)] == layer, name


def test_lookup():
    assert um("Gat.a") == RULES["Gat.a"].value
    assert GRID == 0.005 and DBU == 0.001
    for rule in RULES.values():
        assert isinstance(rule, Rule) and rule.name and rule.section and rule.text
    with pytest.raises(KeyError, match="Gat.zz"):
        um("Gat.zz")


# Detection on the kit
def test_value_past_kit_reported(kit):
    rules = dict(RULES)
    rules["Gat.a"] = RULES["Gat.a"]._replace(value=RULES["Gat.a"].value + 0.005)
    problems = compare_rules(rules, kit)
    print("\n".join(problems))
    assert problems and all(problem.startswith("Gat.a:") for problem in problems)
    assert any("sg13g2_tech_default.json" in problem for problem in problems)
    assert any("main_rules.md" in problem for problem in problems)


def test_missing_rule_reported(kit):
    rules = {"Gat.zz": Rule("Gat.zz", 0.13, "5.8", "absent rule")}
    assert compare_rules(rules, kit) == ["Gat.zz: not in the kit"]


def test_section_mismatch_reported(kit):
    rules = {
        "Gat.a": RULES["Gat.a"]._replace(section="5.9"),
        "Gat.e": RULES["Gat.e"]._replace(section="5.9"),
    }
    problems = compare_rules(rules, kit)
    print("\n".join(problems))
    assert any(problem.startswith("Gat.a: section 5.9 differs from 5.8") for problem in problems)
    assert any(problem.startswith("Gat.e: section 5.9 is not the kit's 5.8") for problem in problems)


# Small tables
def test_small_tables_read(small_kit):
    print(f"read {len(small_kit)} rules from {CASES}")
    assert [entry.value for entry in small_kit["Gat.a"]] == [0.13, 0.13]
    assert small_kit["Gat.a"][1].section == "5.8"
    assert small_kit["M2.a"][0].value == 0.2 and small_kit["M5.a"][0].value == 0.2
    assert small_kit["Cnt.g"][0].value is None
    assert small_kit["GFil.i"][0].value is None
    assert small_kit["LBE.h"][0].value is None


def test_small_tables_compare(small_kit):
    rules = {
        "Gat.a": Rule("Gat.a", 0.135, "5.8", "one grid step past"),
        "Gat.c": Rule("Gat.c", 0.18, "5.8", "matches"),
        "Cnt.a": Rule("Cnt.a", 0.16, "5.15", "wrong section"),
        "Cnt.g": Rule("Cnt.g", 0.0, "5.14", "no value in kit"),
        "Cnt.zz": Rule("Cnt.zz", 0.1, "5.14", "absent"),
    }
    problems = compare_rules(rules, small_kit)
    print("\n".join(problems))
    assert problems == [
        "Gat.a: value 0.135 differs from 0.13 in table.json",
        "Gat.a: value 0.135 differs from 0.13 in main.md",
        "Cnt.a: section 5.15 differs from 5.14 in main.md",
        "Cnt.a: section 5.15 is not the kit's 5.14",
        "Cnt.g: the kit gives no value",
        "Cnt.zz: not in the kit",
    ]


# Bad input
@pytest.mark.parametrize("name", ["garbled_row.md", "garbled_value.md"])
def test_garbled_table_raises(name):
    with pytest.raises(ValueError, match=name):
        read_doc_table(CASES / name)


def test_garbled_json_raises():
    with pytest.raises(ValueError, match="Gat_a"):
        read_json_rules(CASES / "garbled.json")


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError, match="absent.md"):
        read_doc_table(CASES / "absent.md")
    with pytest.raises(FileNotFoundError, match="sg13g2_tech_default.json"):
        read_kit_rules(CASES)


def test_wrong_kit_fails():
    with pytest.raises(FileNotFoundError, match="PDK 'nokit' not found"):
        kit_path("nokit")
    with pytest.raises(FileNotFoundError, match="nokit"):
        read_kit_rules(kit_path().parent / "nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        kit_path()
