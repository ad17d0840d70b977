"""Characterise one cell into JSON"""

import argparse
import json
import sys
from pathlib import Path

from char.cells import describe
from char.characterise import Runner, characterise
from char.spice import SimulationError, kit_liberty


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
    parser.add_argument("--fine-from", metavar="RESULT",
                        help="simulate at the fine reference step, on the grid of an earlier result of the cell")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    netlist = arguments.netlist or f"build/extracted/{arguments.cell}.spice"
    folder = arguments.folder or f"build/char/{arguments.cell}"
    try:
        kit = arguments.kit_liberty or kit_liberty("typ_1p20V_25C")
        cell, skew_limit = describe(arguments.cell, netlist, arguments.config, arguments.lef, kit)
        print(f"char: {cell.name}: inputs {' '.join(cell.inputs)}, outputs {' '.join(cell.outputs)}, "
              f"{len(cell.conditions)} arc conditions, {arguments.jobs} jobs", flush=True)
        runner = None
        if arguments.fine_from:
            earlier = json.loads(Path(arguments.fine_from).read_text())
            if earlier.get("cell") != cell.name:
                raise ValueError(f"{arguments.fine_from} is no result of {cell.name}")
            cell.max_capacitance = earlier["max_capacitance"]
            runner = Runner(folder, arguments.jobs, fine=True)
        result = characterise(cell, folder, arguments.jobs, skew_limit, runner)
    except (OSError, ValueError, KeyError, SimulationError) as error:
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
