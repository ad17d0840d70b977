"""ngspice decks and waveforms"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy

KIT = "ihp-sg13g2"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
CORNERS = {
    "typ_1p20V_25C": {"section": "mos_tt", "vdd": 1.2, "temp": 25},
    "slow_1p08V_125C": {"section": "mos_ss", "vdd": 1.08, "temp": 125},
}
SUPPLIES = ("VDD", "VSS")


class SimulationError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root)


def kit_liberty(corner):
    """The kit's standard-cell Liberty of a corner."""
    return kit_root() / KIT_LIBERTY.format(corner=corner)


def spiceinit():
    """The kit's .spiceinit, which loads the PSP model and sets the model search path."""
    path = kit_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SimulationError(f"no kit .spiceinit at {path}")
    return path


def subckt_ports(netlist, cell):
    """Port order of a cell in its netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimulationError(f"netlist {netlist} is missing")
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", re.IGNORECASE)
    for line in netlist.read_text().splitlines():
        match = pattern.match(line)
        if match:
            ports = [port for port in match.group(1).split() if "=" not in port]
            if not ports:
                raise SimulationError(f"{netlist}: .subckt {cell} has no ports")
            return ports
    raise SimulationError(f"{netlist} holds no .subckt {cell}")


def header(title, corner, netlist):
    """Title, models, temperature and the cell's netlist of a deck."""
    setting = CORNERS[corner]
    return [
        f"* {title}",
        f".lib cornerMOSlv.lib {setting['section']}",
        f".temp {setting['temp']}",
        f".include {Path(netlist).resolve()}",
    ]


def ramp(start, duration, vdd, rising, stop):
    """PWL of one pin: a straight edge at start, back again one window later."""
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    back = start + stop
    return (f"PWL(0 {low} {start:.6g}n {low} {start + duration:.6g}n {high} "
            f"{back:.6g}n {high} {back + duration:.6g}n {low})")


def run(folder, deck_lines, outputs=("waves.txt",)):
    """Run one deck in its own folder on one thread; return the CPU seconds that ngspice took."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit(), folder / ".spiceinit")
    (folder / "deck.sp").write_text("\n".join(deck_lines) + "\n")
    environment = dict(os.environ, PDK=KIT)
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SimulationError("ngspice is not on the PATH")
    with open(folder / "ngspice.out", "w") as log:
        process = subprocess.Popen([ngspice, "-b", "deck.sp"], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = (folder / "ngspice.out").read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited {process.returncode}: {tail(text)}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise SimulationError(f"{folder}: ngspice reported {line.strip()!r}")
    for name in outputs:
        if not (folder / name).is_file():
            raise SimulationError(f"{folder}: ngspice wrote no {name}: {tail(text)}")
    return cpu


def tail(text, lines=5):
    return " | ".join(text.strip().splitlines()[-lines:])


def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"waveform file {path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path}: too few lines")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise SimulationError(f"{path}: first line is not a header of vector names")
    try:
        rows = numpy.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise SimulationError(f"{path}: rows do not have {len(names)} columns")
    if not numpy.all(numpy.isfinite(rows)):
        raise SimulationError(f"{path}: holds a value that is not finite")
    if numpy.any(numpy.diff(rows[:, 0]) < 0):
        raise SimulationError(f"{path}: time runs backwards")
    return {name: rows[:, index] for index, name in enumerate(names)}


def read_printed(path, names):
    """Values printed as 'name = number' lines; every name must be there."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"output {path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.()]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{path}: cannot read {line!r}") from None
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"{path}: no value printed for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def crossing(times, values, level, rising, after=0.0, before=None):
    """First time after `after` (and before `before`) at which the waveform crosses level in the given sense."""
    times, values = numpy.asarray(times), numpy.asarray(values)
    limit = times[-1] if before is None else before
    first = max(int(numpy.searchsorted(times, after, side="right")) - 1, 0)
    last = int(numpy.searchsorted(times, limit, side="right"))
    t, v = times[first:last], values[first:last]
    sense = "rising" if rising else "falling"
    if len(t) >= 2:
        above = v >= level if rising else v <= level
        for i in numpy.nonzero(~above[:-1] & above[1:])[0]:
            found = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
            if after <= found <= limit:
                return float(found)
    raise SimulationError(f"no {sense} crossing of {level:.4g} between {after:.4g} and {limit:.4g}")


def integral(times, values, start, stop):
    """Trapezoidal integral of a waveform between two times."""
    times, values = numpy.asarray(times), numpy.asarray(values)
    if start < times[0] or stop > times[-1] or stop <= start:
        raise SimulationError(f"integral from {start:.4g} to {stop:.4g} outside the waveform")
    inside = (times > start) & (times < stop)
    t = numpy.concatenate(([start], times[inside], [stop]))
    v = numpy.interp(t, times, values)
    return float(numpy.sum((v[1:] + v[:-1]) * numpy.diff(t)) / 2)
