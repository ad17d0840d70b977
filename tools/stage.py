#!/usr/bin/env python3
"""Stage timer"""

import re
import resource
import subprocess
import sys
import time
from pathlib import Path

LOG = Path("build/stages.txt")
LINE = re.compile(r"^(\S+)\s+wall\s+([0-9.]+) s\s+cpu\s+([0-9.]+) s\s+2-core\s+([0-9.]+) s\s+exit\s+(-?\d+)$")


def two_core(wall, cpu):
    """Time of a stage on two cores: the larger of its wall time and half its CPU time."""
    return max(wall, cpu / 2)


def record(name, wall, cpu, status):
    return f"{name:<12} wall {wall:8.1f} s  cpu {cpu:8.1f} s  2-core {two_core(wall, cpu):8.1f} s  exit {status}"


def run(name, command, log=LOG):
    print(f"stage {name}: {' '.join(command)}", flush=True)
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        status = subprocess.call(command)
    except OSError as error:
        print(f"stage {name}: {error}", flush=True)
        status = 127
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    line = record(name, wall, cpu, status)
    print(f"stage {line}", flush=True)
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("a") as handle:
        handle.write(line + "\n")
    return status


def summary(log=LOG):
    """Print every stage and the total 2-core time; an unreadable log fails."""
    lines = log.read_text().splitlines()
    if not lines:
        raise ValueError(f"{log} holds no stage")
    total = 0.0
    for number, line in enumerate(lines, 1):
        match = LINE.match(line)
        if not match:
            raise ValueError(f"{log}:{number}: cannot read {line!r}")
        total += float(match.group(4))
        print(line)
    print(f"total 2-core time {total:.1f} s ({total / 60:.1f} min)")
    return total


def main(arguments):
    if arguments[:1] == ["--summary"]:
        try:
            summary(Path(arguments[1]) if len(arguments) > 1 else LOG)
        except (OSError, ValueError) as error:
            print(f"stage: {error}", file=sys.stderr)
            return 1
        return 0
    if len(arguments) < 2:
        print("usage: stage.py NAME COMMAND [ARGUMENT ...] | stage.py --summary [LOG]", file=sys.stderr)
        return 2
    return run(arguments[0], arguments[1:])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
