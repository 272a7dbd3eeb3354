"""ngspice runs for the command benches, and the waveform measures they share."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ERROR = re.compile(r"^[ \t]*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Too (few|many) parameters for subcircuit|"
                   r"could not find a valid modelname|Undefined parameter", re.M)


CORNERS = ("tt", "ss", "ff")


class SimError(RuntimeError):
    pass


def context():
    """The corner's header and the cells' netlist, which signoff hands to a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise SimError(f"{', '.join(missing)} not set: run this bench through signoff")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise SimError(f"{path} does not exist")
    return header, netlist, Path(os.environ["SIGNOFF_DIR"])


def corner():
    """Name, supply and temperature of the run's corner; a missing, unknown or garbled one raises."""
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP") if not os.environ.get(name)]
    if missing:
        raise SimError(f"{', '.join(missing)} not set: run this bench through signoff")
    name = os.environ["SIGNOFF_CORNER"]
    if name not in CORNERS:
        raise SimError(f"unknown corner {name!r}, not one of {', '.join(CORNERS)}")
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise SimError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} or SIGNOFF_TEMP {os.environ['SIGNOFF_TEMP']!r} is not a number") from None
    if not 1.0 <= vdd <= 2.0 or not -60 <= temp <= 160:
        raise SimError(f"{vdd:g} V and {temp:g} C is not a corner of this IP")
    return name, vdd, temp


def per_corner(table, name=None):
    """The entry of a table keyed by corner name for the run's corner; a corner it lacks raises."""
    name = corner()[0] if name is None else name
    if name not in table:
        raise SimError(f"no entry for corner {name!r}")
    return table[name]


def header_temperature(text):
    """The temperature of a header's one .temp line; none, several or a garbled one raises."""
    found = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise SimError(f"the header holds {len(found)} .temp lines, not one")
    try:
        return float(found[0])
    except ValueError:
        raise SimError(f".temp {found[0]} is not a number") from None


def temperature_line(temperature):
    """The deck's temperature as a parameter, because the cells' xhigh_po resistors take their temperature
    coefficient from it, which ngspice drops from the kit's model."""
    return f".param larvet_celsius = {temperature:g}"


def deck(title, body):
    """A whole deck around a body, with the corner's models and the cells under test."""
    header, netlist, _ = context()
    celsius = temperature_line(header_temperature(header.read_text()))
    return f"* {title}\n.include \"{header}\"\n{celsius}\n.include \"{netlist}\"\n{body}\n.end\n"


def start(name, text, folder=None):
    """Write NAME.sp and start ngspice on it in the background, one thread."""
    folder = Path(folder or context()[2])
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    process.larvet_log = folder / f"{name}.log"
    return process


def finish(process, timeout=None):
    """Wait for a run, and return its log; any ngspice error raises."""
    try:
        code = process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        raise SimError(f"{process.larvet_log.name}: no result within {timeout} s")
    text = process.larvet_log.read_text(errors="replace")
    check_log(text, process.larvet_log.name, code)
    return text


def check_log(text, name, code=0):
    for line in text.split("\n"):
        if ERROR.search(line):
            raise SimError(f"{name}: {line.strip()}")
    if code:
        raise SimError(f"{name}: ngspice exited with {code}")


def run(name, text, folder=None, timeout=None):
    return finish(start(name, text, folder), timeout)


def run_all(jobs, folder=None, timeout=None):
    """Run several (name, text) decks side by side and return their logs in order."""
    processes = [start(name, text, folder) for name, text in jobs]
    logs, failure = [], None
    for process in processes:
        try:
            logs.append(finish(process, timeout))
        except SimError as error:
            failure = failure or error
    if failure:
        raise failure
    return logs


def measures(text, names):
    """The values of named .meas or print results in a log; a missing or failed one raises."""
    found = {}
    for name in names:
        match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise SimError(f"measure {name} is missing from the log")
        found[name] = float(match[1])
    return found


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file, each vector written as a time and value pair."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimError(f"{path.name} is not a wrdata table: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise SimError(f"{path.name} has {data.shape[1]} columns for {len(columns)} vectors")
    table = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        table[name] = data[:, 2 * index + 1]
    return table


def crossings(time, value, level, rising=True):
    """Times, interpolated, at which value passes level in one direction."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise SimError("a waveform is empty, ragged or not finite")
    above = value >= level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, level, skip=0.0, least=5):
    """Mean frequency from the rising crossings after skip seconds, with at least least of them."""
    if least < 2:
        raise ValueError(f"a frequency needs two rising edges or more, not {least}")
    edges = crossings(time, value, level)
    edges = edges[edges >= skip]
    if edges.size < least:
        raise SimError(f"only {edges.size} rising edges after {skip:g} s, so there is no frequency to read")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(time, value, level, skip=0.0):
    """Mean share of each whole period spent above level, after skip seconds."""
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    rises = rises[rises >= skip]
    if rises.size < 3:
        raise SimError("fewer than three rising edges, so there is no duty cycle to read")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise SimError("a period holds other than one falling edge")
        highs.append((inside[0] - first) / (second - first))
    return float(np.mean(highs))
