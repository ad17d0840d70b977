"""Tables against a fine-step characterisation"""

import argparse
import json
import sys
from pathlib import Path

import numpy

from char.characterise import excess, side_key

KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def arcs_of(result, corner):
    """Arcs of one corner keyed by output, input group and side state."""
    found = {}
    for arc in result["corners"][corner]["arcs"]:
        key = (arc["output"], "/".join(arc["group"]), side_key(arc["side"]) if arc.get("side") else "default")
        if key in found:
            raise ValueError(f"{result['cell']} {corner}: arc {key} is given twice")
        found[key] = arc
    return found


def compare(result, fine):
    """Every delay and transition entry of a characterisation against a fine-step characterisation of the same
    cell on the same grid. Returns a summary of each corner and the entries outside the arcs tolerance."""
    if result["cell"] != fine["cell"]:
        raise ValueError(f"{result['cell']} is compared with {fine['cell']}")
    if result["slews"] != fine["slews"] or result["loads"] != fine["loads"]:
        raise ValueError(f"{result['cell']}: the two characterisations have different grids")
    summary, failures = {}, []
    for corner in result["corners"]:
        if corner not in fine["corners"]:
            raise ValueError(f"{result['cell']}: the fine characterisation has no corner {corner}")
        ours, reference = arcs_of(result, corner), arcs_of(fine, corner)
        for key in sorted(set(ours) ^ set(reference)):
            failures.append(f"{corner} {'/'.join(key)}: only the {'table' if key in ours else 'fine'} step "
                            f"gives this arc")
        entries, worst = 0, None
        for key in sorted(set(ours) & set(reference)):
            for kind in KINDS:
                if (kind in ours[key]["tables"]) != (kind in reference[key]["tables"]):
                    failures.append(f"{corner} {'/'.join(key)} {kind}: only one step gives this table")
                    continue
                if kind not in ours[key]["tables"]:
                    continue
                values = numpy.array(ours[key]["tables"][kind], dtype=float)
                fine_values = numpy.array(reference[key]["tables"][kind], dtype=float)
                if values.shape != fine_values.shape or values.size == 0:
                    raise ValueError(f"{corner} {'/'.join(key)} {kind}: tables of shape {values.shape} "
                                     f"and {fine_values.shape}")
                for index in numpy.ndindex(values.shape):
                    entries += 1
                    value, fine_value = values[index], fine_values[index]
                    found = excess(value, fine_value)
                    where = (found, f"{corner} {'/'.join(key)} {kind}{list(index)}: {value * 1000:.2f} ps against "
                                    f"{fine_value * 1000:.2f} ps at the fine step "
                                    f"({(value - fine_value) / fine_value * 100:+.2f}%)")
                    if worst is None or found > worst[0]:
                        worst = where
                    if found > 1:
                        failures.append(where[1])
        if not entries:
            raise ValueError(f"{result['cell']} {corner}: no table entry to compare")
        summary[corner] = {"entries": entries, "worst_excess": worst[0], "worst": worst[1]}
    return summary, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.stepcheck",
                                     description="Compare the tables of a characterisation with a fine-step one.")
    parser.add_argument("result", help="characterisation at the table step, build/char/CELL.json")
    parser.add_argument("fine", help="characterisation of the same cell at the fine step")
    arguments = parser.parse_args(argv)
    try:
        result = json.loads(Path(arguments.result).read_text())
        fine = json.loads(Path(arguments.fine).read_text())
        summary, failures = compare(result, fine)
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"stepcheck: {error}", file=sys.stderr)
        return 1
    for corner, found in summary.items():
        print(f"stepcheck: {result['cell']} {corner}: {found['entries']} entries, worst at "
              f"{found['worst_excess']:.2f} of the tolerance, {found['worst']}")
    for failure in failures:
        print(f"stepcheck: FAIL {result['cell']} {failure}")
    print(f"stepcheck: {'FAIL' if failures else 'PASS'} {result['cell']}, {len(failures)} entries or arcs outside")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
