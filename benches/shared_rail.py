"""Shared-rail bench figures"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import libread  # noqa: E402

CELL = "padl_xor2_1"
OUTPUT = "X"
RELATED = "A"
DRIVES = (1, 4)
COUNTS = (1, 2, 3, 4, 8)
STATES = (0, 1)
EDGES = ("rise", "fall")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.I)
FIGURE = re.compile(r"^\s*(delay_\w+)\s*=\s*(\S*)")


class BenchError(Exception):
    pass


def progress(text):
    print(f"shared_rail: {text}", file=sys.stderr, flush=True)


def spice_number(text):
    """A SPICE number with its scale suffix, in base units."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def deck_parameters(deck, names):
    """Values of plain .param assignments of the deck."""
    found = {}
    for line in Path(deck).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)(?=\s|$)", line[len(".param"):]):
                found[name.lower()] = value
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{deck} has no plain .param {name}")
        try:
            values[name] = spice_number(found[name])
        except ValueError as error:
            raise BenchError(f"{deck}: .param {name}: {error}") from None
    return values


def ratio_limit(limits):
    """The delay ratio limit of a shared data rail, from the .param line of the benches' limits."""
    path = Path(limits)
    if not path.is_file():
        raise BenchError(f"limits {path} are missing")
    found = re.findall(r"^\.param\s+data_ratio_max\s*=\s*([0-9.]+)\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise BenchError(f"{path} has no single line .param data_ratio_max=<value>")
    return float(found[0])


def read_delays(run_log):
    """Delay of every splitter drive, count, state and edge, in seconds, from the deck's output."""
    path = Path(run_log)
    if not path.is_file():
        raise BenchError(f"run log {path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{path}: cannot read {line.strip()!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{path}: {name} is {text}, not a delay")
        if name in found:
            raise BenchError(f"{path}: {name} is printed twice")
        found[name] = value
    delays = {}
    for drive in DRIVES:
        for count in COUNTS:
            for state in STATES:
                for edge in EDGES:
                    name = f"delay_bufinv_{drive}_n{count}_b{state}_{edge}"
                    if name not in found:
                        raise BenchError(f"{path}: no value printed for {name}")
                    delays[drive, count, state, edge] = found[name]
    return delays


def bracket(axis, x):
    """Start of the segment of the axis that STA uses at x; the end segments extrapolate."""
    if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
        raise BenchError(f"table index {list(axis)} does not rise over two points or more")
    for i in range(len(axis) - 2, 0, -1):
        if x >= axis[i]:
            return i
    return 0


def interpolate(index, values, x, y):
    """Bilinear value of a table at (x, y), as STA reads it."""
    i, j = bracket(index[0], x), bracket(index[1], y)
    tx = (x - index[0][i]) / (index[0][i + 1] - index[0][i])
    ty = (y - index[1][j]) / (index[1][j + 1] - index[1][j])
    return ((1 - tx) * (1 - ty) * values[i][j] + tx * (1 - ty) * values[i + 1][j]
            + (1 - tx) * ty * values[i][j + 1] + tx * ty * values[i + 1][j + 1])


def library_units(library):
    """Seconds per time unit and farads per capacitance unit of a library."""
    time = library.attributes.get("time_unit", "")
    load = library.complex.get("capacitive_load_unit", [])
    try:
        seconds = spice_number(re.sub(r"s$", "", time))
        farads = float(load[0]) * SCALES[load[1].lower().removesuffix("f")]
    except (ValueError, IndexError, KeyError):
        raise BenchError(f"library {library.name}: cannot read time_unit {time!r} "
                         f"or capacitive_load_unit {load}") from None
    return seconds, farads


def table_axes(library, table):
    """Slew and load indices and values of a delay table, whose template must order them so."""
    template = library.one("lu_table_template", table.name)
    variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    if variables != ("input_net_transition", "total_output_net_capacitance"):
        raise BenchError(f"template {table.name} has variables {variables}, not slew and load")
    index, values = table.table()
    if len(index) != 2:
        raise BenchError(f"{table.kind} ({table.name}) has no index_1 and index_2 of its own")
    return [list(axis) for axis in index], values.tolist()


def liberty_delays(path, slew, load):
    """cell_rise and cell_fall of the arc in seconds, at a slew in seconds and a load in farads."""
    try:
        library = libread.read(path)
        seconds, farads = library_units(library)
        pin = library.one("cell", CELL).one("pin", OUTPUT)
        # Take the default arc, which holds the slowest side state; an arc of one side state has a when.
        arcs = [arc for arc in pin.all("timing")
                if arc.attributes.get("related_pin") == RELATED and "when" not in arc.attributes]
        if len(arcs) != 1:
            raise BenchError(f"{path}: {CELL} pin {OUTPUT} has {len(arcs)} timing arcs from {RELATED} without when")
        delays = {}
        for edge in EDGES:
            index, values = table_axes(library, arcs[0].one(f"cell_{edge}"))
            x, y = slew / seconds, load / farads
            if not (index[0][0] <= x <= index[0][-1] and index[1][0] <= y <= index[1][-1]):
                progress(f"cell_{edge}: ({x:g}, {y:g}) lies outside the table, extrapolated")
            delays[edge] = interpolate(index, values, x, y) * seconds
    except (libread.LibertyError, KeyError) as error:
        raise BenchError(f"{path}: {error}") from None
    for edge, value in delays.items():
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{path}: cell_{edge} of {CELL} {RELATED} to {OUTPUT} reads {value:g} s")
    return delays


def ratios(delays, table, drive):
    """Worst delay over the table's, over both states and both edges, for every count on one splitter drive."""
    return {count: max(delays[drive, count, state, edge] / table[edge] for state in STATES for edge in EDGES)
            for count in COUNTS}


def fanout(worst, limit):
    """Largest count up to which every ratio stays within the limit; 0 when the first does not."""
    largest = 0
    for count in COUNTS:
        if worst[count] > limit:
            break
        largest = count
    return largest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="shared_rail.py", description="Shared-rail delay ratios and data fan-out.")
    parser.add_argument("--run-log", help="default: $SIGNOFF_DIR/run.log")
    parser.add_argument("--liberty", help="default: build/lib/padl_$SIGNOFF_CORNER.lib")
    parser.add_argument("--deck", default=str(ROOT / "benches" / "shared_rail.sp"))
    parser.add_argument("--limits", default=str(ROOT / "benches" / "limits.sp"))
    arguments = parser.parse_args(argv)
    try:
        run_log = arguments.run_log
        if run_log is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise BenchError("SIGNOFF_DIR is not set and no --run-log was given")
            run_log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        liberty = arguments.liberty
        if liberty is None:
            if not os.environ.get("SIGNOFF_CORNER"):
                raise BenchError("SIGNOFF_CORNER is not set and no --liberty was given")
            liberty = ROOT / "build" / "lib" / f"padl_{os.environ['SIGNOFF_CORNER']}.lib"

        # read the limit, the bench point and the deck's delays
        limit = ratio_limit(arguments.limits)
        point = deck_parameters(arguments.deck, ("slew", "load"))
        delays = read_delays(run_log)
        progress(f"read {len(delays)} delays from {run_log}")

        # look up the Liberty at the bench point
        table = liberty_delays(liberty, point["slew"], point["load"])
        progress(f"{Path(liberty).name}: {CELL} {RELATED} to {OUTPUT} at {point['slew'] * 1e9:g} ns and "
                 f"{point['load'] * 1e12:g} pF: rise {table['rise'] * 1e9:.4f} ns, fall {table['fall'] * 1e9:.4f} ns")
    except (BenchError, OSError) as error:
        print(f"shared_rail: {error}", file=sys.stderr)
        return 1

    progress(f"worst ratio of each count against the limit of {limit:g}")
    for drive in DRIVES:
        worst = ratios(delays, table, drive)
        for count in COUNTS:
            print(f"ratio_bufinv_{drive}_n{count} = {worst[count]:.4f}")
        print(f"fanout_bufinv_{drive} = {fanout(worst, limit)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
