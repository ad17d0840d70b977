"""Characteriser against the kit's Liberty"""

import argparse
import sys
import time
from pathlib import Path

import numpy

from char import libread
from char.cells import describe
from char.characterise import characterise
from char.liberty import when
from char.spice import CORNERS, SimulationError, kit_liberty

MEDIAN_PCT = 10.0
POINT_PCT = 25.0
ORDER_PCT = 20.0
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def errors(ours, kit):
    """Error of our table against the kit's at every point, in percent of the kit's value."""
    ours, kit = numpy.asarray(ours, dtype=float), numpy.asarray(kit, dtype=float)
    if ours.shape != kit.shape or ours.size == 0:
        raise ValueError(f"tables of shape {ours.shape} and {kit.shape} cannot be compared")
    if not numpy.all(numpy.isfinite(ours)) or not numpy.all(numpy.isfinite(kit)) or numpy.any(kit <= 0):
        raise ValueError("a table holds a value that is not a positive number")
    return (ours - kit) / kit * 100


def misordered(ours_rise, ours_fall, kit_rise, kit_fall):
    """Points where the kit's rise and fall differ by more than ORDER_PCT and ours are ordered the other way."""
    ours_rise, ours_fall = numpy.asarray(ours_rise), numpy.asarray(ours_fall)
    kit_rise, kit_fall = numpy.asarray(kit_rise), numpy.asarray(kit_fall)
    apart = numpy.abs(kit_rise - kit_fall) > ORDER_PCT / 100 * numpy.minimum(kit_rise, kit_fall)
    flipped = numpy.sign(ours_rise - ours_fall) != numpy.sign(kit_rise - kit_fall)
    return [tuple(int(i) for i in index) for index in numpy.argwhere(apart & flipped)]


def judge(tables, typical):
    """Failures of one corner: tables maps (arc, kind) to (ours, kit). The median bound holds at the typical corner."""
    failures, every = [], []
    for (arc, kind), (ours, kit) in tables.items():
        found = errors(ours, kit)
        every.append(found.ravel())
        worst = numpy.unravel_index(numpy.argmax(numpy.abs(found)), found.shape)
        if abs(found[worst]) > POINT_PCT:
            failures.append(f"{arc} {kind}: {found[worst]:+.1f}% at slew index {worst[0]}, load index {worst[1]}")
    if not every:
        raise ValueError("no table to compare")
    median = float(numpy.median(numpy.abs(numpy.concatenate(every))))
    if typical and median > MEDIAN_PCT:
        failures.append(f"median error {median:.1f}% is over {MEDIAN_PCT:g}%")
    for arc in {arc for arc, _ in tables}:
        for rise, fall in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
            if (arc, rise) in tables and (arc, fall) in tables:
                for index in misordered(tables[arc, rise][0], tables[arc, fall][0],
                                        tables[arc, rise][1], tables[arc, fall][1]):
                    failures.append(f"{arc} {rise} and {fall} are ordered against the kit at {index}")
    return median, failures


def check_index(index, slews, loads, name):
    """Fails a kit table whose slew or load index is not ours."""
    for axis, (label, ours) in enumerate((("slews", slews), ("loads", loads))):
        if len(index[axis]) != len(ours) or not numpy.allclose(index[axis], ours, rtol=1e-4):
            raise ValueError(f"{name}: our {label} differ from the kit's index")


def kit_tables(liberty, cell, result, corner):
    """Our tables and the kit's of every arc of a cell at one corner, matched by related pin and when condition.

    Returns the tables, keyed by (arc, kind), and the failures: an arc that only one side has, or a timing
    sense that differs from the kit's.
    """
    group = liberty.one("cell", cell)
    found, failures, written = {}, [], set()
    for arc in result["corners"][corner]["arcs"]:
        pin = group.one("pin", arc["output"])
        condition = when(arc["side"]) if arc.get("side") else None
        for related in arc["group"]:
            name = f"{related}->{arc['output']}" + (f" when {condition}" if condition else "")
            written.add((arc["output"], related, condition))
            timing = [t for t in pin.all("timing")
                      if t.attributes.get("related_pin") == related and t.attributes.get("when") == condition]
            if len(timing) != 1:
                failures.append(f"{name}: the kit's Liberty has {len(timing)} such arcs")
                continue
            if timing[0].attributes.get("timing_sense") != arc["senses"][related]:
                failures.append(f"{name}: our sense {arc['senses'][related]} is the kit's "
                                f"{timing[0].attributes.get('timing_sense')}")

            # Compare a default arc beside when arcs with the largest value of the kit's when arcs at each point,
            # because the kit's default arc is a copy of one of them, while ours is the slowest state.
            states = [t for t in pin.all("timing")
                      if t.attributes.get("related_pin") == related and "when" in t.attributes]
            sources = states if not condition and states else timing
            for kind in KINDS:
                if kind in arc["tables"]:
                    tables = [source.one(kind).table() for source in sources]
                    for index, _ in tables:
                        check_index(index, result["slews"], result["loads"][arc["output"]], f"{cell} {name} {kind}")
                    found[name, kind] = (arc["tables"][kind], numpy.max([values for _, values in tables], axis=0))
    for pin in group.all("pin"):
        for timing in pin.all("timing"):
            key = (pin.name, timing.attributes.get("related_pin"), timing.attributes.get("when"))
            if key not in written:
                failures.append(f"{key[1]}->{key[0]}" + (f" when {key[2]}" if key[2] else "")
                                + ": the kit's arc has none of ours")
    return found, failures


def print_tables(corner, tables):
    print(f"kitcompare: {corner}, our table less the kit's, in percent of the kit's (rows: slews, columns: loads)")
    for (arc, kind), (ours, kit) in sorted(tables.items()):
        print(f"  {arc} {kind}")
        for row in errors(ours, kit):
            print("    " + " ".join(f"{value:+6.1f}" for value in row))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.kitcompare")
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="default: build/extracted/CELL.spice")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    status = 0
    try:
        netlist = arguments.netlist or f"build/extracted/{arguments.cell}.spice"
        cell, _ = describe(arguments.cell, netlist, None, None, kit_liberty("typ_1p20V_25C"))
        start = time.process_time()
        result = characterise(cell, Path("build/char") / arguments.cell, arguments.jobs)
        own = time.process_time() - start
        cpu = sum(found["cpu_s"] for found in result["runs"].values())
        runs = sum(found["count"] for found in result["runs"].values())
        print(f"kitcompare: {cell.name} took {runs} runs and {cpu:.1f} s of ngspice CPU "
              f"({own:.1f} s in Python) at both corners")
        for corner in CORNERS:
            liberty = libread.read(kit_liberty(corner))
            tables, unmatched = kit_tables(liberty, cell.name, result, corner)
            print_tables(corner, tables)
            median, failures = judge(tables, corner == "typ_1p20V_25C")
            failures = unmatched + failures
            print(f"kitcompare: {corner}: median error {median:.1f}%, {len(failures)} failures")
            for failure in failures:
                print(f"kitcompare: FAIL {corner} {failure}")
            status = status or (1 if failures else 0)
    except (OSError, ValueError, SimulationError) as error:
        print(f"kitcompare: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    print(f"kitcompare: {'FAIL' if status else 'PASS'} {arguments.cell}")
    return status


if __name__ == "__main__":
    sys.exit(main())
