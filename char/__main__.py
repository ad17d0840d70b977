"""Characterise cells into JSON"""

import argparse
import json
import os
import re
import sys
import tomllib
from pathlib import Path

from char.characterise import Cell, characterise
from char.spice import SimulationError

KIT_LIBERTY = "{root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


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
    text = Path(liberty).read_text()
    start = text.find(f"cell ({name})")
    if start < 0:
        raise ValueError(f"{liberty} has no cell {name}")
    end = text.find("\n  cell (", start + 1)
    body = text[start:end if end > 0 else len(text)]
    area = float(re.search(r"area : ([0-9.]+);", body).group(1))
    functions, caps = {}, {}
    for match in re.finditer(r'pin \((\w+)\) \{\s*direction : "output";\s*function : "([^"]+)";'
                             r'.*?max_capacitance : ([0-9.]+);', body, re.S):
        functions[match.group(1)] = match.group(2)
        caps[match.group(1)] = float(match.group(3))
    if not functions:
        raise ValueError(f"{liberty}: cell {name} has no output with a function")
    return functions, area, caps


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char", description="Characterise one cell at both corners.")
    parser.add_argument("cell")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--netlist", help="default: build/extracted/CELL.spice")
    parser.add_argument("--config", default="signoff/padl.toml")
    parser.add_argument("--lef", default="build/lef/padl.lef")
    parser.add_argument("--kit-liberty", default=None)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", help="run folders; default: build/char/CELL")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    kit_liberty = arguments.kit_liberty or KIT_LIBERTY.format(root=os.environ.get("PDK_ROOT", ""))
    netlist = arguments.netlist or f"build/extracted/{arguments.cell}.spice"
    folder = arguments.folder or f"build/char/{arguments.cell}"
    try:
        cell, skew_limit = describe(arguments.cell, netlist, arguments.config, arguments.lef, kit_liberty)
        print(f"char: {cell.name}: inputs {' '.join(cell.inputs)}, outputs {' '.join(cell.outputs)}, "
              f"{len(cell.conditions)} arc conditions, {arguments.jobs} jobs", flush=True)
        result = characterise(cell, folder, arguments.jobs, skew_limit)
    except (OSError, ValueError, SimulationError) as error:
        print(f"char: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(json.dumps(result, indent=1) + "\n")
    for corner, runs in result["runs"].items():
        print(f"char: {cell.name} {corner}: {runs['count']} runs, {runs['cpu_s']:.1f} s CPU", flush=True)
    print(f"char: wrote {arguments.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
