"""Chain bench figures"""

import argparse
import ast
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import shared_rail  # noqa: E402
from char import libread  # noqa: E402

FIRST, LAST = 3, 6
EDGES = ("rise", "fall")
SIDE_NODE = "side"
OUTPUTS = ("X", "X_N")
INPUT = "A"
POWER_PINS = ("vdd", "vss")
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[afpnumkgt])?[a-z]*", re.I)
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S*)(?:\s+targ=\s*(\S+)\s+trig=\s*(\S+))?")


@dataclasses.dataclass(frozen=True)
class Chain:
    """A chain of the deck: its figure name, the prefix of its instances and nodes, and whether it is the kit's.

    Stage 0 is the splitter or buffer from the input, and the span runs over stages first to last. A chain is
    timed in one OpenSTA session with the other chains of its session, and compared with the chain against,
    if any. A chain whose side pins are all held at one level, sided False, is measured at no side level.
    """

    name: str
    prefix: str
    kit: bool = False
    first: int = FIRST
    last: int = LAST
    outputs: tuple = OUTPUTS
    per_bit: bool = False
    session: str = "chain_padl"
    against: str | None = "kit"
    sided: bool = True

    @property
    def sides(self):
        return (0, 1) if self.sided else (None,)

    @property
    def entry(self):
        return f"x{self.prefix}0"

    @property
    def count(self):
        return self.last - self.first + 1

    def measure(self, side, edge):
        return f"{self.prefix}_{edge}" if side is None else f"{self.prefix}_s{side}_{edge}"

    def figure(self, tool):
        """Name of the printed delay of one stage or bit in ngspice or OpenSTA."""
        if self.per_bit:
            return f"{self.name}_bit" if tool == "ngspice" else f"{self.name}_sta_bit"
        return f"{self.name}_{tool}_ps"

    def span(self, deck_nodes):
        """Nodes that the deck's measures must start and end on."""
        return f"{self.prefix}{self.first - 1}", f"{self.prefix}{self.last}"

    def sta_pins(self, timing, path):
        """Pins of OpenSTA's path at the start and the end of the span."""
        pins = [timing.stage_pin(self, path, stage) for stage in range(1, timing.stages(self) + 1)]
        return pins[self.first - 2], pins[self.last - 1]

    def ends(self, timing):
        """The loaded nodes on the outputs of the chain's last stage."""
        name = f"x{self.prefix}{timing.stages(self)}"
        pins = timing.design.pins(name)
        nodes = [pins.get(pin) for pin in self.outputs if pin in pins]
        if not nodes or any(node not in timing.design.loads for node in nodes):
            raise BenchError(f"the outputs of {name} are on {', '.join(map(str, nodes))}, not all of which carry a load")
        return nodes


@dataclasses.dataclass(frozen=True)
class Ripple(Chain):
    """The kit's own map of the eight-bit ripple RTL, spanned from its buffered carry input to the end of its worst path.

    benches/ripple.py writes it into the deck, with the measures that name the end.
    """

    first: int = 1
    last: int = 8

    @property
    def entry(self):
        return f"x{self.prefix}_c0"

    def span(self, deck_nodes):
        ends = {targ for trig, targ in deck_nodes}
        if len(ends) != 1:
            raise BenchError(f"the measures of {self.name} end on {len(ends)} nodes, not one")
        return f"{self.prefix}_c0", ends.pop()

    def sta_pins(self, timing, path):
        start, end = timing.nodes[self]
        pins = timing.design.pins(self.entry)
        output = [pin for pin, node in pins.items() if node == start]
        if len(output) != 1 or f"{self.entry}/{output[0]}" not in path or end not in path:
            raise BenchError(f"OpenSTA's path through {self.name} does not run from {start} to {end}")
        return f"{self.entry}/{output[0]}", end

    def ends(self, timing):
        end = timing.nodes[self][1]
        if end not in timing.design.loads:
            raise BenchError(f"{self.name} ends on {end}, which carries no load")
        return [end]


CHAINS = (
    Chain("select_bufinv1", "su"),
    Chain("select_bufinv4", "sb"),
    Chain("data", "da"),
    Chain("parity", "pa"),
    Chain("carry", "fc", first=3, last=8, outputs=("CO", "CO_N"), per_bit=True, against="kit_ripple"),
    Chain("ccs_data", "cd", against="ccs_select"),
    Chain("ccs_select", "cs", session="chain_select", against=None, sided=False),
    Chain("ccs_select_fanout5", "cf", session="chain_select", against=None, sided=False),
    Chain("kit", "kt", kit=True, session="chain_kit", sided=False),
    Ripple("kit_ripple", "kr", kit=True, per_bit=True, session="chain_ripple"),
)


class BenchError(Exception):
    pass


def progress(text):
    print(f"chain: {text}", file=sys.stderr, flush=True)


# deck

def evaluate(text, scope):
    """Value of a SPICE number, or of a braced expression of numbers and parameters."""
    body = text.strip()
    if body.startswith("{") and body.endswith("}"):
        body = body[1:-1]
    source = NUMBER.sub(lambda match: repr(float(match[1] + (match[2] or "")) * SCALES.get((match[3] or "").lower(), 1.0)), body)
    try:
        tree = ast.parse(source, mode="eval").body
    except SyntaxError:
        raise BenchError(f"cannot evaluate {text!r}") from None

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            return node.value
        if isinstance(node, ast.Name):
            if node.id.lower() not in scope:
                raise BenchError(f"{text!r} names {node.id}, which the deck does not set")
            return scope[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if right == 0:
                raise BenchError(f"{text!r} divides by zero")
            return left / right
        raise BenchError(f"cannot evaluate {text!r}")

    return value(tree)


@dataclasses.dataclass
class Deck:
    parameters: dict
    elements: list
    measures: list

    def scope(self):
        """Parameters in logic units, where vdd is 1."""
        values = {"vdd": 1.0}
        for name, text in self.parameters.items():
            values[name] = evaluate(text, values)
        return values


def read_deck(path):
    """Parameters and elements of a deck, and the measure lines of its control block with each foreach loop unrolled."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"deck {path} is missing")
    lines = []
    for line in path.read_text().splitlines()[1:]:
        line = re.sub(r"\s(\$|;).*", "", line).strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)

    deck, control, loop = Deck({}, [], []), False, None
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first in (".control", ".endc"):
            control = first == ".control"
        elif control and first == "foreach":
            if loop or len(words) < 3:
                raise BenchError(f"{path}: cannot read {line!r}")
            loop = (words[1], words[2:])
        elif control and first == "end":
            if not loop:
                raise BenchError(f"{path}: end without foreach")
            loop = None
        elif control:
            if first == "meas":
                deck.measures += unroll(line, loop)
        elif first == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", line[len(".param"):]):
                deck.parameters[name.lower()] = value
        elif first == ".subckt":
            # Signoff drops a deck's own copy of a library cell and simulates the extracted one, so
            # a copy here would be timed on other transistors than those that ran.
            raise BenchError(f"{path}: the deck defines its own subcircuit {words[1] if len(words) > 1 else ''}, "
                             "but the bench times only the cells that signoff supplies")
        elif first == ".end":
            break
        elif not first.startswith("."):
            deck.elements.append(element(line, path))
    if loop:
        raise BenchError(f"{path}: foreach {loop[0]} has no end")
    return deck


def unroll(line, loop):
    """A control line once for each value of the loop around it."""
    if not loop:
        return [line]
    name, values = loop
    return [re.sub(rf"\{{\${name}\}}|\${name}\b", value, line) for value in values]


def element(line, path):
    """Kind, name, nodes and cell or value of one element line."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        words = [word for word in words if "=" not in word]
        if len(words) < 3:
            raise BenchError(f"{path}: cannot read {line!r}")
        return kind, words[0].lower(), [node.lower() for node in words[1:-1]], words[-1].lower()
    if kind in "vc":
        if len(words) < 4:
            raise BenchError(f"{path}: cannot read {line!r}")
        return kind, words[0].lower(), [words[1].lower(), words[2].lower()], " ".join(words[3:])
    raise BenchError(f"{path}: {line!r} is an element that the bench cannot time")


def check_measures(deck, chains):
    """Start and end node of each chain's span; every measure of a chain spans the same nodes."""
    if not deck.measures:
        raise BenchError("the deck has no meas line")
    owners = {chain.measure(side, edge): chain for chain in chains for side in chain.sides for edge in EDGES}
    found = {}
    for line in deck.measures:
        name = re.match(r"meas\s+tran\s+(\w+)\s", line, re.I)
        trig = re.search(r"\btrig\s+v\((\w+)\)", line, re.I)
        targ = re.search(r"\btarg\s+v\((\w+)\)", line, re.I)
        if not name or not trig or not targ:
            raise BenchError(f"cannot read the deck's {line!r}")
        if name[1].lower() not in owners:
            raise BenchError(f"the deck's measure {name[1]} belongs to no chain")
        found.setdefault(owners[name[1].lower()], []).append((trig[1].lower(), targ[1].lower(), line))
    spans = {}
    for chain in chains:
        if chain not in found:
            raise BenchError(f"the deck has no measure of chain {chain.name}")
        start, end = chain.span([(trig, targ) for trig, targ, _ in found[chain]])
        for trig, targ, line in found[chain]:
            if (trig, targ) != (start, end):
                raise BenchError(f"the deck's {line!r} does not span {chain.name} from {start} to {end}")
        spans[chain] = (start, end)
    return spans


# sources and the windows between their edges

def source_points(text, scope):
    """Time and level of a DC or PWL source in logic units, as a list of points."""
    body = re.sub(r"^dc\s+", "", text.strip(), flags=re.I)
    if match := re.fullmatch(r"pwl\s*\((.*)\)", body, re.I | re.S):
        values = [evaluate(word, scope) for word in re.findall(r"\{[^}]*\}|[^\s,{}]+", match[1])]
        if len(values) < 2 or len(values) % 2 or any(b < a for a, b in zip(values[0::2], values[2::2])):
            raise BenchError(f"the source {text!r} has no rising list of times and levels")
        points = list(zip(values[0::2], values[1::2]))
    else:
        points = [(0.0, evaluate(body, scope))]
    if any(level not in (0.0, 1.0) for _, level in points):
        raise BenchError(f"the source {text!r} holds a level other than 0 and vdd")
    return points


def deck_sources(deck):
    """Points of every source from a node to ground."""
    scope = deck.scope()
    return {nodes[0]: source_points(value, scope) for kind, _, nodes, value in deck.elements if kind == "v" and nodes[1] == "0"}


def level_at(points, time):
    """Level of a source at a time, which must not fall on one of its edges."""
    level = points[0][1] if time < points[0][0] else points[-1][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            level = v0 if v0 == v1 else None
    if level is None:
        raise BenchError(f"a source is on an edge at {time:g} s")
    return int(level)


def edges(points):
    """Start, duration and direction of each edge of a source."""
    return [(t0, t1 - t0, "rise" if v1 > v0 else "fall") for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


@dataclasses.dataclass(frozen=True)
class Window:
    start: float
    end: float
    edge: str
    levels: tuple


def windows(sources, chain_input):
    """Spans between the edges of the sources, with the input's edge that opens each and the levels of the others."""
    starts = sorted({start for points in sources.values() for start, _, _ in edges(points)})
    found = []
    for i, start in enumerate(starts):
        end = starts[i + 1] if i + 1 < len(starts) else math.inf
        edge = next((direction for t, _, direction in edges(sources[chain_input]) if t == start), None)
        settled = end - 1e-15 if math.isfinite(end) else max(points[-1][0] for points in sources.values())
        levels = tuple(sorted((node, level_at(points, settled)) for node, points in sources.items() if node != chain_input))
        found.append(Window(start, end, edge, levels))
    return found


def case_window(found, side, edge):
    """The one window that the input opens with the edge while the side level is given; the first for any level."""
    matches = [window for window in found if window.edge == edge and (side is None or dict(window.levels).get(SIDE_NODE) == side)]
    if not matches or side is not None and len(matches) > 1:
        raise BenchError(f"the deck has {len(matches)} input edges that {edge} at side level {side}")
    return matches[0]


# ngspice

def read_spans(run_log, chains):
    """Value, trig and targ time in seconds of each chain's span for every side level and edge."""
    path = Path(run_log)
    if not path.is_file():
        raise BenchError(f"run log {path} is missing")
    wanted = {chain.measure(side, edge): (chain, side, edge) for chain in chains for side in chain.sides for edge in EDGES}
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = MEASURE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name = match[1].lower()
        try:
            value, targ, trig = (float(text) for text in (match[2], match[3], match[4]))
        except (TypeError, ValueError):
            raise BenchError(f"{path}: cannot read {line.strip()!r}") from None
        if not all(map(math.isfinite, (value, targ, trig))) or value <= 0:
            raise BenchError(f"{path}: {name} is {match[2]}, not a delay")
        if name in found:
            raise BenchError(f"{path}: {name} is printed twice")
        found[name] = (value, trig, targ)
    spans = {}
    for name, key in wanted.items():
        if name not in found:
            raise BenchError(f"{path}: no value printed for {name}")
        spans[key] = found[name]
    return spans


def stage_delays(spans, found):
    """Delay of one stage for each chain, side level and edge, in seconds, from spans that lie inside their window."""
    delays = {}
    for (chain, side, edge), (value, trig, targ) in spans.items():
        window = case_window(found, side, edge)
        if not window.start <= trig < targ < window.end:
            raise BenchError(f"{chain.measure(side, edge)} runs from {trig:g} s to {targ:g} s, outside the window "
                             f"of its input edge ({window.start:g} s to {window.end:g} s)")
        delays[chain, side, edge] = value / chain.count
    return delays


# netlist for OpenSTA

def subcircuit_ports(netlist):
    """Port lists of the cells in the netlist that signoff supplied."""
    path = Path(netlist)
    if not path.is_file():
        raise BenchError(f"cell netlist {path} is missing")
    cells = {}
    for words in (line.split() for line in path.read_text(errors="replace").splitlines()):
        if len(words) > 1 and words[0].lower() == ".subckt":
            cells[words[1].lower()] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise BenchError(f"cell netlist {path} has no .subckt")
    return cells


def connect(cells, instances):
    """Instances as (name, cell, {pin: node}); every cell must be in the netlist that signoff supplied."""
    leaves = []
    for _, name, nodes, cell in instances:
        if cell not in cells:
            raise BenchError(f"{name} is an instance of {cell}, which the cell netlist does not define")
        if len(cells[cell]) != len(nodes):
            raise BenchError(f"{name} has {len(nodes)} nodes, but {cell} has the ports {' '.join(cells[cell])}")
        leaves.append((name, cell, dict(zip(cells[cell], nodes))))
    return leaves


@dataclasses.dataclass
class Design:
    top: str
    verilog: str
    inputs: list
    loads: dict
    instances: list

    def pins(self, name):
        for instance, _, pins in self.instances:
            if instance == name:
                return pins
        raise BenchError(f"the deck has no instance {name}")


def design(deck, cells, sources, chains, top):
    """Verilog module of the chains' instances, with the sourced nodes as inputs and the loaded nodes as outputs."""
    prefixes = tuple(f"x{chain.prefix}" for chain in chains)
    leaves = connect(cells, [item for item in deck.elements if item[0] == "x" and item[1].startswith(prefixes)])
    scope = deck.scope()
    loads = {}
    for kind, name, nodes, value in deck.elements:
        if kind == "c":
            if nodes[1] != "0":
                raise BenchError(f"{name} lies between {nodes[0]} and {nodes[1]}, not to ground")
            loads[nodes[0]] = loads.get(nodes[0], 0.0) + evaluate(value, scope)

    # sort the signal nodes into inputs, outputs and wires
    signals = set()
    for name, cell, pins in leaves:
        for pin, node in pins.items():
            if pin.lower() in POWER_PINS:
                supply = node == "0" if pin.lower() == "vss" else node in sources and sources[node] == [(0.0, 1.0)]
                if not supply:
                    raise BenchError(f"{name} has its {pin} on {node}")
            else:
                signals.add(node)
    inputs = sorted(node for node in signals if node in sources)
    outputs = sorted(node for node in signals if node in loads and node not in sources)
    wires = sorted(signals - set(inputs) - set(outputs))
    if "0" in signals:
        raise BenchError("a signal pin is on ground; give it a source")

    lines = [f"module {top} ({', '.join(inputs + outputs)});"]
    lines += [f"  input {node};" for node in inputs]
    lines += [f"  output {node};" for node in outputs]
    lines += [f"  wire {node};" for node in wires]
    for name, cell, pins in leaves:
        connections = ", ".join(f".{pin}({node})" for pin, node in pins.items() if pin.lower() not in POWER_PINS)
        lines.append(f"  {cell} {name} ({connections});")
    lines.append("endmodule")
    return Design(top, "\n".join(lines) + "\n", inputs, {node: loads[node] for node in outputs}, leaves)


# OpenSTA

def library_facts(path):
    """Seconds per time unit, farads per capacitance unit, the share of a ramp between the slew thresholds, and the cells."""
    try:
        library = libread.read(path)
        seconds, farads = shared_rail.library_units(library)
        share = (library.number("slew_upper_threshold_pct_rise") - library.number("slew_lower_threshold_pct_rise")) / 100
    except (libread.LibertyError, shared_rail.BenchError) as error:
        raise BenchError(f"{path}: {error}") from None
    return seconds, farads, share, {cell.name for cell in library.all("cell")}


class Timing:
    """One OpenSTA session over a group of chains, with the paths that it reported."""

    def __init__(self, deck, cells, sources, chains, liberty, top, nodes):
        self.chains, self.liberty, self.nodes = chains, liberty, nodes
        self.design = design(deck, cells, sources, chains, top)
        self.sources = sources
        self.seconds, self.farads, self.share, known = library_facts(liberty)

        # fail on a cell that the Liberty lacks, before OpenSTA would leave it a black box
        for name, cell, _ in self.design.instances:
            if cell not in known:
                raise BenchError(f"{liberty} has no cell {cell}, which {name} is an instance of")

    def stages(self, chain):
        found = sorted(int(match[1]) for name, _, _ in self.design.instances if (match := re.fullmatch(rf"x{chain.prefix}(\d+)", name)))
        if found != list(range(len(found))) or len(found) < chain.last + 2:
            raise BenchError(f"chain {chain.name} has the stages {found}, not 0 to {chain.last + 1} or more")
        return len(found) - 1

    def chain_input(self, chain):
        node = self.design.pins(chain.entry).get(INPUT)
        if node not in self.design.inputs:
            raise BenchError(f"{chain.entry} has its {INPUT} on {node}, which no source drives")
        return node

    def script(self, verilog):
        """Commands that report OpenSTA's worst path through each chain, for every window of the deck."""
        lines = [f"read_liberty {self.liberty}", f"read_verilog {verilog}", f"link_design {self.design.top}"]
        for node, farad in self.design.loads.items():
            lines.append(f"set_load {farad / self.farads:.6g} [get_ports {node}]")
        inputs = {self.chain_input(chain) for chain in self.chains}
        if len(inputs) != 1:
            raise BenchError(f"the chains {', '.join(chain.name for chain in self.chains)} start from {len(inputs)} sources, not one")
        start = inputs.pop()
        durations = {round(duration, 18) for _, duration, _ in edges(self.sources[start])}
        if len(durations) != 1:
            raise BenchError(f"the edges of {start} do not all take one time")
        lines.append(f"set_input_transition {durations.pop() * self.share / self.seconds:.6g} [get_ports {start}]")

        # group the cases by the window of the deck that they were simulated in
        self.windows = windows({node: self.sources[node] for node in self.design.inputs}, start)
        cases = {}
        for chain in self.chains:
            for side in chain.sides:
                for edge in EDGES:
                    cases.setdefault(case_window(self.windows, side, edge), []).append((chain, side, edge))

        # hold the static inputs at the window's levels, then report from the input's edge
        for window, members in cases.items():
            levels = dict(window.levels)
            for node in self.design.inputs:
                if node != start:
                    lines.append(f"set_case_analysis {levels[node]} [get_ports {node}]")
            for chain, side, edge in members:
                lines.append(f'puts "chain case {chain.measure(side, edge)}"')
                ends = " ".join(chain.ends(self))
                lines.append(f"report_checks -unconstrained -{edge}_from [get_ports {start}] -to [get_ports {{{ends}}}] "
                             "-format full -fields {slew cap input_pins} -digits 6")
        return "\n".join(lines) + "\n"

    def run(self, command, folder):
        """Run OpenSTA in the folder and keep its paths; a missing tool, a failed run or an unread line fails."""
        program = shutil.which(command)
        if program is None:
            raise BenchError(f"OpenSTA ({command}) is not on the PATH")
        folder = Path(folder)
        (folder / f"{self.design.top}.v").write_text(self.design.verilog)
        script = folder / f"{self.design.top}.tcl"
        script.write_text(self.script(folder / f"{self.design.top}.v"))
        # A run that hangs is ended, and failed, by signoff's own limit on the bench.
        done = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
        (folder / f"{self.design.top}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"OpenSTA ended with status {done.returncode} on {script}: {(done.stderr or done.stdout).strip()[-300:]}")
        if done.stderr.strip():
            raise BenchError(f"OpenSTA printed on stderr for {script}: {done.stderr.strip()[:300]}")
        self.paths = read_paths(done.stdout)
        return self.paths

    def stage_pin(self, chain, path, stage):
        """The output pin of a stage that the path passes; it must pass exactly one."""
        pins = [f"x{chain.prefix}{stage}/{pin}" for pin in chain.outputs if f"x{chain.prefix}{stage}/{pin}" in path]
        if len(pins) != 1:
            raise BenchError(f"OpenSTA's path through chain {chain.name} passes {len(pins)} outputs of x{chain.prefix}{stage}")
        return pins[0]

    def delays(self):
        """Delay of one stage or bit along OpenSTA's worst path for each chain, side level and edge, in seconds, over the deck's span."""
        delays = {}
        for chain in self.chains:
            for side in chain.sides:
                for edge in EDGES:
                    name = chain.measure(side, edge)
                    path = self.paths.get(name)
                    if not path:
                        raise BenchError(f"OpenSTA reported no path for {name}")
                    start, end = chain.sta_pins(self, path)
                    span = path[end].time - path[start].time
                    delays[chain, side, edge] = span * self.seconds / chain.count
                    if span <= 0:
                        raise BenchError(f"OpenSTA's path for {name} gives a stage {delays[chain, side, edge]:g} s long")
        return delays


@dataclasses.dataclass(frozen=True)
class Point:
    """One pin of a reported path, in the library's units."""

    edge: str
    cap: float
    slew: float
    delay: float
    time: float


PIN_LINE = re.compile(r"^\s*((?:-?\d+\.\d+\s+){3,4})([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
SKIPPED = re.compile(r"\s*|Startpoint: .*|Endpoint: .*|Path Group: .*|Path Type: .*|\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*|-+|"
                     r"\s*-?\d+\.\d+\s+-?\d+\.\d+\s+[\^v] input external delay\s*|\s*-?\d+\.\d+\s+data arrival time\s*|"
                     r"\(Path is unconstrained\)")


def read_paths(text):
    """Each case's path as {pin: Point}, from OpenSTA's output; any line that is not part of a path fails."""
    paths, current = {}, None
    for line in text.splitlines():
        if match := re.fullmatch(r"chain case (\w+)", line.strip()):
            if match[1] in paths:
                raise BenchError(f"OpenSTA printed the case {match[1]} twice")
            current = paths[match[1]] = {}
        elif match := PIN_LINE.match(line):
            if current is None:
                raise BenchError(f"OpenSTA printed a path before any case: {line.strip()!r}")
            numbers = [float(word) for word in match[1].split()]
            cap = numbers[0] if len(numbers) == 4 else None
            current[match[3]] = Point("rise" if match[2] == "^" else "fall", cap, *numbers[-3:])
        elif line.strip() == "No paths found.":
            raise BenchError("OpenSTA found no path for a case")
        elif not SKIPPED.fullmatch(line):
            raise BenchError(f"cannot read OpenSTA's line {line.strip()!r}")
    return paths


# Liberty table

def table_delay(liberty, cell, pin, related, edge, slew, load):
    """Delay of a cell's arc without a when condition, in seconds, at a slew in seconds and a load in farads, as STA reads it."""
    try:
        library = libread.read(liberty)
        seconds, farads = shared_rail.library_units(library)
        arcs = [arc for arc in library.one("cell", cell).one("pin", pin).all("timing")
                if arc.attributes.get("related_pin") == related and "when" not in arc.attributes]
        if len(arcs) != 1:
            raise BenchError(f"{cell} pin {pin} has {len(arcs)} timing arcs from {related} without a when condition")
        index, values = shared_rail.table_axes(library, arcs[0].one(f"cell_{edge}"))
        value = shared_rail.interpolate(index, values, slew / seconds, load / farads) * seconds
    except (libread.LibertyError, shared_rail.BenchError, BenchError) as error:
        raise BenchError(f"{liberty}: {error}") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"{liberty}: cell_{edge} of {cell} {related} to {pin} reads {value:g} s")
    return value


# figures

def ratio_limits(limits):
    """The project's bounds on a stage's ngspice delay over its OpenSTA delay."""
    path = Path(limits)
    if not path.is_file():
        raise BenchError(f"limits {path} are missing")
    bounds = []
    for name in ("sta_ratio_min", "sta_ratio_max"):
        found = re.findall(rf"^\.param\s+{name}\s*=\s*([0-9.]+)\s*$", path.read_text(), re.M)
        if len(found) != 1:
            raise BenchError(f"{path} has no single line .param {name}=<value>")
        bounds.append(float(found[0]))
    if not bounds[0] < 1 < bounds[1]:
        raise BenchError(f"{path}: sta_ratio_min and sta_ratio_max do not lie either side of 1")
    return tuple(bounds)


def figures(simulated, timed, chains):
    """Slowest stage or bit of each chain in ngspice and in OpenSTA, their ratio, and each PADL chain over its chain against."""
    printed = {}
    slowest = {chain: max(value for key, value in simulated.items() if key[0] == chain) for chain in chains}
    named = {chain.name: chain for chain in chains}
    for chain in chains:
        table = max(value for key, value in timed.items() if key[0] == chain)
        printed[chain.figure("ngspice")] = slowest[chain] * 1e12
        printed[chain.figure("sta")] = table * 1e12
        printed[f"{chain.name}_ratio"] = slowest[chain] / table
        if not chain.kit and chain.against is not None:
            if chain.against not in named:
                raise BenchError(f"chain {chain.name} is compared with {chain.against}, which was not measured")
            printed[f"{chain.name}_over_{chain.against}"] = slowest[chain] / slowest[named[chain.against]]
    return printed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="chain.py", description="Chain stage delays in ngspice against OpenSTA.")
    parser.add_argument("--run-log", help="default: $SIGNOFF_DIR/run.log")
    parser.add_argument("--cells", help="netlist of the cells that ran, default: $SIGNOFF_NETLIST")
    parser.add_argument("--corner", help="default: $SIGNOFF_CORNER")
    parser.add_argument("--liberty", help="default: build/lib/padl_CORNER.lib")
    parser.add_argument("--kit-liberty", help="default: the kit's sg13g2_stdcell Liberty of the corner under $PDK_ROOT")
    parser.add_argument("--deck", default=str(ROOT / "benches" / "chain.sp"))
    parser.add_argument("--limits", default=str(ROOT / "benches" / "limits.sp"))
    parser.add_argument("--sta", default="sta", help="OpenSTA command")
    parser.add_argument("--work", help="folder for OpenSTA's netlists, scripts and logs, default: $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    try:
        corner = arguments.corner or os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise BenchError("SIGNOFF_CORNER is not set and no --corner was given")
        folder = os.environ.get("SIGNOFF_DIR")
        run_log = arguments.run_log or (folder and Path(folder) / "run.log")
        cell_netlist = arguments.cells or os.environ.get("SIGNOFF_NETLIST")
        if not run_log or not cell_netlist:
            raise BenchError("SIGNOFF_DIR and SIGNOFF_NETLIST are not set, and no --run-log and --cells were given")
        liberty = arguments.liberty or ROOT / "build" / "lib" / f"padl_{corner}.lib"
        kit_liberty = arguments.kit_liberty
        if kit_liberty is None:
            if not os.environ.get("PDK_ROOT"):
                raise BenchError("PDK_ROOT is not set and no --kit-liberty was given")
            kit_liberty = Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY.format(corner=corner)
        for path in (liberty, kit_liberty):
            if not Path(path).is_file():
                raise BenchError(f"Liberty file {path} is missing")
        limits = ratio_limits(arguments.limits)

        # read the deck, its sources and the cells that ran
        deck = read_deck(arguments.deck)
        nodes = check_measures(deck, CHAINS)
        sources = deck_sources(deck)
        cells = subcircuit_ports(cell_netlist)

        # delays in OpenSTA, one session for each input and Liberty of the corner
        work = Path(arguments.work or folder or tempfile.mkdtemp(prefix="chain_"))
        work.mkdir(parents=True, exist_ok=True)
        spans = read_spans(run_log, CHAINS)
        simulated, timed = {}, {}
        for top in dict.fromkeys(chain.session for chain in CHAINS):
            members = [chain for chain in CHAINS if chain.session == top]
            path = kit_liberty if members[0].kit else liberty
            session = Timing(deck, cells, sources, members, path, top, nodes)
            session.run(arguments.sta, work)
            timed |= session.delays()
            progress(f"{Path(path).name}: timed {', '.join(chain.name for chain in members)}")

            # delays in ngspice, each inside the window of its input edge
            simulated |= stage_delays({key: value for key, value in spans.items() if key[0] in members}, session.windows)
        progress(f"read {len(simulated)} spans from {run_log}")
    except (BenchError, OSError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1

    for (chain, side, edge), value in simulated.items():
        state = "" if side is None else f" side {side}"
        unit = "a bit" if chain.per_bit else "a stage"
        progress(f"{chain.name}{state} {edge}: ngspice {value * 1e12:.1f} ps, OpenSTA {timed[chain, side, edge] * 1e12:.1f} ps {unit}")
    try:
        printed = figures(simulated, timed, CHAINS)
    except BenchError as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1
    low, high = limits
    for chain in CHAINS:
        if not chain.kit and not low <= printed[f"{chain.name}_ratio"] <= high:
            progress(f"{chain.name}: ratio {printed[f'{chain.name}_ratio']:.3f} lies outside {low:g} to {high:g}")
    for name, value in printed.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
