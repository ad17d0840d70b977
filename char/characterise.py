"""Characterisation of one cell"""

import concurrent.futures
import itertools
import json
import threading
from pathlib import Path

import numpy

from char import logic, spice
from char.spice import CORNERS, SimulationError

KIT_SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
LIGHTEST = KIT_LOADS[0]

# Outputs are limited to the transition that sg13g2_inv_1 gives at its max_capacitance of 0.3 pF
# (rise, 1.21 ns, in the kit's typical Liberty), so a PADL output of unit drive gets the kit's 0.3 pF.
# The search runs to 1.5 pF, because an output of four sg13g2_inv_1 reaches the limit past 1.17 pF.
MAX_TRANSITION_OUT = 1.2
SEARCH_LOADS = tuple(float(f"{0.004 * 1.28 ** step:.3g}") for step in range(25))

START = 0.02
SETTLE_NS = 0.5
SETTLE_NS_PER_PF = 30.0
# An output at its max_capacitance has a transition of at most MAX_TRANSITION_OUT at the typical corner, so a
# table deck settles within a fixed window at any drive. The per-pF bound, set by a unit drive, is kept where
# it is shorter (splitters limited by rail skew).
SETTLE_NS_AT_MAX_CAPACITANCE = 9.0
# Bound the step only loosely and tighten the error control instead. The default charge floor of the truncation
# error (chgtol, 1e-14 C) is ten times the charge of a 1 fF node, so the error control ignored the lightest loads
# and left 20 to 30 ps between time points on their 40 ps output edges, which stretched a 20-80% transition by
# 6%. At 1e-15 C it reaches those nodes, and the step still grows in the quiet parts of a deck.
OPTIONS = ".option reltol=1e-4 trtol=1 chgtol=1e-15"
MAX_STEP_NS = 0.2
# fine step that make stepcheck and the tests compare the tables with
FINE_OPTIONS = ".option reltol=1e-4"
FINE_STEP_NS = 0.001
SETTLED = 0.02
THRESHOLDS = (0.2, 0.5, 0.8)

# Two side states differ when a delay or transition of one is further from the other's than signoff's arcs
# tolerance, 5% of the smaller or 2 ps, whichever is larger. States that differ get arcs of their own.
ARCS_TOLERANCE = {"share": 0.05, "least_ns": 0.002}
SCREEN_POINTS = ((0, 0), (len(KIT_SLEWS) - 1, len(KIT_LOADS) - 1))


def loads(max_capacitance):
    """Seven loads from 0.001 pF to max_capacitance, spaced as the kit spaces 0.001 to 0.3 pF."""
    if not max_capacitance > LIGHTEST:
        raise ValueError(f"max_capacitance {max_capacitance} pF is not above {LIGHTEST} pF")
    span = KIT_LOADS[-1] - LIGHTEST
    return [float(f"{LIGHTEST + (max_capacitance - LIGHTEST) * (load - LIGHTEST) / span:.6g}") for load in KIT_LOADS]


def slowest(candidates):
    """Index of the candidate with the largest delay; candidates are (label, delay) pairs."""
    if not candidates:
        raise ValueError("no candidate to pick the slowest from")
    delays = [delay for _, delay in candidates]
    if any(not numpy.isfinite(delay) for delay in delays):
        raise ValueError("a candidate delay is not finite")
    return max(range(len(candidates)), key=lambda index: delays[index])


def excess(first, second):
    """Distance of two figures, in ns, over ARCS_TOLERANCE; above 1 they differ."""
    if not (numpy.isfinite(first) and numpy.isfinite(second)):
        raise ValueError(f"figures {first} and {second} ns cannot be compared")
    smaller = min(abs(first), abs(second))
    return abs(first - second) / max(ARCS_TOLERANCE["share"] * smaller, ARCS_TOLERANCE["least_ns"])


def differ(first, second):
    """Whether two figures of side states, in ns, are further apart than ARCS_TOLERANCE."""
    return excess(first, second) > 1


def settling(copies, max_capacitance=None):
    """Time for the outputs to settle after an edge, in ns: the shorter of the per-pF bound of a unit drive
    and, where each output's max_capacitance is known, the fixed bound scaled by its heaviest share of it."""
    heaviest = max(load for copy in copies for load in copy.values())
    if not heaviest >= 0:
        raise ValueError(f"load {heaviest} pF is not a load")
    bound = SETTLE_NS_PER_PF * heaviest
    if max_capacitance is None:
        return bound
    if not all(max_capacitance.get(pin, 0) > 0 for copy in copies for pin in copy):
        raise ValueError(f"max_capacitance {max_capacitance} does not cover every loaded output")
    share = max(load / max_capacitance[pin] for copy in copies for pin, load in copy.items())
    return min(bound, SETTLE_NS_AT_MAX_CAPACITANCE * share)


def limit_crossing(points, limit):
    """Largest abscissa at which a rising sampled curve stays within limit, interpolated linearly.

    points are (x, y) in rising x. Returns None when the first point is already past the limit,
    and the last x when no point is.
    """
    if not points:
        raise ValueError("no points")
    if points[0][1] > limit:
        return None
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y1 > limit:
            return x0 + (limit - y0) * (x1 - x0) / (y1 - y0)
    return points[-1][0]


def last_within(points, limit):
    """Last abscissa before the first point past the limit, or None when the first point is past it.

    A curve that comes back within the limit later does not count, because it need not grow steadily.
    """
    if not points:
        raise ValueError("no points")
    past = next((index for index, (_, value) in enumerate(points) if value > limit), len(points))
    return points[past - 1][0] if past else None


class Cell:
    """Pins, functions and netlist of a cell to characterise."""

    def __init__(self, name, netlist, functions, legal=None, area=None, max_capacitance=None):
        self.name = name
        self.netlist = Path(netlist)
        self.ports = spice.subckt_ports(self.netlist, name)
        self.functions = {pin: logic.Expression(text) for pin, text in functions.items()}
        self.outputs = [pin for pin in self.ports if pin in self.functions]
        missing = set(self.functions) - set(self.outputs)
        if missing:
            raise ValueError(f"{name}: outputs {sorted(missing)} are not ports of {self.netlist}")
        self.inputs = [pin for pin in self.ports if pin not in self.functions and pin not in spice.SUPPLIES]
        for pin, function in self.functions.items():
            if not function.pins() <= set(self.inputs):
                raise ValueError(f"{name}: function of {pin} names pins that are not inputs")
        if not set(spice.SUPPLIES) <= set(self.ports):
            raise ValueError(f"{name}: ports {self.ports} lack VDD or VSS")
        self.legal = legal
        self.area = area
        self.max_capacitance = max_capacitance
        self.conditions = logic.conditions(self.inputs, self.functions, legal)
        self.vectors = logic.legal_vectors(self.inputs, legal)


class Deck:
    """One transient: copies of a cell, each with its own sources and loads, switching one group both ways."""

    def __init__(self, cell, corner, group, side, slew, copies, max_capacitance=None):
        self.cell, self.corner, self.group, self.side = cell, corner, group, side
        self.slew, self.copies = slew, copies
        self.vdd = CORNERS[corner]["vdd"]
        self.ramp = slew / (THRESHOLDS[2] - THRESHOLDS[0])
        self.window = self.ramp + SETTLE_NS + settling(copies, max_capacitance)
        self.step = min(max(self.ramp / 50, 0.001), 0.005)

    def node(self, copy, pin):
        return f"c{copy}_{pin.lower()}"

    def lines(self, options, max_step):
        cell, vdd = self.cell, self.vdd
        side = " ".join(f"{pin}={value}" for pin, value in self.side.items()) or "none"
        lines = spice.header(f"{cell.name} {self.corner} {'/'.join(self.group)} side {side} slew {self.slew} ns",
                             self.corner, cell.netlist) + [options]
        for copy, load in enumerate(self.copies):
            lines.append(f"* copy {copy}")
            lines.append(f"v{copy}_vdd {self.node(copy, 'VDD')} 0 {vdd}")
            for pin in cell.inputs:
                if pin in self.group:
                    wave = spice.ramp(START, self.ramp, vdd, pin == self.group[0], self.window)
                else:
                    wave = f"{vdd if self.side[pin] else 0}"
                lines.append(f"v{copy}_{pin.lower()} {self.node(copy, pin)} 0 {wave}")
            nodes = [self.node(copy, pin) if pin != "VSS" else "0" for pin in cell.ports]
            lines.append(f"xc{copy} {' '.join(nodes)} {cell.name}")
            for pin in cell.outputs:
                lines.append(f"cl{copy}_{pin.lower()} {self.node(copy, pin)} 0 {load[pin]}p")
        vectors = []
        for copy in range(len(self.copies)):
            vectors += [f"v({self.node(copy, pin)})" for pin in self.group[:1] + tuple(cell.outputs)]
            vectors += [f"i(v{copy}_{pin.lower()})" for pin in ("VDD",) + self.group]
        lines += [
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=8",
            f"tran {self.step:.4g}n {START + 2 * self.window + 0.01:.6g}n 0 {max_step:.4g}n",
            f"wrdata waves.txt {' '.join(vectors)}",
            ".endc",
            ".end",
        ]
        return lines

    def measure(self, waves):
        """Delay, transition and energy of every copy on both edges; charge of every switching pin."""
        cell, vdd = self.cell, self.vdd
        times = waves["time"] * 1e9
        results = []
        for copy in range(len(self.copies)):
            result = {}
            for edge in (1, 0):
                start = START + (0 if edge else self.window)
                stop = start + self.window
                condition = self.condition(edge)
                true_pin = waves[f"v({self.node(copy, self.group[0])})"]
                t_in = spice.crossing(times, true_pin, vdd * THRESHOLDS[1], bool(edge), start, stop)
                outputs = {}
                for pin in cell.outputs:
                    wave = waves[f"v({self.node(copy, pin)})"]
                    final = cell.functions[pin](condition["after"])
                    level = wave[numpy.searchsorted(times, stop) - 1]
                    if abs(level - final * vdd) > SETTLED * vdd:
                        raise SimulationError(f"{self.cell.name} {self.corner} slew {self.slew}: {pin} of copy {copy} "
                                              f"is at {level:.3f} V, not settled at {final} by {stop:.3g} ns")
                    if pin not in condition["changes"]:
                        continue
                    rising = bool(final)
                    t50 = spice.crossing(times, wave, vdd * THRESHOLDS[1], rising, start, stop)
                    low, high = (THRESHOLDS[0], THRESHOLDS[2]) if rising else (THRESHOLDS[2], THRESHOLDS[0])
                    t_first = spice.crossing(times, wave, vdd * low, rising, start, stop)
                    t_second = spice.crossing(times, wave, vdd * high, rising, t_first, stop)
                    outputs[pin] = {"delay": t50 - t_in, "transition": t_second - t_first}
                supply = -spice.integral(times, waves[f"i(v{copy}_vdd)"], start, stop) * 1e-9
                charges = {pin: -spice.integral(times, waves[f"i(v{copy}_{pin.lower()})"], start, stop) * 1e-9
                           for pin in self.group}
                result[edge] = {"outputs": outputs, "supply_j": supply * vdd, "charges_c": charges,
                                "window_ns": self.window, "load_pf": self.copies[copy]}
            results.append(result)
        return results

    def condition(self, edge):
        for condition in self.cell.conditions:
            if condition["group"] == self.group and condition["side"] == self.side and condition["edge"] == edge:
                return condition
        raise ValueError(f"no condition for {self.group} side {self.side} edge {edge}")


class Runner:
    """Runs decks in their own folders over a fixed number of jobs, at the table step or the fine reference step,
    and counts runs and CPU time."""

    def __init__(self, folder, jobs, fine=False):
        self.folder = Path(folder)
        self.jobs = jobs
        self.control = (FINE_OPTIONS, FINE_STEP_NS) if fine else (OPTIONS, MAX_STEP_NS)
        self.count = {}
        self.cpu = {}
        self.lock = threading.Lock()

    def tally(self, corner, cpu):
        with self.lock:
            self.count[corner] = self.count.get(corner, 0) + 1
            self.cpu[corner] = self.cpu.get(corner, 0.0) + cpu

    def one(self, name, deck):
        folder = self.folder / name
        self.tally(deck.corner, spice.run(folder, deck.lines(*self.control)))
        return deck.measure(spice.read_waves(folder / "waves.txt"))

    def all(self, named):
        """Run every (name, deck) pair; any failure fails the whole set."""
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = {name: pool.submit(self.one, name, deck) for name, deck in named}
            return {name: future.result() for name, future in futures.items()}

    def leakage(self, cell, corner):
        """Power that every source delivers at each legal input vector, from one operating point, in watts.

        An input held high feeds gate leakage through the pass network, so its source counts as a supply.
        """
        vdd = CORNERS[corner]["vdd"]
        lines = spice.header(f"{cell.name} {corner} leakage", corner, cell.netlist)
        sources = []
        for index, vector in enumerate(cell.vectors):
            lines.append(f"v{index}_vdd s{index}_vdd 0 {vdd}")
            high = [f"v{index}_vdd"]
            for pin in cell.inputs:
                lines.append(f"v{index}_{pin.lower()} s{index}_{pin.lower()} 0 {vdd if vector[pin] else 0}")
                if vector[pin]:
                    high.append(f"v{index}_{pin.lower()}")
            nodes = [f"s{index}_{pin.lower()}" if pin != "VSS" else "0" for pin in cell.ports]
            lines.append(f"xs{index} {' '.join(nodes)} {cell.name}")
            sources.append(high)
        names = [f"leak{index}" for index in range(len(cell.vectors))]
        lines += [".control", "set num_threads=1", "op"]
        lines += [f"let {name} = -({' + '.join(f'i({source})' for source in high)})"
                  for name, high in zip(names, sources)]
        lines += [f"print {name}" for name in names] + [".endc", ".end"]
        folder = self.folder / corner / "leakage"
        self.tally(corner, spice.run(folder, lines, outputs=()))
        printed = spice.read_printed(folder / "ngspice.out", names)
        return [printed[name] * vdd for name in names]


def side_key(side):
    return ",".join(f"{pin}={value}" for pin, value in side.items()) or "-"


def splitter_pairs(cell):
    """Output pairs of a cell that has a single-rail input, whose two rails must stay matched."""
    if not any(len(group) == 1 for group in logic.groups(cell.inputs)):
        return []
    return pairs(cell.outputs)


def search(cell, runner):
    """Shortest-slew runs over the search loads at both corners, from the first input and side state
    that switch every output both ways."""
    switching = [(condition["group"], condition["side"]) for condition in cell.conditions
                 if condition["edge"] == 1 and set(condition["changes"]) == set(cell.outputs)]
    if not switching:
        raise SimulationError(f"{cell.name}: no input switches every output")
    group, side = switching[0]
    copies = [{pin: load for pin in cell.outputs} for load in SEARCH_LOADS]
    named = [(f"{corner}/search", Deck(cell, corner, group, side, KIT_SLEWS[0], copies)) for corner in CORNERS]
    found = runner.all(named)
    return {corner: found[f"{corner}/search"] for corner in CORNERS}


def round_down(value, digits=3):
    rounded = float(f"{value:.{digits}g}")
    return rounded if rounded <= value else float(f"{value * (1 - 10 ** -digits):.{digits}g}")


def max_capacitances(cell, searched, skew_limit_ps=None):
    """Largest load of each output: where its slower transition at the shortest slew reaches the output
    limit at the typical corner, and for a splitter also where the rail skew reaches its limit at either corner."""
    found, reasons = {}, {}
    for pin in cell.outputs:
        points = []
        for load, copy in zip(SEARCH_LOADS, searched["typ_1p20V_25C"]):
            transitions = [copy[edge]["outputs"][pin]["transition"] for edge in (1, 0) if pin in copy[edge]["outputs"]]
            if len(transitions) != 2:
                raise SimulationError(f"{cell.name}: {pin} does not switch both ways from the first input")
            points.append((load, max(transitions)))
        limit = limit_crossing(points, MAX_TRANSITION_OUT)
        if limit is None or limit == points[-1][0]:
            raise SimulationError(f"{cell.name}: the {MAX_TRANSITION_OUT} ns output limit of {pin} lies outside "
                                  f"{SEARCH_LOADS[0]} to {SEARCH_LOADS[-1]} pF")
        found[pin], reasons[pin] = round_down(limit), f"output transition {MAX_TRANSITION_OUT} ns (typical)"
    if skew_limit_ps is None:
        return found, reasons
    for true_pin, complement in splitter_pairs(cell):
        for corner, copies in searched.items():
            points = []
            for load, copy in zip(SEARCH_LOADS, copies):
                points.append((load, max(abs(copy[edge]["outputs"][true_pin]["delay"]
                                             - copy[edge]["outputs"][complement]["delay"]) * 1000 for edge in (1, 0))))

            within = last_within(points, skew_limit_ps)
            if within is None:
                raise SimulationError(f"{cell.name}: the rail skew of {true_pin}/{complement} exceeds "
                                      f"{skew_limit_ps} ps at {SEARCH_LOADS[0]} pF ({corner})")
            for pin in (true_pin, complement):
                if within < found[pin]:
                    found[pin], reasons[pin] = within, f"rail skew {skew_limit_ps:g} ps ({corner})"
    return found, reasons


def table_decks(cell, corner, group, side, slews, load_axes):
    copies = [{pin: load_axes[pin][index] for pin in cell.outputs} for index in range(len(KIT_LOADS))]
    max_capacitance = {pin: axis[-1] for pin, axis in load_axes.items()}
    return [(f"{corner}/{'_'.join(group)}/{side_key(side)}/slew{KIT_SLEWS.index(slew)}",
             Deck(cell, corner, group, side, slew, copies, max_capacitance)) for slew in slews]


def characterise(cell, folder, jobs=2, skew_limit_ps=None, runner=None):
    """Every figure of the Liberty of one cell at both corners."""
    runner = runner or Runner(folder, jobs)
    if cell.max_capacitance:
        max_caps = dict(cell.max_capacitance)
        reasons = {pin: "given" for pin in max_caps}
    else:
        max_caps, reasons = max_capacitances(cell, search(cell, runner), skew_limit_ps)
    axes = {pin: loads(max_caps[pin]) for pin in cell.outputs}
    sides = {}
    for condition in cell.conditions:
        sides.setdefault(condition["group"], [])
        if condition["side"] not in sides[condition["group"]]:
            sides[condition["group"]].append(condition["side"])

    # screen every side state at the two corner points of the grid
    screening = []
    for corner in CORNERS:
        for group, states in sides.items():
            for side in states:
                screening += table_decks(cell, corner, group, side, (KIT_SLEWS[0], KIT_SLEWS[-1]), axes)
    decks = runner.all(screening)

    # give side states that differ their own arcs
    # A state that differs at one corner gets its arcs at both, because OpenSTA links the corners' cells timing
    # group by timing group and warns of every group that one corner lacks.
    own = {group: {pin: apart(cell, decks, group, states, pin) for pin in cell.outputs}
           for group, states in sides.items()}

    # simulate the remaining slews of the slowest side states and of those with arcs of their own
    chosen, rest = {}, []
    for corner in CORNERS:
        for group, states in sides.items():
            keep = []
            for pin in cell.outputs:
                keep += own[group][pin]
                for out_edge in (1, 0):
                    candidates = [(side, edge) for side in states for edge in (1, 0)
                                  if candidate(cell, group, side, edge, pin, out_edge)]
                    if not candidates:
                        continue
                    for slew_index, load_index in SCREEN_POINTS:
                        delays = [(label, point(decks, corner, group, label[0], slew_index)[load_index][label[1]]
                                   ["outputs"][pin]["delay"]) for label in candidates]
                        keep.append(candidates[slowest(delays)][0])
            chosen[corner, group] = [side for side in states if side in keep]
            for side in chosen[corner, group]:
                rest += table_decks(cell, corner, group, side, KIT_SLEWS[1:-1], axes)
    decks.update(runner.all(rest))

    result = {"cell": cell.name, "area": cell.area, "slews": list(KIT_SLEWS), "loads": axes,
              "max_capacitance": max_caps, "max_capacitance_reason": reasons, "corners": {}}
    for corner in CORNERS:
        leakage = runner.leakage(cell, corner)
        result["corners"][corner] = assemble(cell, corner, sides, chosen, own, decks, leakage)
    if skew_limit_ps is not None:
        result["skew"] = skew(cell, result, runner, axes, skew_limit_ps)
    result["runs"] = {corner: {"count": runner.count.get(corner, 0), "cpu_s": runner.cpu.get(corner, 0.0)}
                      for corner in CORNERS}
    return result


def candidate(cell, group, side, edge, pin, out_edge):
    for condition in cell.conditions:
        if condition["group"] == group and condition["side"] == side and condition["edge"] == edge:
            return condition["changes"].get(pin) == out_edge
    return False


def apart(cell, decks, group, states, pin):
    """Side states of a group whose delay or transition to pin differs from another state's on the same edge
    of pin, at either grid corner point of either corner."""
    found = []
    for corner, out_edge, (slew_index, load_index) in itertools.product(CORNERS, (1, 0), SCREEN_POINTS):
        figures = [(side, point(decks, corner, group, side, slew_index)[load_index][edge]["outputs"][pin])
                   for side in states for edge in (1, 0) if candidate(cell, group, side, edge, pin, out_edge)]
        for (first, one), (second, other) in itertools.combinations(figures, 2):
            if any(differ(one[kind], other[kind]) for kind in ("delay", "transition")):
                found += [first, second]
    return [side for side in states if side in found]


def point(decks, corner, group, side, slew_index):
    return decks[f"{corner}/{'_'.join(group)}/{side_key(side)}/slew{slew_index}"]


def assemble(cell, corner, sides, chosen, own, decks, leakage):
    """Tables, capacitances, energies and leakage of one corner from the runs."""
    vdd = CORNERS[corner]["vdd"]
    vector_power = {json.dumps(vector, sort_keys=True): power for vector, power in zip(cell.vectors, leakage)}
    arcs, capacitance = [], {pin: {"rise": [], "fall": []} for pin in cell.inputs}

    # input capacitance in every side state, at the shortest slew and lightest load
    for group, states in sides.items():
        for side in states:
            copy = point(decks, corner, group, side, 0)[0]
            for edge in (1, 0):
                for pin, charge in copy[edge]["charges_c"].items():
                    rising = edge if pin == group[0] else 1 - edge
                    capacitance[pin]["rise" if rising else "fall"].append(abs(charge) / vdd * 1e12)

    # a default arc of every output, and an arc of each side state that differs
    for group in sides:
        for pin in cell.outputs:
            found = timing_arc(cell, corner, group, pin, chosen[corner, group], decks, vector_power, vdd)
            if found:
                arcs.append(found)
            for side in own[group][pin]:
                arcs.append(timing_arc(cell, corner, group, pin, [side], decks, vector_power, vdd, side))

    return {
        "vdd": vdd,
        "temp": CORNERS[corner]["temp"],
        "arcs": arcs,
        "capacitance": {pin: {edge: max(values) for edge, values in found.items()} | {
            "least": min(found["rise"] + found["fall"])} for pin, found in capacitance.items()},
        "leakage": [{"vector": vector, "power_pw": power * 1e12} for vector, power in zip(cell.vectors, leakage)],
    }


def timing_arc(cell, corner, group, pin, states, decks, vector_power, vdd, side=None):
    """Tables of the arc from a group to pin over the given side states, or None where none switches pin.

    The default arc (side None) gives the largest delay of the states at each point, which signoff demands,
    and the longest transition, so that a tool that reads it alone never sees a sharper edge than the cell
    gives in some state. Beside arcs with a when condition, signoff accepts a default transition anywhere
    between the states' own. The energy is that of the slowest state, on the default arc only.
    """
    tables, energy = {}, {}
    for out_edge in (1, 0):
        labels = [(state, edge) for state in states for edge in (1, 0)
                  if candidate(cell, group, state, edge, pin, out_edge)]
        if not labels:
            continue
        delay, transition, power = (numpy.zeros((len(KIT_SLEWS), len(KIT_LOADS))) for _ in range(3))
        for i, j in numpy.ndindex(delay.shape):
            measured = [point(decks, corner, group, state, i)[j][edge] for state, edge in labels]
            worst = slowest([(label, found["outputs"][pin]["delay"]) for label, found in zip(labels, measured)])
            delay[i, j] = measured[worst]["outputs"][pin]["delay"]
            transition[i, j] = max(found["outputs"][pin]["transition"] for found in measured)
            power[i, j] = internal_energy(cell, group, *labels[worst], measured[worst], vector_power, vdd)
        name = "rise" if out_edge else "fall"
        tables[f"cell_{name}"] = delay.tolist()
        tables[f"{name}_transition"] = transition.tolist()
        energy[f"{name}_power"] = power.tolist()
    if not tables:
        return None
    conditions = [condition for condition in cell.conditions if side is None or condition["side"] == side]
    senses = {member: logic.sense(member, group, pin, conditions) for member in group}
    return {"output": pin, "group": list(group), "side": side, "senses": senses, "tables": tables,
            "energy": energy if side is None else {}}


def internal_energy(cell, group, side, edge, found, vector_power, vdd):
    """Energy drawn from the supply on one edge, less leakage and the charge of rising loads, shared among
    the outputs that switch, in pJ."""
    condition = next(c for c in cell.conditions
                     if c["group"] == group and c["side"] == side and c["edge"] == edge)
    before = vector_power[json.dumps(condition["before"], sort_keys=True)]
    after = vector_power[json.dumps(condition["after"], sort_keys=True)]
    leak = (before + after) / 2 * found["window_ns"] * 1e-9
    loads_j = sum(found["load_pf"][out] * 1e-12 * vdd * vdd for out, value in condition["changes"].items() if value)
    share = max(len(condition["changes"]), 1)
    return (found["supply_j"] - leak - loads_j) / share * 1e12


def pairs(names):
    """Pins with a complement among names, as (pin, pin_N)."""
    return [(pin, pin + "_N") for pin in names if not pin.endswith("_N") and pin + "_N" in names]


def skew_table(arc_true, arc_complement, edge):
    """Crossing of the true output less that of the complement, for one edge of the input, in ps."""
    true_name = "cell_rise" if edge else "cell_fall"
    complement_name = "cell_fall" if edge else "cell_rise"
    true_delays = numpy.array(arc_true["tables"][true_name])
    complement_delays = numpy.array(arc_complement["tables"][complement_name])
    return ((true_delays - complement_delays) * 1000).tolist()


def skew(cell, result, runner, axes, limit_ps):
    """Rail skew of every output pair driven from a single-rail input, and the input's max_transition."""
    found = {}
    for pin in cell.inputs:
        if (pin,) not in logic.groups(cell.inputs):
            continue
        for true_pin, complement in splitter_pairs(cell):
            tables = {}
            for corner, figures in result["corners"].items():
                arcs = {arc["output"]: arc for arc in figures["arcs"] if arc["group"] == [pin] and arc["side"] is None}
                if true_pin not in arcs or complement not in arcs:
                    continue
                tables[corner] = {edge: skew_table(arcs[true_pin], arcs[complement], edge == "rise")
                                  for edge in ("rise", "fall")}
            if "slow_1p08V_125C" not in tables:
                continue
            worst = [max(abs(value) for edge in ("rise", "fall") for value in tables["slow_1p08V_125C"][edge][i])
                     for i in range(len(KIT_SLEWS))]
            crossing = limit_crossing(list(zip(KIT_SLEWS, worst)), limit_ps)
            if crossing is None:
                raise SimulationError(f"{cell.name}: the rail skew of {true_pin}/{complement} exceeds {limit_ps} ps "
                                      f"even at {KIT_SLEWS[0]} ns")
            limit = round_down(crossing, 4)
            checked = verify_skew(cell, runner, axes, pin, true_pin, complement, limit)
            if checked > limit_ps:
                limit = last_within(list(zip(KIT_SLEWS, worst)), limit_ps)
                checked = worst[KIT_SLEWS.index(limit)]
            found[pin] = {"pair": [true_pin, complement], "limit_ps": limit_ps, "tables_ps": tables,
                          "max_transition": limit, "worst_at_max_transition_ps": checked}
    return found


def verify_skew(cell, runner, axes, pin, true_pin, complement, slew):
    """Worst skew over the loads and both edges at one slew, simulated at the slow corner."""
    corner = "slow_1p08V_125C"
    copies = [{out: axes[out][index] for out in cell.outputs} for index in range(len(KIT_LOADS))]
    name = f"{corner}/skew_at_max_transition"
    side = next(condition["side"] for condition in cell.conditions if condition["group"] == (pin,))
    result = runner.all([(name, Deck(cell, corner, (pin,), side, slew, copies))])[name]
    worst = 0.0
    for copy in result:
        for edge in (1, 0):
            outputs = copy[edge]["outputs"]
            worst = max(worst, abs(outputs[true_pin]["delay"] - outputs[complement]["delay"]) * 1000)
    return worst
