"""Routed block report"""

import argparse
import json
import math
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

SECTIONS = ["run", "libcells", "path", "adder", "group", "slew", "area", "padl_pins", "end"]

# Sections of a worst path through the outputs of one kind of cell: the cell name prefix, the kind
# in the singular and plural, and the heading in the written report
THROUGH = {
    "adder": ("padl_fa_", "full adder", "full adders", "Adder path"),
    "group": ("padl_ccs_", "carry-select multiplexer", "carry-select multiplexers", "CCS group path"),
}
SLEW_ROW = re.compile(r"(\S+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+) \(VIOLATED\)")


class ReportError(ValueError):
    pass


def say(text):
    print(text, flush=True)


def sections(text, source):
    """Lines of each section of a raw report from flow/report.tcl."""
    found, name = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise ReportError(f"{source}:{number}: section {name} appears twice")
            found[name] = []
        elif name is None:
            raise ReportError(f"{source}:{number}: text before the first section")
        elif line.strip():
            found[name].append((number, line))
    if list(found) != SECTIONS:
        raise ReportError(f"{source}: sections {list(found)}, expected {SECTIONS}")
    return found


def number(text, source, line):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ReportError(f"{source}:{line}: {text!r} is not a finite number")
    return value


def arrival(text, source, line):
    """An arrival in ns, or None where OpenSTA gives the pin none (an infinite one)."""
    return None if text in ("INF", "-INF") else number(text, source, line)


def read_checks(lines, source, what):
    """The checks of a report_checks -format json section, each with its figures and points."""
    try:
        checks = json.loads("\n".join(line for _, line in lines))["checks"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{source}: cannot read the {what}: {error}") from None
    if not isinstance(checks, list) or not all(isinstance(check, dict) for check in checks):
        raise ReportError(f"{source}: cannot read the {what}: checks is not a list of checks")
    if len(checks) > 1:
        raise ReportError(f"{source}: expected at most one {what}, found {len(checks)}")
    for check in checks:
        points = check.get("source_path")
        if any(key not in check for key in ("startpoint", "endpoint", "data_arrival_time", "slack")) or not points \
                or any(key not in point for point in points for key in ("pin", "arrival", "slew")):
            raise ReportError(f"{source}: the {what} lacks a point or a figure")
    return checks


def slew_violations(lines, source):
    """Pin, limit, slew and slack of every max_slew violation."""
    found = []
    for line_number, line in lines:
        match = SLEW_ROW.fullmatch(line.strip())
        if match:
            pin, limit, slew, slack = match.groups()
            found.append((pin, float(limit), float(slew), float(slack)))
        elif line.strip() not in ("max slew", "") and not line.startswith(("Pin ", "----")):
            raise ReportError(f"{source}:{line_number}: cannot read slew line {line!r}")
    return found


def read_corner(path):
    """One corner's figures from its raw report."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"report {path} is missing")
    source = str(path)
    found = sections(path.read_text(), source)

    # run
    run = {}
    for _, line in found["run"]:
        key, _, value = line.partition(" ")
        run.setdefault(key, []).append(value)
    if "corner" not in run:
        raise ReportError(f"{source}: the run section names no corner")

    # critical path
    checks = read_checks(found["path"], source, "critical path")
    if len(checks) != 1:
        raise ReportError(f"{source}: expected one critical path, found {len(checks)}")

    # Paths through full adders and through carry-select multiplexers, None in a block without
    # one. OpenSTA writes no check where no timed path passes through one, which judge() fails.
    through = {}
    for name in THROUGH:
        lines = [line.strip() for _, line in found[name]]
        through[name] = None if lines == ["none"] else read_checks(found[name], source, f"{name} path")

    # area
    area = [line.split() for _, line in found["area"]]
    if len(area) != 1 or len(area[0]) != 2 or area[0][0] != "cell_area_um2":
        raise ReportError(f"{source}: cannot read the area section")

    # PADL pins
    pins, marks = {}, {}
    for line_number, line in found["padl_pins"]:
        fields = line.split()
        if len(fields) != 7 or fields[5] not in ("0", "1") or fields[6] not in ("0", "1", "-"):
            raise ReportError(f"{source}:{line_number}: cannot read pin line {line!r}")
        name, cell, direction, rise, fall, instance_mark, net_mark = fields
        pins[name] = (cell, direction, arrival(rise, source, line_number), arrival(fall, source, line_number))
        marks[name] = (instance_mark == "1", {"1": True, "0": False, "-": None}[net_mark])

    return {
        "source": source,
        "corner": run["corner"][0],
        "run": run,
        "libcells": [line.strip() for _, line in found["libcells"]],
        "check": checks[0],
        "path": checks[0]["source_path"],
        "adder": through["adder"],
        "group": through["group"],
        "slew": slew_violations(found["slew"], source),
        "area": number(area[0][1], source, found["area"][0][0]),
        "pins": pins,
        "marks": marks,
    }


def pair_skews(pins):
    """Arrival difference of each PADL input pair, for a rising and a falling true rail."""
    skews = []
    for name, (cell, direction, rise, fall) in sorted(pins.items()):
        complement = pins.get(name + "_N")
        if direction != "input" or complement is None or complement[1] != "input":
            continue
        instance, _, pin = name.rpartition("/")
        if None in (rise, fall, complement[2], complement[3]):
            continue
        skews.append((instance, pin, abs(rise - complement[3]), abs(fall - complement[2])))
    return skews


def worst_skew(skews):
    """The pair and edge with the largest arrival difference."""
    worst = None
    for instance, pin, rising, falling in skews:
        for edge, value in (("rising", rising), ("falling", falling)):
            if worst is None or value > worst[3]:
                worst = (instance, pin, edge, value)
    return worst


def unmarked(pins, marks):
    """PADL instances without dont_touch, and pins of a rail pair whose net is without it."""
    found = sorted({name.rpartition("/")[0] for name, (instance, _) in marks.items() if not instance})
    for name, (_, net) in sorted(marks.items()):
        base = name[:-2] if name.endswith("_N") else name
        if net is False and base in pins and base + "_N" in pins:
            found.append(name)
    return found


def judge(corner):
    """Faults of one corner: no PADL Liberty, no PADL cell on the critical path, no timed path through the
    full adders or carry-select multiplexers of the block, an untimed or unmarked PADL pin, a slow PADL input."""
    faults = []
    name = corner["corner"]
    if not any(cell.startswith("padl_") for cell in corner["libcells"]):
        faults.append(f"{name}: OpenROAD holds no padl_* library cell, so PADL arcs are missing from timing")
    # A port's point names the top module as its cell, and the top may be named padl_*
    if not any(cell.startswith("padl_") for _, cell in cells_on_path(corner)):
        faults.append(f"{name}: the critical path holds no PADL instance")
    for section, (prefix, kind, kinds, _) in THROUGH.items():
        present = any(cell.startswith(prefix) for cell, *_ in corner["pins"].values())
        if corner[section] is None and present:
            faults.append(f"{name}: the block holds {kinds}, and the {section} section names none")
        elif corner[section] == []:
            faults.append(f"{name}: no timed path passes through a {kind}")
        elif corner[section] and not through_cells(corner[section][0]["source_path"], section):
            faults.append(f"{name}: the {section} path holds no {kind}")
    untimed = [pin for pin, (_, direction, rise, fall) in corner["pins"].items() if None in (rise, fall)]
    if untimed:
        faults.append(f"{name}: {len(untimed)} PADL pins have no arrival, for example {untimed[0]}")
    loose = unmarked(corner["pins"], corner["marks"])
    if loose:
        faults.append(f"{name}: {len(loose)} PADL instances or pair nets are not dont_touch, for example {loose[0]}")
    for pin, limit, slew, slack in corner["slew"]:
        if corner["pins"].get(pin, ("", ""))[1] == "input":
            faults.append(f"{name}: slew {slew} ns at PADL input {pin} is over its limit {limit} ns")
    return faults


def path_rows(points):
    rows = ["| Pin | Cell | Arrival (ns) | Slew (ns) |", "|---|---|---|---|"]
    for point in points:
        rows.append(f"| `{point['pin']}` | {point.get('cell', '')} | "
                    f"{point['arrival'] * 1e9:.3f} | {point['slew'] * 1e9:.3f} |")
    return rows


def cells_on(points):
    seen = []
    for point in points:
        instance = point.get("instance", "")
        if instance and (instance, point.get("cell", "")) not in seen:
            seen.append((instance, point.get("cell", "")))
    return seen


def cells_on_path(corner):
    return cells_on(corner["path"])


def through_cells(points, section):
    """Instances on a path of the kind of cell that a section's path passes through."""
    return [name for name, cell in cells_on(points) if cell.startswith(THROUGH[section][0])]


def full_adders_on(points):
    return through_cells(points, "adder")


def through_lines(corner, section):
    """A section of one corner in the written report."""
    _, kind, kinds, heading = THROUGH[section]
    lines = ["", f"## {heading}, {corner['corner']}", ""]
    if corner[section] is None:
        return lines + [f"The block holds no {kind}."]
    if not corner[section]:
        return lines + [f"No timed path passes through a {kind}."]
    check = corner[section][0]
    points = check["source_path"]
    count = len(through_cells(points, section))
    lines += [f"Worst path through a {kind}: `{check['startpoint']}` to `{check['endpoint']}`, arrival "
              f"{check['data_arrival_time'] * 1e9:.3f} ns, slack {check['slack'] * 1e9:.3f} ns, "
              f"{count} {kind if count == 1 else kinds} on it.", ""]
    lines += path_rows(points)
    return lines + ["", "Cells on it: " + ", ".join(f"`{name}` ({cell})" for name, cell in cells_on(points))]


def through_summary(corner, section):
    """A section of one corner in a few words, for the progress line."""
    _, kind, kinds, _ = THROUGH[section]
    if corner[section] is None:
        return f"no {kind}"
    if not corner[section]:
        return f"no {section} path"
    return f"{len(through_cells(corner[section][0]['source_path'], section))} {kinds} on the {section} path"


def run_name():
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                                check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "outside git"
    return f"{commit}, {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC"


def write(corners, faults, block, path, run, skew_corner):
    lines = [f"# {block}, routed", "",
             f"Generated by `python flow/blockreport.py` from the reports that `flow/report.tcl` wrote on the "
             f"routed block (run of commit {run}); do not edit. Each corner was timed by "
             f"OpenROAD {corners[0]['run'].get('openroad', ['?'])[0]} on `{corners[0]['run']['odb'][0]}` "
             f"with `{corners[0]['run']['spef'][0]}`, reading only that corner's Liberty files.", "",
             "| Corner | Critical path | Arrival (ns) | Slack (ns) | PADL instances on it | Cell area (um2) "
             "| Slew violations |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners:
        check = corner["check"]
        padl = sum(cell.startswith("padl_") for _, cell in cells_on_path(corner))
        lines.append(f"| {corner['corner']} | `{check['startpoint']}` to `{check['endpoint']}` | "
                     f"{check['data_arrival_time'] * 1e9:.3f} | {check['slack'] * 1e9:.3f} | {padl} | "
                     f"{corner['area']:.1f} | {len(corner['slew'])} |")
    for corner in corners:
        lines += ["", f"## Critical path, {corner['corner']}", "",
                  "Liberty: " + ", ".join(f"`{lib}`" for lib in corner["run"].get("liberty", [])), ""]
        lines += path_rows(corner["path"])
        lines += ["", "Cells on it: " + ", ".join(f"`{name}` ({cell})" for name, cell in cells_on_path(corner))]
        lines += ["", f"Slew violations, {corner['corner']}: "
                  + ("none." if not corner["slew"] else "")]
        if corner["slew"]:
            lines += ["", "| Pin | Limit (ns) | Slew (ns) | Slack (ns) |", "|---|---|---|---|"]
            lines += [f"| `{pin}` | {limit} | {slew} | {slack} |" for pin, limit, slew, slack in corner["slew"]]
    for section in THROUGH:
        for corner in corners:
            lines += through_lines(corner, section)
    for corner in (corner for corner in corners if corner["corner"] == skew_corner):
        skews = pair_skews(corner["pins"])
        worst = worst_skew(skews)
        lines += ["", f"## Rail arrival difference, {corner['corner']}", "",
                  "The latest arrival of each rail of every PADL input pair, compared for a rising true rail "
                  "(with its complement falling) and a falling one.", ""]
        if worst:
            lines += [f"Worst: {worst[3] * 1e3:.1f} ps at `{worst[0]}` {worst[1]}/{worst[1]}_N, {worst[2]}.", ""]
        lines += ["| Instance | Pair | Rising (ps) | Falling (ps) |", "|---|---|---|---|"]
        lines += [f"| `{instance}` | {pin}/{pin}_N | {rising * 1e3:.1f} | {falling * 1e3:.1f} |"
                  for instance, pin, rising, falling in skews]
    lines += ["", "## Verdict", ""]
    lines += [f"- FAIL {fault}" for fault in faults] or ["- PASS: PADL Liberty in OpenROAD, a PADL instance on "
                                                         "every critical path, a timed path through the full adders "
                                                         "and through the carry-select multiplexers where the block "
                                                         "has them, no slew violation at a PADL input"]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blockreport.py", description="Report and judge a routed PADL block.")
    parser.add_argument("reports", nargs="+", help="raw report of one corner from flow/report.tcl")
    parser.add_argument("--block", required=True)
    parser.add_argument("--skew-corner", required=True, help="corner of the rail arrival table")
    parser.add_argument("-o", "--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        corners = [read_corner(path) for path in arguments.reports]
    except ReportError as error:
        print(f"blockreport: {error}", file=sys.stderr)
        return 2

    names = [corner["corner"] for corner in corners]
    if arguments.skew_corner not in names or len(set(names)) != len(names):
        print(f"blockreport: corners {names} must differ and include {arguments.skew_corner}", file=sys.stderr)
        return 2

    faults = []
    for corner in corners:
        found = judge(corner)
        paths = ", ".join(through_summary(corner, section) for section in THROUGH)
        say(f"blockreport: {corner['corner']}: {len(corner['libcells'])} PADL library cells, "
            f"{len(cells_on_path(corner))} cells on the critical path, {paths}, {len(corner['slew'])} slew "
            f"violations, {len(found)} faults")
        faults += found
    write(corners, faults, arguments.block, arguments.output, run_name(), arguments.skew_corner)
    for fault in faults:
        say(f"blockreport: FAIL {fault}")
    say(f"blockreport: wrote {arguments.output}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
