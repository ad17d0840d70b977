"""Netlist function check"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
KIT_MODELS = ("sg13g2_udp.v", "sg13g2_stdcell.v")
SUMMARY = re.compile(r"FUNCTION (?:PASS vectors=(\d+)|FAIL \S.*)")

# Icarus ignores the ifnone edge paths of the kit models and says so once for each, on every run.
KIT_NOTE = "sorry: ifnone with an edge-sensitive path is not supported."


class FunctionError(Exception):
    pass


def say(text):
    print(text, flush=True)


def verdict(lines):
    """True for a passing summary line, False for a failing one; FunctionError unless there is exactly one."""
    summaries = [line.strip() for line in lines if line.startswith("FUNCTION")]
    if len(summaries) != 1:
        raise FunctionError(f"expected one FUNCTION summary line, found {len(summaries)}")
    match = SUMMARY.fullmatch(summaries[0])
    if not match:
        raise FunctionError(f"cannot read summary line {summaries[0]!r}")
    if match.group(1) is not None and int(match.group(1)) == 0:
        raise FunctionError("summary passes no vectors")
    return match.group(1) is not None


def execute(command, cwd=None):
    """Exit status and output lines of a tool, printed as they come."""
    say("function: " + " ".join(map(str, command)))
    tool = Path(command[0]).name
    process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, errors="replace")
    lines, hidden = [], 0
    for line in process.stdout:
        line = line.rstrip("\n")
        lines.append(line)
        if KIT_NOTE in line:
            hidden += 1
        else:
            say(line)
    status = process.wait()
    if hidden:
        say(f"function: {hidden} notes on ifnone edge paths hidden")
    if status < 0:
        raise FunctionError(f"{tool} was killed by signal {-status}")
    return status, lines


def sources(arguments):
    """Testbench, models and netlist in compile order, each checked to exist."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FunctionError("PDK_ROOT is not set")
    padl = sorted(ROOT.glob("cells/*/padl_*.v"))
    if not padl:
        raise FunctionError(f"no PADL models in {ROOT / 'cells'}")

    # Keep the netlist last, so that it takes the timescale of the models before it.
    files = [Path(arguments.testbench), *padl, *(Path(pdk) / KIT / name for name in KIT_MODELS),
             *map(Path, arguments.model), Path(arguments.netlist)]
    for path in files:
        if not path.is_file():
            raise FunctionError(f"{path} is missing")
    return files


def check(arguments):
    """True when the testbench passes the netlist."""
    files = sources(arguments)
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    for name, path in tools.items():
        if path is None:
            raise FunctionError(f"{name} is not on the PATH")
    build = Path(arguments.output).resolve()
    build.mkdir(parents=True, exist_ok=True)
    program = build / f"{arguments.top}.vvp"
    program.unlink(missing_ok=True)

    # compile
    command = [tools["iverilog"], "-g2012", "-s", arguments.top, "-o", program]
    command += ["-gspecify"] if arguments.specify else []
    command += [f"-D{define}" for define in arguments.define]
    status, _ = execute(command + [path.resolve() for path in files])
    if status != 0 or not program.is_file():
        raise FunctionError(f"iverilog failed with status {status}")

    # simulate
    status, lines = execute([tools["vvp"], "-n", program], cwd=build)
    (build / "simulation.txt").write_text("\n".join(lines) + "\n")
    if status != 0:
        raise FunctionError(f"vvp failed with status {status}")
    return verdict(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="function.py", description="Simulate a netlist against its testbench.")
    parser.add_argument("netlist")
    parser.add_argument("--testbench", required=True)
    parser.add_argument("--top", required=True, help="testbench module")
    parser.add_argument("--model", action="append", default=[], help="further cell model, may be repeated")
    parser.add_argument("--define", action="append", default=[], help="NAME=VALUE for iverilog, may be repeated")
    parser.add_argument("--specify", action="store_true", help="apply the specify delays of the models")
    parser.add_argument("-o", "--output", required=True, help="build folder")
    arguments = parser.parse_args(argv)
    try:
        passed = check(arguments)
    except (FunctionError, OSError) as error:
        print(f"function: {error}", file=sys.stderr)
        return 2
    say(f"function: {arguments.netlist} {'passes' if passed else 'fails'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
