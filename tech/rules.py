# SG13G2 layout rules

import json
import os
import re
from pathlib import Path
from typing import NamedTuple

KIT_NAME = "ihp-sg13g2"
DBU = 0.001


class Rule(NamedTuple):
    name: str
    value: float
    section: str
    text: str


class KitEntry(NamedTuple):
    source: str
    value: float | None
    section: str | None


# Rule table
# Values in um, areas in um2. Sections follow the SG13G2 Layout Rules.
_TABLE = [
    ("grid", 0.005, "3.1", "drawing grid"),

    ("NW.a", 0.62, "5.1", "NWell width"),
    ("NW.b", 0.62, "5.1", "NWell space or notch, same net"),
    ("NW.c", 0.31, "5.1", "NWell enclosure of P+Activ"),
    ("NW.d", 0.31, "5.1", "NWell space to external N+Activ"),
    ("NW.e", 0.24, "5.1", "NWell enclosure of NWell tie N+Activ"),
    ("NW.f", 0.24, "5.1", "NWell space to substrate tie P+Activ"),

    ("Act.a", 0.15, "5.5", "Activ width"),
    ("Act.b", 0.21, "5.5", "Activ space or notch"),
    ("Act.c", 0.23, "5.5", "Activ source and drain extension"),
    ("Act.d", 0.122, "5.5", "Activ area"),

    ("Gat.a", 0.13, "5.8", "GatPoly width"),
    ("Gat.a1", 0.13, "5.8", "GatPoly width, 1.2 V NFET channel"),
    ("Gat.a2", 0.13, "5.8", "GatPoly width, 1.2 V PFET channel"),
    ("Gat.b", 0.18, "5.8", "GatPoly space or notch"),
    ("Gat.c", 0.18, "5.8", "GatPoly end cap over Activ"),
    ("Gat.d", 0.07, "5.8", "GatPoly space to Activ"),
    ("Gat.e", 0.09, "5.8", "GatPoly area"),

    ("pSD.a", 0.31, "5.10", "pSD width"),
    ("pSD.b", 0.31, "5.10", "pSD space or notch"),
    ("pSD.c", 0.18, "5.10", "pSD enclosure of P+Activ in NWell"),
    ("pSD.c1", 0.03, "5.10", "pSD enclosure of P+Activ in PWell"),
    ("pSD.d", 0.18, "5.10", "pSD space to N+Activ in PWell"),
    ("pSD.d1", 0.03, "5.10", "pSD space to N+Activ in NWell"),
    ("pSD.e", 0.30, "5.10", "pSD overlap of Activ, abutted substrate tie"),
    ("pSD.f", 0.30, "5.10", "Activ extension over pSD, abutted NWell tie"),
    ("pSD.g", 0.09, "5.10", "Activ area of an abutted tie"),
    ("pSD.i", 0.30, "5.10", "pSD enclosure of PFET gate"),
    ("pSD.j", 0.30, "5.10", "pSD space to NFET gate"),
    ("pSD.k", 0.25, "5.10", "pSD area"),

    ("Cnt.a", 0.16, "5.14", "Cont width, exact"),
    ("Cnt.b", 0.18, "5.14", "Cont space"),
    ("Cnt.c", 0.07, "5.14", "Activ enclosure of Cont"),
    ("Cnt.d", 0.07, "5.14", "GatPoly enclosure of Cont"),
    ("Cnt.e", 0.14, "5.14", "Cont on GatPoly space to Activ"),
    ("Cnt.f", 0.11, "5.14", "Cont on Activ space to GatPoly"),
    ("Cnt.g1", 0.09, "5.14", "pSD space to Cont on nSD-Activ"),
    ("Cnt.g2", 0.09, "5.14", "pSD overlap of Cont on pSD-Activ"),

    ("M1.a", 0.16, "5.16", "Metal1 width"),
    ("M1.b", 0.18, "5.16", "Metal1 space or notch"),
    ("M1.c", 0.0, "5.16", "Metal1 enclosure of Cont"),
    ("M1.c1", 0.05, "5.16", "Metal1 endcap enclosure of Cont"),
    ("M1.d", 0.09, "5.16", "Metal1 area"),
    ("M1.e", 0.22, "5.16", "Metal1 space beside a line over 0.3 wide, run over 1.0"),

    ("M2.a", 0.20, "5.17", "Metal2 width"),
    ("M2.b", 0.21, "5.17", "Metal2 space or notch"),
    ("M2.c", 0.005, "5.17", "Metal2 enclosure of Via1"),
    ("M2.c1", 0.05, "5.17", "Metal2 endcap enclosure of Via1"),
    ("M2.d", 0.144, "5.17", "Metal2 area"),

    ("V1.a", 0.19, "5.19", "Via1 width, exact"),
    ("V1.b", 0.22, "5.19", "Via1 space"),
    ("V1.c", 0.01, "5.19", "Metal1 enclosure of Via1"),
    ("V1.c1", 0.05, "5.19", "Metal1 endcap enclosure of Via1"),
]

RULES = {name: Rule(name, value, section, text) for name, value, section, text in _TABLE}
GRID = RULES["grid"].value


def um(name):
    try:
        return RULES[name].value
    except KeyError:
        raise KeyError(f"unknown layout rule {name!r}, not in tech.rules.RULES") from None


# Layers
# prBoundary uses the boundary purpose of the kit cells, which the deck does not read.
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}


# Kit files
DRC_DIR = Path("libs.tech/klayout/tech/drc")
RULE_JSON = DRC_DIR / "rule_decks/sg13g2_tech_default.json"
RULE_DOCS = [DRC_DIR / "docs" / name for name in ("main_rules.md", "extra_rules.md", "precheck_rules.md")]
LAYER_DECK = DRC_DIR / "rule_decks/layers_def.drc"


def kit_path(name=KIT_NAME):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the PDK cannot be found")
    path = Path(root) / name
    if not path.is_dir():
        raise FileNotFoundError(f"PDK {name!r} not found: no directory {path}")
    return path


def _read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"kit file missing: {path}")
    return path.read_text(encoding="utf-8")


# JSON rule table
def json_rule_names(key):
    # Expand generic keys: the deck stores Metal(n) and Via(n) rules once for all n.
    if key.startswith("Mn_"):
        return [f"M{n}.{key[3:].replace('_', '.')}" for n in range(2, 6)]
    if key.startswith("Vn_"):
        return [f"V{n}.{key[3:].replace('_', '.')}" for n in range(2, 5)]
    return [key.replace("_", ".")]


def read_json_rules(path):
    try:
        table = json.loads(_read_text(path))["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: no readable drc_rules table ({error})") from None

    values = {}
    for key, value in table.items():
        if value == "No value":
            value = None
        elif isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{path}: rule {key} has no numeric value: {value!r}")
        for name in json_rule_names(key):
            values[name] = None if value is None else float(value)
    return values


# Markdown rule tables
_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_.]*$")
_NUMBER = re.compile(r"^\d+(\.\d+)?$")
_EXTENT = re.compile(r"^\d+(\.\d+)? x \d+(\.\d+)?$")
_SECTION = re.compile(r"^(\d+(?:\.\d+)*)\.?\s+\S")


def parse_doc_value(text):
    if _NUMBER.match(text):
        return float(text)
    # Keep no scalar for a missing value or a two-sided extent such as "400 x 400".
    if text == "-" or _EXTENT.match(text):
        return None
    raise ValueError(f"unreadable rule value {text!r}")


def read_doc_table(path):
    rules = {}
    rows = 0
    for number, line in enumerate(_read_text(path).splitlines(), 1):
        where = f"{path}:{number}"
        if not line.strip():
            continue
        if not line.startswith("|"):
            raise ValueError(f"{where}: not a table row: {line!r}")

        # Split cells
        cells = [cell.strip() for cell in line.split("|")[1:]]
        if cells and cells[-1] == "":
            cells.pop()
        if len(cells) != 3:
            raise ValueError(f"{where}: expected 3 cells, found {len(cells)}")
        rows += 1
        name, description, value = cells

        # Check header and rule
        if rows == 1:
            if name != "Rule":
                raise ValueError(f"{where}: table header missing")
            continue
        if rows == 2:
            if not all(set(cell) == {"-"} for cell in cells):
                raise ValueError(f"{where}: header separator missing")
            continue
        if not _NAME.match(name):
            raise ValueError(f"{where}: bad rule name {name!r}")
        if name in rules:
            raise ValueError(f"{where}: rule {name} listed twice")

        # Take section from the description
        section = None
        match = _SECTION.match(description)
        if match:
            section = match.group(1)
        try:
            rules[name] = (parse_doc_value(value), section)
        except ValueError as error:
            raise ValueError(f"{where}: {error}") from None

    if rows < 2:
        raise ValueError(f"{path}: no rule table")
    return rules


# Kit rules
def read_rule_tables(json_path, doc_paths):
    kit = {}
    for name, value in read_json_rules(json_path).items():
        kit.setdefault(name, []).append(KitEntry(Path(json_path).name, value, None))
    for path in doc_paths:
        for name, (value, section) in read_doc_table(path).items():
            kit.setdefault(name, []).append(KitEntry(Path(path).name, value, section))
    return kit


def read_kit_rules(kit_root):
    kit_root = Path(kit_root)
    if not kit_root.is_dir():
        raise FileNotFoundError(f"PDK not found: no directory {kit_root}")
    return read_rule_tables(kit_root / RULE_JSON, [kit_root / path for path in RULE_DOCS])


def family_sections(kit):
    families = {}
    for name, entries in kit.items():
        if name.count(".") != 1:
            continue
        for entry in entries:
            if entry.section:
                families.setdefault(name.split(".")[0], set()).add(entry.section)
    return families


def compare_rules(rules, kit):
    problems = []
    families = family_sections(kit)
    for name, rule in rules.items():
        entries = kit.get(name)
        if not entries:
            problems.append(f"{name}: not in the kit")
            continue

        # Compare values
        values = [entry for entry in entries if entry.value is not None]
        if not values:
            problems.append(f"{name}: the kit gives no value")
        for entry in values:
            if abs(entry.value - rule.value) > 1e-9:
                problems.append(f"{name}: value {rule.value} differs from {entry.value} in {entry.source}")

        # Compare sections
        for entry in entries:
            if entry.section and entry.section != rule.section:
                problems.append(f"{name}: section {rule.section} differs from {entry.section} in {entry.source}")
        family = families.get(name.split(".")[0])
        if family and rule.section not in family:
            problems.append(f"{name}: section {rule.section} is not the kit's {'/'.join(sorted(family))}")
    return problems


# Kit layers
_LAYER_LINE = re.compile(r"^(\w+)\s*=\s*(?:get_polygons|labels)\((\d+),\s*(\d+)\)\s*$")


def read_deck_layers(path):
    layers = {}
    for number, line in enumerate(_read_text(path).splitlines(), 1):
        if not re.match(r"^\w+\s*=\s*(get_polygons|labels)\(", line):
            continue
        match = _LAYER_LINE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: unreadable layer line {line!r}")
        name, layer, datatype = match.groups()
        layers[name] = (int(layer), int(datatype))
    if not layers:
        raise ValueError(f"{path}: no layer definitions")
    return layers


def deck_layer_name(name):
    base, _, purpose = name.partition(".")
    return f"{base.lower()}_{purpose or 'drw'}"
