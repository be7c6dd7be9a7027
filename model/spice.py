"""Runs ngspice decks for the benches and reads back what they wrote."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
    r"no such command|Unable to open input file|^Undefined parameter|Too (few|many) parameters for subcircuit|"
    r"could not find a valid modelname|unknown subckt|Can't find model",
    re.M)
FAILED_MEASURE = re.compile(r"^\s*(\w+)\s*=\s*failed|meas\w*\s+\w+\s+(\w+).*failed", re.M | re.I)
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?![\w.])", re.M)


class SimulationError(RuntimeError):
    pass


def header():
    """The corner's models and parameters, and the cells under test, as signoff hands them over."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/run"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def corner():
    """Supply and temperature of the corner, as numbers."""
    return {
        "name": os.environ.get("SIGNOFF_CORNER", "tt"),
        "process": os.environ.get("SIGNOFF_PROCESS", "tt"),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "1.2")),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
        "coil_q": float(os.environ.get("SIGNOFF_COIL_Q", "11")),
    }


def run(deck, name, folder=None):
    """Write deck to NAME.sp, run ngspice in batch mode, and return its log text.

    The log goes to NAME.log beside the deck and never to stdout, because signoff reads every
    'name = value' line of a command bench's stdout as a figure.
    """
    folder = Path(folder) if folder else run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    bad = ERROR.search(text)
    if code != 0 or bad:
        where = bad.group(0).strip() if bad else f"exit code {code}"
        raise SimulationError(f"{name}: ngspice failed ({where}); see {log}")
    failed = FAILED_MEASURE.search(text)
    if failed:
        raise SimulationError(f"{name}: measure {failed.group(1) or failed.group(2)} failed; see {log}")
    return text


def measures(text):
    """The values of .meas lines in a log, by name."""
    values = {}
    for match in MEASURE.finditer(text):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def read_wrdata(path, names):
    """Columns of an ngspice 'wrdata' file (written with wr_singlescale), as arrays by name.

    The first column is the scale (time); names gives the vectors in the order they were written.
    """
    path = Path(path)
    names = list(names)
    if len(set(names)) != len(names) or "time" in names:
        raise SimulationError(f"vector names {names} repeat or take the scale's name")
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    if not path.read_text(errors="replace").strip():
        raise SimulationError(f"{path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(names)} vectors and a scale, "
                              f"{data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: holds values that are not finite")
    columns = {"time": data[:, 0]}
    columns.update({name: data[:, index + 1] for index, name in enumerate(names)})
    return columns


def wrdata_lines(path, vectors):
    """The .control lines that write vectors to path in the form read_wrdata reads."""
    return ["set wr_singlescale", f"wrdata {path} {' '.join(vectors)}"]


def figure(name, value):
    """Print one figure in the form signoff reads."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} has no value")
    print(f"{name} = {value:.6g}", flush=True)
