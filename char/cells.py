"""Cells to characterise"""

import re
import tomllib
from pathlib import Path

from char import libread
from char.characterise import Cell

def function_folder(name):
    """cells/<function>/ of a PADL cell named padl_<function>_<drive>."""
    match = re.fullmatch(r"padl_([a-z0-9]+)_(\d+)", name)
    if not match:
        raise ValueError(f"{name} is not a PADL cell name")
    return Path("cells") / match.group(1)


def config_legal(config, name):
    """The legal expression of a cell in the sign-off configuration."""
    data = tomllib.loads(Path(config).read_text())
    legal = data.get("library", {}).get("legal")
    for entry in data.get("cell", []):
        if entry.get("name") == name and "legal" in entry:
            legal = entry["legal"]
    return legal


def rail_skew_limit(limits):
    """The rail-skew limit in ps, from the .param line of the benches' limits."""
    found = re.findall(r"^\.param\s+rail_skew_max\s*=\s*([0-9.]+)p\s*$", Path(limits).read_text(), re.M)
    if len(found) != 1:
        raise ValueError(f"{limits} has no single line .param rail_skew_max=<value>p")
    return float(found[0])


def lef_area(lef, name):
    """Width times height of a macro in a LEF file."""
    text = Path(lef).read_text()
    match = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.S | re.M)
    if not match:
        raise ValueError(f"{lef} has no macro {name}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.M)
    if not size:
        raise ValueError(f"{lef}: macro {name} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def kit_cell(liberty, name):
    """Functions, area and max_capacitance of a kit cell, read from the kit's Liberty."""
    cell = libread.read(liberty).one("cell", name)
    functions, caps = {}, {}
    for pin in cell.all("pin"):
        if pin.attributes.get("direction") == "output" and "function" in pin.attributes:
            functions[pin.name] = pin.attributes["function"]
            caps[pin.name] = pin.number("max_capacitance")
    if not functions:
        raise ValueError(f"{liberty}: cell {name} has no output with a function")
    return functions, cell.number("area"), caps


def describe(name, netlist, config, lef, kit_liberty, limits="benches/limits.sp"):
    if name.startswith("sg13g2_"):
        functions, area, caps = kit_cell(kit_liberty, name)
        return Cell(name, netlist, functions, area=area, max_capacitance=caps), None
    description = tomllib.loads((function_folder(name) / "cell.toml").read_text())
    if name not in description:
        raise ValueError(f"{function_folder(name) / 'cell.toml'} has no table [{name}]")
    cell = Cell(name, netlist, description[name]["function"], legal=config_legal(config, name),
                area=lef_area(lef, name))
    return cell, rail_skew_limit(limits)
