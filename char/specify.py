"""Verilog specify blocks from the typical Liberty"""

import argparse
import re
import sys
from pathlib import Path

from char import libread

SLEW_INDEX = 1
LOAD_INDEX = 1
BEGIN = "  // Written by python -m char.specify"
END = "  endspecify\n"


def delays(library, cell):
    """(related pin, output, rise ns, fall ns) of every arc without a when condition at the chosen table entry."""
    found = []
    group = library.one("cell", cell)
    for pin in group.all("pin"):
        for timing in (timing for timing in pin.all("timing") if "when" not in timing.attributes):
            entries = {}
            for kind in ("cell_rise", "cell_fall"):
                index, values = timing.one(kind).table()
                entries[kind] = values[SLEW_INDEX, LOAD_INDEX]
            found.append((timing.attributes["related_pin"], pin.name, entries["cell_rise"], entries["cell_fall"]))
    if not found:
        raise libread.LibertyError(f"cell {cell} has no timing arc")
    return found


def block(library, cell, source):
    slews = library.one("lu_table_template").complex["index_1"][0].split(",")
    lines = [f"{BEGIN} from {source}; do not edit.",
             f"  // Each delay is the table entry at input slew index {SLEW_INDEX} ({float(slews[SLEW_INDEX]):g} ns)",
             f"  // and load index {LOAD_INDEX} of the output's own load axis, counted from 0.",
             "  specify"]
    for related, output, rise, fall in delays(library, cell):
        lines.append(f"    ({related} => {output}) = ({rise:.4f}, {fall:.4f});")
    return "\n".join(lines) + "\n" + END


def rewrite(text, new_block):
    """The Verilog text with its specify block replaced, or added before endmodule."""
    start = text.find(BEGIN)
    if start >= 0:
        end = text.find(END, start)
        if end < 0:
            raise ValueError("a specify block has no endspecify")
        return text[:start] + new_block + text[end + len(END):]
    end = text.rfind("endmodule")
    if end < 0:
        raise ValueError("no endmodule")
    return text[:end] + "\n" + new_block + text[end:]


def read_specify(text):
    """(related, output) -> (rise, fall) of a Verilog specify block."""
    found = {}
    for match in re.finditer(r"\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(([-0-9.]+),\s*([-0-9.]+)\)\s*;", text):
        found[match.group(1), match.group(2)] = (float(match.group(3)), float(match.group(4)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.specify", description="Write specify blocks.")
    parser.add_argument("--liberty", default="lib/padl_typ_1p20V_25C.lib")
    parser.add_argument("verilog", nargs="+", help="cells/<function>/<cell>.v, named after its cell")
    arguments = parser.parse_args(argv)
    try:
        library = libread.read(arguments.liberty)
        for path in map(Path, arguments.verilog):
            path.write_text(rewrite(path.read_text(), block(library, path.stem, arguments.liberty)))
            print(f"specify: wrote {path}")
    except (OSError, ValueError) as error:
        print(f"specify: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
