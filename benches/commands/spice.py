"""ngspice runs for the command benches."""

import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FALLBACK = "Transient op started"
FATAL = re.compile(r"(?i)(^error|simulation interrupted|no such vector|timestep too small|aborted|singular matrix.*(?:gmin|source) stepping failed)")


class SimulationError(RuntimeError):
    """An ngspice run that did not give every figure it was asked for."""


def parse_figures(text, wanted):
    """Return {name: float} for each wanted 'name = number' line; fail on a missing or garbled one."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in wanted:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimulationError(f"figure {match.group(1)} is not a number: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise SimulationError(f"figure {match.group(1)} is not finite: {value}")
            found[match.group(1)] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SimulationError("ngspice gave no " + ", ".join(missing))
    return found


def run(deck, workdir, name, wanted):
    """Write deck into workdir, run ngspice in batch mode and return the wanted figures."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    print(f"running ngspice on {path}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {path}")
    fatal = [line for line in log.splitlines() if FATAL.search(line.strip())]
    if fatal:
        raise SimulationError(f"ngspice on {path}: {fatal[0].strip()}")
    if FALLBACK in log:
        raise SimulationError(f"ngspice on {path}: the operating point needed the transient fallback")
    return parse_figures(log, wanted)


def final_node_voltages(path):
    """Return {node: volts} at the last point of an ASCII raw file, circuit nodes only."""
    text = Path(path).read_text()
    if "Values:\n" not in text:
        raise SimulationError(f"{path} holds no values")
    header, data = text.split("Values:\n", 1)
    count = re.search(r"No. Variables: (\d+)", header)
    points = re.search(r"No. Points: (\d+)", header)
    if not count or not points:
        raise SimulationError(f"{path} has no variable or point count")
    count, points = int(count.group(1)), int(points.group(1))
    names = [line.split()[1] for line in header.split("Variables:\n", 1)[1].strip().splitlines()]
    values = data.split()
    if len(names) != count or len(values) != points * (count + 1):
        raise SimulationError(f"{path} is cut short")
    last = values[(points - 1) * (count + 1) + 1:points * (count + 1)]
    voltages = {}
    for name, value in zip(names, last):
        # device-internal nodes (OSDI's n.x... and #-suffixed ones) take no nodeset
        if name.startswith("v(") and "#" not in name and not name.startswith("v(n."):
            voltages[name[2:-1]] = float(value)
    if not voltages:
        raise SimulationError(f"{path} holds no node voltages")
    return voltages
