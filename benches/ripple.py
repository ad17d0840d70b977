"""Kit ripple of the chain bench"""

import argparse
import dataclasses
import os
import re
import shutil
import subprocess
import sys
import tempfile
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import chain  # noqa: E402
from char import libread, logic  # noqa: E402

RTL = ROOT / "benches" / "ripple8.v"
SCRIPT = ROOT / "benches" / "ripple8.tcl"
DECK = ROOT / "benches" / "chain.sp"
KIT_CDL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
TOP = "ripple8"
BITS = 8
PREFIX = "kr"
CARRY_IN = "c0"
DRIVERS = {CARRY_IN: ("chain_in", "sg13g2_buf_1"), "a": ("side", "sg13g2_buf_1"), "b": ("side", "sg13g2_inv_1")}
BEGIN = "* begin of the kit ripple, written by benches/ripple.py"
END = "* end of the kit ripple"
PORT = re.compile(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;\s*$")
INSTANCE = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\(([^;]*)\)\s*;", re.M)
CONNECTION = re.compile(r"\.(\w+)\(\s*([\w\[\]]+)\s*\)")


class RippleError(Exception):
    pass


def progress(text):
    print(f"ripple: {text}", file=sys.stderr, flush=True)


def run(command, folder, environment=None):
    """Run a tool in the folder; a missing tool or a failed run fails."""
    if shutil.which(command[0]) is None:
        raise RippleError(f"{command[0]} is not on the PATH")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
    if done.returncode != 0:
        raise RippleError(f"{command[0]} ended with status {done.returncode}: {(done.stderr or done.stdout).strip()[-300:]}")
    return done


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RippleError("PDK_ROOT is not set")
    return Path(root)


# netlist

@dataclasses.dataclass
class Netlist:
    inputs: list
    outputs: list
    instances: dict

    def driver(self, net):
        """Instance and pin that drive a net; None for an input port."""
        if net in self.inputs:
            return None
        found = [(name, pin) for name, (cell, pins, outputs) in self.instances.items() for pin in outputs if pins[pin] == net]
        if len(found) != 1:
            raise RippleError(f"net {net} has {len(found)} drivers")
        return found[0]

    def fanout(self, net):
        """Every net that a change of the given net can reach, itself included."""
        reached, waiting = {net}, [net]
        while waiting:
            current = waiting.pop()
            for cell, pins, outputs in self.instances.values():
                if any(pins[pin] == current for pin in pins if pin not in outputs):
                    for pin in outputs:
                        if pins[pin] not in reached:
                            reached.add(pins[pin])
                            waiting.append(pins[pin])
        return reached


def bits(name, high, low):
    if high is None:
        return [name]
    high, low = int(high), int(low)
    return [f"{name}[{i}]" for i in range(min(high, low), max(high, low) + 1)]


def read_netlist(path, cells):
    """Ports and instances of the mapped module; any statement other than a port, wire or kit instance fails."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", Path(path).read_text(), flags=re.S)
    match = re.search(rf"\bmodule\s+{TOP}\s*\([^)]*\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise RippleError(f"{path} has no module {TOP}")
    body = match[1]
    inputs, outputs, instances = [], [], {}
    for found in INSTANCE.finditer(body):
        cell, name, connections = found[1], found[2].lstrip("\\"), found[3]
        if cell not in cells:
            raise RippleError(f"{path}: {name} is an instance of {cell}, which is no kit cell")
        pins = dict(CONNECTION.findall(connections))
        directions = cells[cell]["pins"]
        if set(pins) != set(directions):
            raise RippleError(f"{path}: {name} connects {' '.join(sorted(pins))}, but {cell} has {' '.join(sorted(directions))}")
        instances[name] = (cell, pins, [pin for pin, direction in directions.items() if direction == "output"])
    for statement in INSTANCE.sub("", body).split(";"):
        if not statement.strip():
            continue
        if port := PORT.match(statement + ";"):
            (inputs if port[1] == "input" else outputs).extend(bits(port[4], port[2], port[3]))
        elif not re.fullmatch(r"\s*wire\s+(\[\d+:\d+\]\s+)?\w+\s*", statement):
            raise RippleError(f"{path}: cannot read {statement.strip()!r}")
    if not instances:
        raise RippleError(f"{path} has no instance")
    return Netlist(inputs, outputs, instances)


def kit_cells(liberty):
    """Pin directions and output functions of every combinational kit cell."""
    try:
        library = libread.read(liberty)
    except (OSError, libread.LibertyError) as error:
        raise RippleError(f"{liberty}: {error}") from None
    cells = {}
    for cell in library.all("cell"):
        pins = {pin.name: pin.attributes.get("direction") for pin in cell.all("pin")}
        functions = {pin.name: logic.Expression(pin.attributes["function"].strip('"'))
                     for pin in cell.all("pin") if pin.attributes.get("direction") == "output" and "function" in pin.attributes}
        if functions and set(pins.values()) <= {"input", "output"}:
            cells[cell.name] = {"pins": pins, "functions": functions}
    return cells


def port_orders(cdl, names):
    """Port order of each named kit cell in the kit's CDL, which is the order of the netlists that signoff extracts."""
    orders = {}
    for words in (line.split() for line in Path(cdl).read_text().splitlines()):
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] in names:
            orders[words[1]] = words[2:]
    missing = sorted(set(names) - set(orders))
    if missing:
        raise RippleError(f"{cdl} has no subcircuit {', '.join(missing)}")
    return orders


# logic

def evaluate(netlist, cells, values):
    """Level of every net for the given input levels."""
    levels = dict(values)
    waiting = dict(netlist.instances)
    while waiting:
        ready = [name for name, (cell, pins, outputs) in waiting.items()
                 if all(pins[pin] in levels for pin in pins if pin not in outputs)]
        if not ready:
            raise RippleError(f"the netlist has a loop through {', '.join(sorted(waiting))}")
        for name in ready:
            cell, pins, outputs = waiting.pop(name)
            inputs = {pin: levels[net] for pin, net in pins.items() if pin not in outputs}
            for pin in outputs:
                levels[pins[pin]] = cells[cell]["functions"][pin](inputs)
    return levels


def vector(side, carry):
    """Every a at the side level and every b at its complement, so that every bit propagates."""
    values = {f"a[{i}]": side for i in range(BITS)}
    values |= {f"b[{i}]": 1 - side for i in range(BITS)}
    values[CARRY_IN] = carry
    return values


def sensitise(netlist, cells, stages):
    """Levels of every net after a rising carry at each side level; fails unless each level holds the path.

    Every side input of a gate on the path must lie outside the fan-out of the carry input, so that it is
    held, and the gate's output must follow its path input at the levels where it is held.
    """
    cone = netlist.fanout(CARRY_IN)
    levels = {}
    for side in (0, 1):
        low, high = (evaluate(netlist, cells, vector(side, carry)) for carry in (0, 1))
        for name, pin in stages:
            cell, pins, outputs = netlist.instances[name]
            for other, net in pins.items():
                if other != pin and other not in outputs and net in cone:
                    raise RippleError(f"{name}/{other} is on {net}, which the carry input reaches, so the path is not held")
            if len(outputs) != 1 or low[pins[outputs[0]]] == high[pins[outputs[0]]]:
                raise RippleError(f"at side level {side} the output of {name} does not follow its {pin}")
        levels[side] = high
    return levels


# OpenSTA

def sta_script(netlist_path, liberty, netlist, slew, load):
    """Commands that report the worst path from the carry input, with the deck's drivers and loads."""
    lines = [f"read_liberty {liberty}", f"read_verilog {netlist_path}", f"link_design {TOP}"]
    for port in netlist.inputs:
        group = CARRY_IN if port == CARRY_IN else port.split("[")[0]
        cell = DRIVERS[group][1]
        pin = "X" if cell.startswith("sg13g2_buf") else "Y"
        lines.append(f"set_driving_cell -lib_cell {cell} -pin {pin} -input_transition_rise {slew:.6g} "
                     f"-input_transition_fall {slew:.6g} [get_ports {{{port}}}]")
    lines.append(f"set_load {load:.6g} [all_outputs]")
    lines.append('puts "chain case ripple"')
    lines.append(f"report_checks -unconstrained -from [get_ports {CARRY_IN}] -format full -fields {{slew cap input_pins}} -digits 6")
    return "\n".join(lines) + "\n"


def critical_path(netlist_path, liberty, netlist, scope, folder):
    """The gates of OpenSTA's worst path from the carry input as (instance, input pin), and its end port."""
    seconds, farads, _, _ = chain.library_facts(liberty)
    script = Path(folder) / f"{Path(liberty).stem}.tcl"
    script.write_text(sta_script(netlist_path, liberty, netlist, scope["slew"] / seconds, scope["load"] / farads))
    done = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder)
    if done.stderr.strip():
        raise RippleError(f"OpenSTA printed on stderr for {script}: {done.stderr.strip()[:300]}")
    try:
        path = chain.read_paths(done.stdout)["ripple"]
    except (chain.BenchError, KeyError) as error:
        raise RippleError(f"OpenSTA's path from {CARRY_IN}: {error}") from None
    pins = list(path)
    if len(pins) < 3 or pins[0] != CARRY_IN or "/" in pins[-1] or pins[-1] not in netlist.outputs:
        raise RippleError(f"OpenSTA's path runs {' '.join(pins)}, not from {CARRY_IN} to an output")
    stages = [tuple(pin.split("/")) for pin in pins[1:-1:2]]
    for (name, pin), output in zip(stages, pins[2:-1:2]):
        if output.split("/")[0] != name or pin in netlist.instances[name][2]:
            raise RippleError(f"OpenSTA's path enters {name} at {pin} and leaves at {output}")
    return stages, pins[-1], path[pins[-1]].time * seconds


# deck

def node(net):
    """Deck node of a net of the mapped module."""
    if match := re.fullmatch(r"(\w+)\[(\d+)\]", net):
        return f"{PREFIX}_{match[1]}{match[2]}"
    if match := re.fullmatch(r"_(\d+)_", net):
        return f"{PREFIX}_n{match[1]}"
    if re.fullmatch(r"[a-z]\w*", net):
        return f"{PREFIX}_{net}"
    raise RippleError(f"cannot name the net {net}")


def instance(name):
    if match := re.fullmatch(r"_(\d+)_", name):
        return f"X{PREFIX.upper()}_G{match[1]}"
    raise RippleError(f"cannot name the instance {name}")


def section(netlist, orders, stages, end, levels, delays, starts):
    """Deck lines of the kit ripple, and the measure lines of its control block."""
    path = ", ".join(f"{instance(name)} {netlist.instances[name][0]} {pin}" for name, pin in stages)
    about = ("The eight-bit ripple RTL (benches/ripple8.v) mapped onto kit cells by benches/ripple8.tcl, each gate with the "
             "number that Yosys gave it. Every a is on its own sg13g2_buf_1 and every b on its own sg13g2_inv_1 from the side "
             "level, so every bit propagates, c0 is on sg13g2_buf_1 from the chain input, and every output carries the end "
             f"load. OpenSTA's worst path from c0, with these drivers, ends at {end} at both corners ({delays}). It runs "
             f"through {path}. No side input of these gates lies in the fan-out of c0, so each is held at either side level.")
    lines = [BEGIN, *textwrap.wrap(about, 100, initial_indent="* ", subsequent_indent="* ")]

    # drivers of the inputs
    for port in netlist.inputs:
        group = CARRY_IN if port == CARRY_IN else port.split("[")[0]
        source, cell = DRIVERS[group]
        pins = {"A": source, "VDD": "vdd", "VSS": "0"} | {pin: node(port) for pin in orders[cell] if pin in ("X", "Y")}
        lines.append(f"X{node(port).upper()} {' '.join(pins[pin] for pin in orders[cell])} {cell}")

    # gates in the order of the mapped netlist
    for name, (cell, pins, _) in netlist.instances.items():
        nodes = [node(pins[pin]) if pin in pins else {"VDD": "vdd", "VSS": "0"}[pin] for pin in orders[cell]]
        lines.append(f"{instance(name)} {' '.join(nodes)} {cell}")

    # loads
    for port in netlist.outputs:
        lines.append(f"C{node(port).upper()} {node(port)} 0 {{load}}")
    lines.append(END)

    # measures from the carry input to the path's end, after each input edge at each side level
    measures = [BEGIN]
    for side in (0, 1):
        for edge in chain.EDGES:
            start = starts[f"{edge}{side}"]
            after = levels[side][end] if edge == "rise" else 1 - levels[side][end]
            measures.append(f"meas tran {PREFIX}_s{side}_{edge} trig v({node(CARRY_IN)}) val=$&half td={start} {edge}=1 "
                            f"targ v({node(end)}) val=$&half td={start} {'rise' if after else 'fall'}=1")
    measures.append(END)
    return lines, measures


def replace(text, blocks):
    """The deck with each block between the markers, in order, replaced."""
    parts = re.split(rf"^{re.escape(BEGIN)}\n.*?^{re.escape(END)}\n", text, flags=re.S | re.M)
    if len(parts) != len(blocks) + 1:
        raise RippleError(f"the deck has {len(parts) - 1} blocks between {BEGIN!r} and {END!r}, not {len(blocks)}")
    result = parts[0]
    for block, rest in zip(blocks, parts[1:]):
        result += "\n".join(block) + "\n" + rest
    return result


def generate(deck_path, folder):
    """The deck's text with the kit ripple written afresh."""
    folder = Path(folder)
    root = kit_root()
    if not os.environ.get("FLOW_HOME"):
        raise RippleError("FLOW_HOME is not set")
    deck = chain.read_deck(deck_path)
    scope = deck.scope()
    starts = {name: deck.parameters.get(name) for name in ("rise0", "fall0", "rise1", "fall1")}
    if not all(value and re.fullmatch(r"[0-9.]+[pn]", value) for value in starts.values()):
        raise RippleError(f"{deck_path} does not set rise0, fall0, rise1 and fall1 to plain times")

    # map the RTL onto the kit
    mapped = folder / f"{TOP}_kit.v"
    environment = dict(os.environ, RIPPLE_RTL=str(RTL), RIPPLE_NETLIST=str(mapped))
    run(["yosys", "-q", "-c", str(SCRIPT), "-l", str(folder / "yosys.log")], folder, environment)
    liberties = {corner: root / chain.KIT_LIBERTY.format(corner=corner) for corner in CORNERS}
    cells = kit_cells(liberties[CORNERS[0]])
    netlist = read_netlist(mapped, cells)
    progress(f"mapped {TOP} onto {len(netlist.instances)} kit cells")

    # the worst path from the carry input, which must be the same at both corners
    found = {corner: critical_path(mapped, liberties[corner], netlist, scope, folder) for corner in CORNERS}
    (stages, end, _), (other, other_end, _) = found.values()
    if (stages, end) != (other, other_end):
        raise RippleError(f"the worst path from {CARRY_IN} ends at {end} at {CORNERS[0]} and at {other_end} at {CORNERS[1]}")
    delays = " and ".join(f"{delay * 1e12:.0f} ps at {corner}" for corner, (_, _, delay) in found.items())
    progress(f"worst path from {CARRY_IN} to {end}: {len(stages)} gates, {delays}")

    # levels that hold the path, and the deck's blocks
    levels = sensitise(netlist, cells, stages)
    orders = port_orders(root / KIT_CDL, {cell for cell, _, _ in netlist.instances.values()} | {cell for _, cell in DRIVERS.values()})
    lines, measures = section(netlist, orders, stages, end, levels, delays, starts)
    return replace(Path(deck_path).read_text(), [lines, measures])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ripple.py", description="Write the kit ripple into the chain bench's deck.")
    parser.add_argument("--deck", default=str(DECK))
    parser.add_argument("--check", action="store_true", help="fail unless the deck already holds what would be written")
    parser.add_argument("--work", help="folder for Yosys's and OpenSTA's files, default: a temporary folder")
    arguments = parser.parse_args(argv)
    try:
        work = Path(arguments.work or tempfile.mkdtemp(prefix="ripple_"))
        work.mkdir(parents=True, exist_ok=True)
        text = generate(arguments.deck, work)
        if arguments.check:
            if text != Path(arguments.deck).read_text():
                raise RippleError(f"{arguments.deck} does not hold the kit ripple that benches/ripple.py writes; run it")
            progress(f"{arguments.deck} holds the kit ripple as written")
        else:
            Path(arguments.deck).write_text(text)
            progress(f"wrote the kit ripple into {arguments.deck}")
    except (RippleError, chain.BenchError, OSError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
