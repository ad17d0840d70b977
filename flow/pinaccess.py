"""Pin access of routed cells"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tech.rules import um  # noqa: E402

# Preferred direction of the routing layers on ihp-sg13g2 (sg13g2_tech.lef)
VERTICAL = {"Metal2", "Metal4", "TopMetal1"}
HORIZONTAL = {"Metal1", "Metal3", "Metal5", "TopMetal2"}

# The access via from Metal1, and the via that a stack would put on top of it
ACCESS_VIA = re.compile(r"Via1_\w+$")
STACKED_VIA = re.compile(r"Via2_\w+$")

ORIENTATIONS = ("N", "S", "FN", "FS")

# Rules that a Via1 from a vertical Metal2 wire keeps on the Metal1 pin and beside the cell's own Metal2
VIA = um("V1.a")
VIA_ENCLOSURE = um("V1.c")
M2_WIDTH = um("M2.a")
M2_SPACE = um("M2.b")


class PinAccessError(Exception):
    pass


def lef_pins(text, macro):
    """Size and Metal1 rectangles of each pin of one macro, in um."""
    found = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$", text, re.S | re.M)
    if not found:
        raise PinAccessError(f"the LEF has no macro {macro}")
    body = found.group(1)
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", body, re.M)
    if not size:
        raise PinAccessError(f"macro {macro} has no SIZE")
    pins = {}
    for name, pin in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.S | re.M):
        rects, layer = [], None
        for line in pin.splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"] and layer == "Metal1":
                rects.append(tuple(float(value) for value in words[1:5]))
        pins[name] = rects
    return (float(size.group(1)), float(size.group(2))), pins


def place(rect, origin, orientation, size):
    """A macro rectangle in um placed at origin (um) with a DEF orientation."""
    x0, y0, x1, y1 = rect
    width, height = size
    if orientation not in ORIENTATIONS:
        raise PinAccessError(f"orientation {orientation} is not one of {ORIENTATIONS}")
    if orientation in ("S", "FN"):
        x0, x1 = width - x1, width - x0
    if orientation in ("S", "FS"):
        y0, y1 = height - y1, height - y0
    return (origin[0] + x0, origin[1] + y0, origin[0] + x1, origin[1] + y1)


def metal2_obstructions(text, macro):
    """Metal2 rectangles of the OBS of one macro, in um."""
    found = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$", text, re.S | re.M)
    if not found:
        raise PinAccessError(f"the LEF has no macro {macro}")
    obstruction = re.search(r"^\s*OBS\s*$(.*?)^\s*END\s*$", found.group(1), re.S | re.M)
    rects, layer = [], None
    for line in (obstruction.group(1).splitlines() if obstruction else []):
        words = line.replace(";", " ").split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and layer == "Metal2":
            rects.append(tuple(float(value) for value in words[1:5]))
    return rects


def open_column(lef_text, macro, pin):
    """Spans of x, in um of the cell as drawn, at which a Via1 fits on the pin and a vertical Metal2 wire
    through it keeps M2.b from every Metal2 shape of the cell, so that Metal2 is open above and below the
    pin. A span may be a single point; a pin boxed in on Metal2 gives none."""
    _, pins = lef_pins(lef_text, macro)
    if not pins.get(pin):
        raise PinAccessError(f"macro {macro} has no Metal1 shape of pin {pin}")
    reach = M2_WIDTH / 2 + M2_SPACE
    blocked = sorted((left - reach, right + reach) for left, _, right, _ in metal2_obstructions(lef_text, macro))
    spans = []
    for x0, _, x1, _ in pins[pin]:
        low, high = x0 + VIA / 2 + VIA_ENCLOSURE, x1 - VIA / 2 - VIA_ENCLOSURE
        for left, right in blocked:
            if right <= low + 1e-9 or left >= high - 1e-9:
                continue
            if left > low + 1e-9:
                spans.append((round(low, 4), round(left, 4)))
            low = max(low, right)
        if low <= high + 1e-9:
            spans.append((round(low, 4), round(high, 4)))
    return spans


def parse_def(text):
    """Database units, placed components and the routed nets of a DEF: components name -> (macro, (x, y),
    orientation); nets name -> {"pins": [(instance, pin)], "wires": [(layer, (x0, y0), (x1, y1))],
    "vias": [(via, (x, y))]}, all in database units."""
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+)\s*;", text, re.M)
    if not units:
        raise PinAccessError("the DEF has no UNITS DISTANCE MICRONS")
    components = {}
    section = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not section:
        raise PinAccessError("the DEF has no COMPONENTS section")
    for name, macro, x, y, orientation in re.findall(
            r"^\s*-\s+(\S+)\s+(\S+)\s.*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)\s*;",
            section.group(1), re.M):
        components[name.replace("\\", "")] = (macro, (int(x), int(y)), orientation)
    section = re.search(r"^NETS \d+ ;(.*?)^END NETS", text, re.S | re.M)
    if not section:
        raise PinAccessError("the DEF has no NETS section")
    nets = {}
    for statement in section.group(1).split(";"):
        statement = statement.strip()
        if not statement:
            continue
        head = re.match(r"-\s+(\S+)", statement)
        if not head:
            raise PinAccessError(f"unparsed net statement: {statement[:80]}")
        connections = statement.split("+", 1)[0]
        pins = [(instance.replace("\\", ""), pin) for instance, pin in
                re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", connections) if instance != "PIN"]
        net = {"pins": pins, "wires": [], "vias": []}
        routing = re.split(r"\+\s*ROUTED\s", statement, maxsplit=1)
        if len(routing) == 2:
            for part in re.split(r"\bNEW\s", routing[1]):
                route(part.split("+", 1)[0], net)
        nets[head.group(1).replace("\\", "")] = net
    return int(units.group(1)), components, nets


def route(part, net):
    """Add the wires and vias of one routing statement of a net."""
    tokens = re.findall(r"\(|\)|[^\s()]+", part)
    if not tokens:
        raise PinAccessError("empty routing statement")
    layer, index, points = tokens[0], 1, []
    while index < len(tokens) and tokens[index] == "TAPER":
        index += 1
    while index < len(tokens):
        token = tokens[index]
        if token == "(":
            values = []
            index += 1
            while tokens[index] != ")":
                values.append(tokens[index])
                index += 1
            if len(values) < 2:
                raise PinAccessError(f"point {values} in a route on {layer}")
            last = points[-1] if points else None
            x = last[0] if values[0] == "*" else int(values[0])
            y = last[1] if values[1] == "*" else int(values[1])
            points.append((x, y))
        elif token == "RECT":
            index += 6
            if index >= len(tokens) or tokens[index] != ")":
                raise PinAccessError(f"garbled RECT patch on {layer}")
        elif re.fullmatch(r"Via\w+", token):
            if not points:
                raise PinAccessError(f"via {token} without a point on {layer}")
            net["vias"].append((token, points[-1]))
        else:
            raise PinAccessError(f"unparsed routing token {token} on {layer}")
        index += 1
    for start, end in zip(points, points[1:]):
        net["wires"].append((layer, start, end))


def inside(point, rect):
    return rect[0] <= point[0] <= rect[2] and rect[1] <= point[1] <= rect[3]


def on_segment(point, start, end):
    return (min(start[0], end[0]) <= point[0] <= max(start[0], end[0])
            and min(start[1], end[1]) <= point[1] <= max(start[1], end[1]))


def wrong_way(layer, start, end):
    if start == end:
        return False
    if layer in VERTICAL:
        return start[1] == end[1]
    if layer in HORIZONTAL:
        return start[0] == end[0]
    raise PinAccessError(f"layer {layer} has no preferred direction here")


def access_tree(net, via):
    """Metal2 wires joined to an access via, up to the next via on either end."""
    stops = {point for name, point in net["vias"] if point != via}
    wires = [(start, end) for layer, start, end in net["wires"] if layer == "Metal2"]
    reached, frontier, found = {via}, [via], []
    while frontier:
        point = frontier.pop()
        for start, end in wires:
            if (start, end) in found or not on_segment(point, start, end):
                continue
            found.append((start, end))
            for end_point in (start, end):
                if end_point not in reached and end_point not in stops:
                    reached.add(end_point)
                    frontier.append(end_point)
    return found


def check(def_text, lef_text, macro, pin_names):
    """Access of each named pin of every instance of macro: its access vias, stacked vias and wrong-way
    Metal2 wires. Raises where a pin has no routed access."""
    units, components, nets = parse_def(def_text)
    size, pins = lef_pins(lef_text, macro)
    missing = [name for name in pin_names if not pins.get(name)]
    if missing:
        raise PinAccessError(f"macro {macro} has no Metal1 shape of pins {missing}")
    connected = {(instance, pin): name for name, net in nets.items() for instance, pin in net["pins"]}
    results = []
    instances = sorted(name for name, (found, _, _) in components.items() if found == macro)
    if not instances:
        raise PinAccessError(f"the DEF places no {macro}")
    for instance in instances:
        _, origin, orientation = components[instance]
        for pin in pin_names:
            if (instance, pin) not in connected:
                raise PinAccessError(f"{instance} {pin} is on no net")
            net = nets[connected[instance, pin]]
            rects = [tuple(round(value * units) for value in place(rect, (origin[0] / units, origin[1] / units),
                                                                    orientation, size)) for rect in pins[pin]]
            access = [point for name, point in net["vias"]
                      if ACCESS_VIA.match(name) and any(inside(point, rect) for rect in rects)]
            if not access:
                raise PinAccessError(f"{instance} {pin}: no Via1 of net {connected[instance, pin]} lands on the pin")
            stacked = [point for point in access
                       if any(STACKED_VIA.match(name) and where == point for name, where in net["vias"])]
            jogs = [wire for point in access for wire in access_tree(net, point)
                    if wrong_way("Metal2", *wire)]
            results.append({"instance": instance, "pin": pin, "net": connected[instance, pin],
                            "access": len(access), "stacked": len(stacked), "jogs": len(jogs),
                            "jog_um": sum(abs(end[0] - start[0]) for start, end in jogs) / units})
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("def_file")
    parser.add_argument("--lef", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--pins", nargs="+", required=True)
    parser.add_argument("--figures", action="store_true",
                        help="print the counts and fail only where the check cannot run")
    args = parser.parse_args()
    print(f"pinaccess: {args.cell} pins {' '.join(args.pins)} in {args.def_file}")
    try:
        results = check(Path(args.def_file).read_text(), Path(args.lef).read_text(), args.cell, args.pins)
    except (OSError, PinAccessError) as error:
        print(f"pinaccess: FAIL: {error}")
        return 1
    counts = defaultdict(int)
    for result in results:
        counts["pins"] += 1
        counts["stacked"] += result["stacked"] > 0
        counts["jogged"] += result["jogs"] > 0
        if result["stacked"] or result["jogs"]:
            print(f"pinaccess: {result['instance']} {result['pin']} (net {result['net']}): "
                  f"{result['stacked']} stacked vias, {result['jogs']} wrong-way Metal2 wires "
                  f"({result['jog_um']:.3f} um)")
    print(f"pinaccess: {counts['pins']} pins, {counts['stacked']} reached by a stacked via, "
          f"{counts['jogged']} by a wrong-way Metal2 wire")
    if args.figures:
        return 0
    if counts["stacked"] or counts["jogged"]:
        print("pinaccess: FAIL")
        return 1
    print("pinaccess: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
