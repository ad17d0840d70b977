"""DPL pair check"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import libread  # noqa: E402
from char.cells import function_folder  # noqa: E402

TOKEN = re.compile(r"\s+|//[^\n]*|/\*.*?\*/|\\\S+|[A-Za-z_][\w$]*|\d+'[bdhoBDHO][\da-fA-FxXzZ_]+|\d+|[().,;:\[\]=]",
                   re.S)
SIMPLE = re.compile(r"[A-Za-z_][\w$]*")
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign"}
CELLS = ROOT / "cells"

# statement forms, one letter a word: k keyword, n name, 0 number, c constant
REFERENCE = r"(?:n(?:\[0\])?|c)"
MODULE = re.compile(r"kn(?:\((?:n(?:,n)*)?\))?")
DECLARATION = re.compile(r"k(?:\[0:0\])?n(?:,n)*")
ASSIGN = re.compile(rf"k{REFERENCE}={REFERENCE}")
INSTANCE = re.compile(rf"nn\((?:\.n\({REFERENCE}?\)(?:,\.n\({REFERENCE}?\))*)?\)")


class NetlistError(ValueError):
    pass


class TableError(ValueError):
    pass


def say(text):
    print(text, flush=True)


def bit(base, index):
    # Keep a space after an escaped base so that its bits never meet an escaped name ending in brackets.
    return f"{base}{'' if SIMPLE.fullmatch(base) else ' '}[{index}]"


def shape(word):
    if word in KEYWORDS:
        return "k"
    if word[0].isdigit():
        return "c" if "'" in word else "0"
    return "n" if word[0] == "\\" or SIMPLE.fullmatch(word) else word


class Netlist:
    """One flat module: ports with direction, nets with range, instances and assigns."""

    def __init__(self, text, path="netlist"):
        self.path, self.ports, self.nets, self.instances, self.assigns = path, {}, {}, {}, []
        statements, current, line, position = [], [], 1, 0
        while position < len(text):
            match = TOKEN.match(text, position)
            if not match:
                self.fail(line, f"cannot read {text[position:position + 20]!r}")
            word, position = match.group(0), match.end()
            line += word.count("\n")
            if word.isspace() or word.startswith(("//", "/*")):
                continue

            # Verilog reads \abc and abc as one name, so the needless escape is dropped.
            if word[0] == "\\" and SIMPLE.fullmatch(word[1:]) and word[1:] not in KEYWORDS:
                word = word[1:]
            current.append((word, line))
            if word in (";", "endmodule"):
                statements.append(current)
                current = []
        if current or len(statements) < 2 or statements[-1][0][0] != "endmodule":
            self.fail(line, "no module ending in endmodule")

        # header, then the body
        words = [word for word, _ in statements[0][:-1]]
        if words[:1] != ["module"] or not MODULE.fullmatch("".join(map(shape, words))):
            self.fail(statements[0][0][1], "expected a module header")
        for statement in statements[1:-1]:
            if statement[-1][0] == "endmodule":
                self.fail(statement[-1][1], "more than one module")
            self.statement([word for word, _ in statement[:-1]], statement[0][1])
        for port in words[3:-1:2]:
            if port not in self.ports:
                self.fail(statements[0][0][1], f"port {port} has no direction")

    def fail(self, line, message):
        raise NetlistError(f"{self.path}:{line}: {message}")

    def reference(self, words, i, line):
        """A declared net, bus bit or constant at word i, and the index after it."""
        if "'" in words[i]:
            return words[i], i + 1
        base, span = words[i], self.nets.get(words[i], ())
        index = int(words[i + 2]) if i + 1 < len(words) and words[i + 1] == "[" else None
        if span == ():
            self.fail(line, f"net {base} is not declared")
        if (span is None) != (index is None):
            self.fail(line, f"net {base} is used {'as a bus' if span is None else 'whole'}")
        if index is None:
            return base, i + 1
        if not min(span) <= index <= max(span):
            self.fail(line, f"bit {index} is outside {base}[{span[0]}:{span[1]}]")
        return bit(base, index), i + 4

    def statement(self, words, line):
        form = "".join(map(shape, words))
        if words[:1] in (["input"], ["output"], ["inout"], ["wire"]) and DECLARATION.fullmatch(form):
            span = (int(words[2]), int(words[4])) if words[1] == "[" else None
            for net in words[6 if span else 1::2]:
                if self.nets.setdefault(net, span) != span:
                    self.fail(line, f"net {net} is declared twice with different widths")
                if words[0] != "wire":
                    self.ports[net] = words[0]
        elif words[:1] == ["assign"] and ASSIGN.fullmatch(form):
            target, i = self.reference(words, 1, line)
            self.assigns.append((target, self.reference(words, i + 1, line)[0]))
        elif INSTANCE.fullmatch(form):
            connections, i = {}, 3
            if words[1] in self.instances:
                self.fail(line, f"instance {words[1]} appears twice")
            while words[i] == ".":
                pin, net, i = words[i + 1], None, i + 3
                if words[i] != ")":
                    net, i = self.reference(words, i, line)
                if connections.setdefault(pin, net) != net:
                    self.fail(line, f"pin {pin} of {words[1]} is connected twice")
                i += 2 if words[i + 1] == "," else 1
            self.instances[words[1]] = (words[0], connections)
        else:
            self.fail(line, f"cannot read statement {' '.join(words[:4])!r}")


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} is missing")
    return Netlist(path.read_text(), str(path))


def read_cells(paths):
    """Direction and function of each pin of each cell in some Liberty files."""
    return {cell.name: {pin.name: (pin.attributes.get("direction"), pin.attributes.get("function"))
                        for pin in cell.all("pin")}
            for path in paths for cell in libread.read(path).all("cell")}


def input_pairs(pins):
    """True pins of the input pairs of a cell."""
    return sorted(pin for pin, (direction, _) in pins.items()
                  if direction == "input" and pins.get(pin + "_N", ("",))[0] == "input")


def is_splitter(pins):
    """A rail splitter makes an output pair from single-rail inputs."""
    outputs = [pin for pin, (direction, _) in pins.items()
               if direction == "output" and pins.get(pin + "_N", ("",))[0] == "output"]
    return bool(outputs) and not input_pairs(pins)


def read_limits(path):
    """Data-pin fan-out limit of each splitter drive and the run that gave it."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"fan-out table {path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot read the fan-out table: {error}") from None
    limits = {}
    for cell, entry in table.items():
        if not isinstance(entry, dict) or set(entry) != {"data_pairs", "run"}:
            raise TableError(f"{path}: {cell} must be a table of exactly data_pairs and run")
        count, run = entry["data_pairs"], entry["run"]
        if type(count) is not int or count < 0:
            raise TableError(f"{path}: data_pairs of {cell} is {count!r}, not a whole number of 0 or more")
        if not isinstance(run, str) or not run.strip():
            raise TableError(f"{path}: {cell} names no run")
        limits[cell] = (count, run)
    if not limits:
        raise TableError(f"{path} holds no limit")
    return limits


def read_data_pins(padl, folder=CELLS):
    """Data pins of every PADL cell, from data_pins in its cells/<function>/cell.toml."""
    found = {}
    for cell, pins in sorted(padl.items()):
        pairs = input_pairs(pins)
        try:
            path = folder / function_folder(cell).name / "cell.toml"
        except ValueError:
            path = None
        entry = None
        if path is not None and path.is_file():
            try:
                table = tomllib.loads(path.read_text()).get(cell)
            except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
                raise TableError(f"{path}: cannot read: {error}") from None
            entry = table.get("data_pins") if isinstance(table, dict) else None

        # A cell without an input pair has no data pins to declare.
        if entry is None and pairs:
            raise TableError(f"{path or cell}: no data_pins for {cell}, which has input pairs {pairs}")
        entry = [] if entry is None else entry
        if not isinstance(entry, list) or not all(isinstance(pin, str) for pin in entry) \
                or len(set(entry)) != len(entry) or not set(entry) <= set(pairs):
            raise TableError(f"{path}: data_pins of {cell} is {entry!r}, not a list of its input pairs {pairs}")
        found[cell] = set(entry)
    return found


def find_buffers(kit):
    """Input pin of each kit cell whose only output is exactly its only input."""
    buffers = {}
    for cell, pins in kit.items():
        inputs = [pin for pin, (direction, _) in pins.items() if direction == "input"]
        functions = [function for direction, function in pins.values() if direction == "output"]
        if len(pins) == 2 and len(inputs) == 1 and len(functions) == 1:
            if re.sub(r"[\s()]", "", functions[0] or "") == inputs[0]:
                buffers[cell] = inputs[0]
    return buffers


class Design:
    """A netlist with the drivers of its nets, from the PADL and kit Liberty."""

    def __init__(self, netlist, padl, kit):
        self.netlist, self.padl, self.buffers, self.drivers = netlist, padl, find_buffers(kit), {}

        # A pin of unknown direction might drive its net, so it is kept to fail any rail it touches.
        for name, (cell, connections) in netlist.instances.items():
            pins = padl.get(cell) or kit.get(cell, {})
            for pin, net in connections.items():
                direction = pins.get(pin, (None, None))[0]
                if net is not None and direction != "input":
                    kind = "pin" if direction in ("output", "inout") else "unknown"
                    self.drivers.setdefault(net, []).append((kind, name, pin))

        # add input ports and assigns
        for port, direction in netlist.ports.items():
            span = netlist.nets[port]
            bits = [port] if span is None else [bit(port, i) for i in range(min(span), max(span) + 1)]
            for net in bits if direction != "output" else []:
                self.drivers.setdefault(net, []).append(("port", net, None))
        for target, source in netlist.assigns:
            self.drivers.setdefault(target, []).append(("assign", source, None))


def trace(design, net):
    """Driving pin of a rail behind kit buffers and assigns, the buffer cells passed, and any fault."""
    chain, seen = [], set()
    while True:
        if net is None:
            return None, chain, "unconnected"
        if "'" in net:
            return None, chain, f"tied to {net}"
        if net in seen:
            return None, chain, f"loops through {net}"
        seen.add(net)
        drivers = design.drivers.get(net, [])
        unknown = [f"{name}/{pin}" for kind, name, pin in drivers if kind == "unknown"]
        if unknown:
            return None, chain, f"{net} holds {unknown[0]} of unknown direction"
        if len(drivers) != 1:
            return None, chain, f"{net} has {len(drivers)} drivers" if drivers else f"{net} is undriven"
        kind, name, pin = drivers[0]
        if kind == "port":
            return None, chain, f"driven by top-level port {net}"
        if kind == "assign":
            net = name
            continue
        cell, connections = design.netlist.instances[name]
        if cell not in design.buffers:
            return (name, pin), chain, None
        chain.append(cell)
        net = connections.get(design.buffers[cell])


def verdict(design, pin, true, complement):
    """Fault of an input pair from the traces of its two rails, or None."""
    if true[2] or complement[2]:
        return "rail not traced to a driver"
    (source, output), (other, other_output) = true[0], complement[0]
    cells = [design.netlist.instances[name][0] for name in (source, other)]
    for rail, cell in zip((pin, pin + "_N"), cells):
        if cell not in design.padl:
            return f"{rail} driven by {cell}, not a PADL cell"
    if source != other:
        return "rails driven by two instances"
    if output == other_output + "_N":
        return "rails swapped"
    pins = design.padl[cells[0]]
    if other_output != output + "_N" or {pins[output][0], pins[other_output][0]} != {"output"}:
        return f"{output} and {other_output} are not an output pair"
    return "buffers differ" if true[1] != complement[1] else None


def describe(rail, found):
    end, chain, fault = found
    text = f"{rail} {fault}" if fault else f"{rail} from {'/'.join(end)}"
    return text + (f" via {', '.join(reversed(chain))}" if chain else "")


def splitters_on(design, true, complement):
    """Splitter instances that the rails of a pair trace back to."""
    ends = {found[0][0] for found in (true, complement) if found[0]}
    return sorted(name for name in ends if is_splitter(design.padl.get(design.netlist.instances[name][0], {})))


def drive(design, splitters, loads, limits):
    """Count and limit of each splitter under a data pair, as text, and the faults of the drive rule."""
    text, faults = "", []
    for name in splitters:
        cell, count = design.netlist.instances[name][0], loads[name]
        limit = limits.get(cell, (None,))[0]
        text += f", {count} data pair{'s' if count != 1 else ''} on {name} ({cell}, limit " \
                f"{'none' if limit is None else limit})"
        if limit is None:
            faults.append(f"{cell} has no data-pin fan-out limit")
        elif count > limit:
            faults.append(f"over the data-pin fan-out limit of {name}")
    return text, faults


def check(design, data_pins, limits, report=say):
    """Pair count and failure count over every input pair of every PADL instance."""
    failed = 0
    found = [(name, cell, connections) for name, (cell, connections) in design.netlist.instances.items()
             if cell in design.padl or cell.startswith("padl_")]
    if not found:
        report(f"FAIL {design.netlist.path}: no PADL instance")

    # trace each input pair
    pairs = []
    for name, cell, connections in found:
        if cell not in design.padl:
            report(f"FAIL {name} {cell}: cell not in the PADL Liberty")
            failed += 1
            continue
        if is_splitter(design.padl[cell]) and cell not in limits:
            report(f"FAIL {name} {cell}: splitter has no data-pin fan-out limit")
            failed += 1
        for pin in input_pairs(design.padl[cell]):
            true, complement = (trace(design, connections.get(rail)) for rail in (pin, pin + "_N"))
            splitters = splitters_on(design, true, complement) if pin in data_pins[cell] else []
            pairs.append((name, cell, pin, true, complement, splitters))

    # count the data pairs on each splitter
    loads = {}
    for *_, splitters in pairs:
        for splitter in splitters:
            loads[splitter] = loads.get(splitter, 0) + 1

    # judge each pair
    for name, cell, pin, true, complement, splitters in pairs:
        fault = verdict(design, pin, true, complement)
        text, faults = drive(design, splitters, loads, limits)
        faults = ([fault] if fault else []) + faults
        failed += bool(faults)
        report(f"{'FAIL' if faults else 'PASS'} {name} {cell} {pin}/{pin}_N: "
               f"{describe(pin, true)}, {describe(pin + '_N', complement)}{text}"
               + (f": {'; '.join(faults)}" if faults else ""))
    return len(pairs), failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="paircheck.py", description="Check the DPL input pairs of a final netlist.")
    parser.add_argument("netlist")
    parser.add_argument("--liberty", action="append", required=True, help="PADL Liberty, may be repeated")
    parser.add_argument("--kit-liberty", required=True)
    parser.add_argument("--fanout", required=True, help="data-pin fan-out limits of the splitters")
    arguments = parser.parse_args(argv)
    try:
        padl = read_cells(arguments.liberty)
        kit = read_cells([arguments.kit_liberty])
        limits = read_limits(arguments.fanout)
        data_pins = read_data_pins(padl)
        netlist = read_netlist(arguments.netlist)
    except (ValueError, OSError) as error:
        print(f"paircheck: {error}", file=sys.stderr)
        return 2

    design = Design(netlist, padl, kit)
    say(f"paircheck: {netlist.path}: {len(netlist.instances)} instances, "
        f"{len(padl)} PADL cells, {len(design.buffers)} kit buffers")
    for cell, (limit, run) in sorted(limits.items()):
        say(f"paircheck: data-pin fan-out limit of {cell}: {limit} ({run})")
    pairs, failed = check(design, data_pins, limits)
    say(f"pair check: {pairs} pairs, {failed} failed")
    return 0 if pairs and not failed else 1


if __name__ == "__main__":
    sys.exit(main())
