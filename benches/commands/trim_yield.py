"""Trim yield of the Verilog-A model."""

import argparse
import ctypes
import math
import os
import random
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from benches.commands import spice
from benches.commands.model import compile_model
from texora import model, trim

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/texora.limits.toml"
LIBRARY = "/usr/local/lib/libngspice.so"
CORNERS = ("tt", "slow_cold", "fast_hot")
SEED = 1
PARTS = 1000
SAMPLES = 30
TEST_SUPPLY = 1.2
SUPPLIES = (1.08, 1.2, 1.32)
WINDOW = (0.596, 0.604)          # V, after trim at 27 C
VARIED = model.MODEL_KEYS[2:]
GROUPS = ("q1_", "q8_", "r1a", "r1b", "r3", "r0", "m2", "m3", "vos", "vbuf")
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")


class YieldError(RuntimeError):
    """A run whose inputs or simulations cannot give the yield."""


# parameter logs

def parse_parameters(text, source):
    """Return {name: value} of every varied model parameter in a model bench log."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match or match.group(1) not in VARIED:
            continue
        name, value = match.group(1), match.group(2).strip()
        try:
            number_value = float(value)
        except ValueError:
            raise YieldError(f"{source}, line {number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(number_value):
            raise YieldError(f"{source}, line {number}: {name} is not finite: {value!r}")
        if name in found:
            raise YieldError(f"{source}, line {number}: {name} is given twice")
        found[name] = number_value
    missing = [name for name in VARIED if name not in found]
    if missing:
        raise YieldError(f"{source} gives no " + ", ".join(missing))
    return found


def read_parameters(path):
    if not path.is_file():
        raise YieldError(f"no model bench log {path}")
    return parse_parameters(path.read_text(errors="replace"), path)


def nominal_log(runs, corner):
    return runs / f"{corner}_nominal/spec/model_parameters/{corner}/command.log"


def sample_log(runs, corner, sample):
    return runs / f"{corner}_samples/spec/model_parameters/{corner}_sample_{sample}/command.log"


def corner_supplies(path=LIMITS):
    with open(path, "rb") as stream:
        corners = {entry["name"]: float(entry["vdd"]) for entry in tomllib.load(stream).get("corner", [])}
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise YieldError(f"{path} gives no supply for " + ", ".join(missing))
    return corners


@dataclass
class Corner:
    name: str
    nominal: dict
    deviations: list


def load_corner(runs, corner, supply, samples):
    nominal = read_parameters(nominal_log(runs, corner))
    nominal.update({"vdd0": supply, "ib0": model.BENCH_CURRENT})
    drawn = [read_parameters(sample_log(runs, corner, sample)) for sample in range(1, samples + 1)]
    return Corner(corner, nominal, deviations(drawn))


# draw of parts

def deviations(samples):
    """Each sample's distance from the samples' mean, over sqrt(n - 1)."""
    if len(samples) < 2:
        raise YieldError("the draw needs two mismatch samples or more")
    scale = 1 / math.sqrt(len(samples) - 1)
    mean = {key: sum(sample[key] for sample in samples) / len(samples) for key in VARIED}
    return [{key: (sample[key] - mean[key]) * scale for key in VARIED} for sample in samples]


def draw_weights(seed, parts, samples):
    generator = random.Random(seed)
    return [[generator.gauss(0.0, 1.0) for _ in range(samples)] for _ in range(parts)]


def part_parameters(nominal, spread, weights, keys=VARIED):
    """Nominal plus the weighted deviations, for the given keys only."""
    if len(weights) != len(spread):
        raise YieldError(f"{len(weights)} weights for {len(spread)} samples")
    params = dict(nominal)
    for key in keys:
        params[key] = nominal[key] + sum(weight * deviation[key] for weight, deviation in zip(weights, spread))
    return params


def group_keys(prefix):
    return [key for key in VARIED if key.startswith(prefix)]


def check_groups():
    for key in VARIED:
        owners = [prefix for prefix in GROUPS if key.startswith(prefix)]
        if len(owners) != 1:
            raise YieldError(f"parameter {key} falls in {len(owners)} groups")


# tester decision

@dataclass
class Outcome:
    part: int
    corner: str
    reading: float
    margin: float
    code: int = None
    vref: dict = field(default_factory=dict)

    @property
    def rejected(self):
        return self.code is None

    @property
    def vref_ok(self):
        return not self.rejected and all(WINDOW[0] <= value <= WINDOW[1] for value in self.vref.values())

    @property
    def passed(self):
        return self.vref_ok


def tester_outcome(part, corner, reading):
    try:
        margin = trim.margin(reading)
        code = trim.trim_code(reading)
    except trim.TrimRangeError:
        return Outcome(part, corner, reading, margin)
    except trim.TrimError as error:
        raise YieldError(f"part {part} at {corner}: {error}") from None
    return Outcome(part, corner, reading, margin, code)


def worst_vref(outcomes):
    """Return (outcome, supply) with VREF farthest from the target among trimmed parts."""
    worst = None
    for outcome in outcomes:
        if outcome.rejected:
            continue
        for supply, value in outcome.vref.items():
            if worst is None or abs(value - trim.TARGET) > abs(worst[0].vref[worst[1]] - trim.TARGET):
                worst = (outcome, supply)
    return worst


def worst_margin(outcomes):
    worst = None
    for outcome in outcomes:
        if worst is None or outcome.margin < worst.margin:
            worst = outcome
    return worst


# ngspice in this process

PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


class Spice:
    """libngspice loaded once, for every netlist of the run."""

    def __init__(self, library=LIBRARY):
        os.environ["OMP_NUM_THREADS"] = "1"
        self.lines = []
        self.exited = None
        self.library = ctypes.CDLL(library)
        self.library.ngSpice_Init.argtypes = [PRINT, STATUS, EXIT, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p,
                                              ctypes.c_void_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)

        # Keep the callbacks referenced, because ngspice calls them for as long as it is loaded.
        self.callbacks = (PRINT(self.on_print), STATUS(lambda text, ident, user: 0), EXIT(self.on_exit))
        self.library.ngSpice_Init(*self.callbacks, None, None, None, None)
        self.command("set num_threads=1")

    def on_print(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def on_exit(self, status, immediate, quit, ident, user):
        self.exited = status
        return 0

    def check(self, what, start):
        """Fail on anything ngspice wrote to stderr since start, or on its exit."""
        if self.exited is not None:
            raise YieldError(f"ngspice exited with {self.exited} during {what}")
        errors = []
        for line in self.lines[start:]:
            stream, _, text = line.partition(" ")
            if stream == "stderr" or spice.FATAL.search(text.strip()):
                errors.append(text.strip())
        if any(spice.FALLBACK in line for line in self.lines[start:]):
            errors.append("the operating point needed the transient fallback")
        if errors:
            raise YieldError(f"ngspice during {what}: " + " / ".join(errors[:5]))

    def command(self, text):
        start = len(self.lines)
        status = self.library.ngSpice_Command(text.encode())
        if status != 0:
            raise YieldError(f"ngspice refused '{text}' ({status})")
        self.check(f"'{text}'", start)

    def circuit(self, lines):
        start = len(self.lines)
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        if self.library.ngSpice_Circ(array) != 0:
            raise YieldError(f"ngspice did not load the netlist '{lines[0]}'")
        self.check(f"loading '{lines[0]}'", start)

    def plot(self):
        return (self.library.ngSpice_CurPlot() or b"").decode()

    def op(self):
        """Run an operating point and return its plot's name, which must be new."""
        before = self.plot()
        self.command("op")
        after = self.plot()
        if after == before or not after.startswith("op"):
            raise YieldError(f"op gave no new plot (still '{after}')")
        return after

    def value(self, plot, name):
        pointer = self.library.ngGet_Vec_Info(f"{plot}.{name}".encode())
        if not pointer or not pointer.contents.real or pointer.contents.length != 1:
            raise YieldError(f"op plot {plot} holds no {name}")
        value = pointer.contents.real[0]
        if not math.isfinite(value):
            raise YieldError(f"{name} in op plot {plot} is not finite: {value}")
        return value

    def clear(self):
        self.command("destroy all")
        self.command("remcirc")


def netlist(title, entries):
    """One supply, then for each entry (name, parameters, code) a model card, trim pins and an instance."""
    lines = [f"* Texora trim yield: {title}", ".temp 27", f"Vdd vdd 0 {TEST_SUPPLY}"]
    for name, params, code in entries:
        lines.append(model.model_card(params, f"tx_{name}"))

        # Pins follow VDD as a gain of 1 or 0, so that one alter of Vdd moves them too.
        for bit in range(5):
            lines.append(f"E{bit}_{name} t{bit}_{name} 0 vdd 0 {code >> bit & 1}")
        lines.append(f"N{name} vdd 0 vref_{name} t4_{name} t3_{name} t2_{name} t1_{name} t0_{name} tx_{name}")
    lines.append(".end")
    return lines


def evaluate(engine, title, entries, supplies=(TEST_SUPPLY,)):
    """Return {supply: {name: VREF in volts}} for every entry, all in one op for each supply."""
    engine.circuit(netlist(title, entries))
    result = {}
    for supply in supplies:
        engine.command(f"alter vdd dc={supply}")
        plot = engine.op()
        result[supply] = {name: engine.value(plot, f"vref_{name}") for name, _, _ in entries}
    engine.clear()
    return result


# the run

def trim_corner(engine, corner, weights):
    started = time.time()
    parts = [part_parameters(corner.nominal, corner.deviations, vector) for vector in weights]
    readings = evaluate(engine, f"{corner.name}, code 16", [(f"p{index}", params, trim.MID_CODE)
                                                            for index, params in enumerate(parts)])[TEST_SUPPLY]
    outcomes = [tester_outcome(index, corner.name, readings[f"p{index}"]) for index in range(len(parts))]
    trimmed = [outcome for outcome in outcomes if not outcome.rejected]
    print(f"{corner.name}: read {len(parts)} parts at code 16, {len(outcomes) - len(trimmed)} rejects", flush=True)

    if trimmed:
        entries = [(f"p{outcome.part}", parts[outcome.part], outcome.code) for outcome in trimmed]
        trimmed_vref = evaluate(engine, f"{corner.name}, trimmed", entries, SUPPLIES)
        for outcome in trimmed:
            outcome.vref = {supply: trimmed_vref[supply][f"p{outcome.part}"] for supply in SUPPLIES}
    print(f"{corner.name}: trimmed parts at {', '.join(f'{supply} V' for supply in SUPPLIES)} "
          f"in {time.time() - started:.1f} s", flush=True)
    return outcomes


def explain(engine, corner, weights, outcome):
    """Reading at code 16 for each group's deviation alone, and the part's reach at codes 0 and 31."""
    part = part_parameters(corner.nominal, corner.deviations, weights)
    entries = [("nominal", corner.nominal, trim.MID_CODE), ("part", part, trim.MID_CODE),
               ("code0", part, 0), ("code31", part, trim.MAX_CODE)]
    for prefix in GROUPS:
        alone = part_parameters(corner.nominal, corner.deviations, weights, group_keys(prefix))
        entries.append((f"g_{prefix.rstrip('_')}", alone, trim.MID_CODE))
    values = evaluate(engine, f"part {outcome.part} at {corner.name}, groups alone", entries)[TEST_SUPPLY]
    shares = {prefix.rstrip("_"): (values[f"g_{prefix.rstrip('_')}"] - values["nominal"]) * 1e3 for prefix in GROUPS}
    return {"nominal": values["nominal"], "part": values["part"], "code0": values["code0"],
            "code31": values["code31"], "shares": shares}


def describe(outcome, cause):
    lines = []
    code = "none (reject)" if outcome.rejected else str(outcome.code)
    lines.append(f"  code {code}, margin {outcome.margin:.2f} LSB, reading at code 16 {outcome.reading * 1e3:.2f} mV")
    lines.append(f"  reach at 27 C and {TEST_SUPPLY} V: {cause['code0'] * 1e3:.2f} mV at code 0, "
                 f"{cause['code31'] * 1e3:.2f} mV at code 31")
    total = (cause["part"] - cause["nominal"]) * 1e3
    lines.append(f"  reading at code 16 against the nominal part's {cause['nominal'] * 1e3:.2f} mV: {total:+.2f} mV")
    lines.append("  share of each group alone (mV):")
    for name, share in cause["shares"].items():
        lines.append(f"    {name:5s} {share:+8.3f}")
    rest = total - sum(cause["shares"].values())
    lines.append(f"    {'rest':5s} {rest:+8.3f}  (interaction of the groups)")
    largest = max(cause["shares"], key=lambda name: abs(cause["shares"][name]))
    lines.append(f"  largest share: {largest}")
    return lines


def summary(outcomes, parts, samples, worst, worst_cause, thin, thin_cause):
    lines = [f"Texora trim yield on the Verilog-A model",
             f"seed {SEED}, {parts} parts drawn from {samples} mismatch samples at each of {', '.join(CORNERS)}",
             f"pass: 27 C, VDD {', '.join(f'{supply}' for supply in SUPPLIES)} V, VREF "
             f"{WINDOW[0] * 1e3:.0f} to {WINDOW[1] * 1e3:.0f} mV; the procedure rejects a part with "
             f"less than {trim.MIN_MARGIN:g} LSB of margin"]
    good = sum(all(outcomes[corner][index].passed for corner in CORNERS) for index in range(parts))
    lines.append(f"yield: {good} of {parts} ({100 * good / parts:.1f}%)")
    lines.append("")
    lines.append(f"{'corner':10s} {'rejects':>8s} {'misses on VREF':>15s}")
    for corner in CORNERS:
        trimmed = [outcome for outcome in outcomes[corner] if not outcome.rejected]
        rejects = parts - len(trimmed)
        misses = sum(not outcome.passed for outcome in trimmed)
        lines.append(f"{corner:10s} {rejects:8d} {misses:15d}")
    lines.append("")
    if worst is None:
        lines.append("worst VREF after trim: no part was trimmed")
    else:
        outcome, supply = worst
        value = outcome.vref[supply]
        lines.append(f"worst VREF after trim: part {outcome.part} at {outcome.corner}, {supply} V: "
                     f"{value * 1e3:.2f} mV ({(value - trim.TARGET) * 1e3:+.2f} mV)")
        lines += describe(outcome, worst_cause)
    lines.append("")
    lines.append(f"smallest margin: part {thin.part} at {thin.corner}: {thin.margin:.2f} LSB")
    lines += describe(thin, thin_cause)
    return lines


def run(runs, parts, samples):
    check_groups()
    supplies = corner_supplies()
    corners = {name: load_corner(runs, name, supplies[name], samples) for name in CORNERS}
    print(f"read the nominal part and {samples} samples at {', '.join(CORNERS)}", flush=True)
    weights = draw_weights(SEED, parts, samples)
    print(f"drew {parts} parts with seed {SEED}", flush=True)

    engine = Spice()
    (runs / "osdi").mkdir(parents=True, exist_ok=True)
    osdi = compile_model(runs / "osdi")

    # Load the model with the osdi command, because the shared library knows pre_osdi only
    # inside a deck's .control block.
    engine.command(f"osdi {osdi}")
    outcomes = {name: trim_corner(engine, corners[name], weights) for name in CORNERS}

    every = [outcome for name in CORNERS for outcome in outcomes[name]]
    worst = worst_vref(every)
    thin = worst_margin(every)
    worst_cause = explain(engine, corners[worst[0].corner], weights[worst[0].part], worst[0]) if worst else None
    thin_cause = explain(engine, corners[thin.corner], weights[thin.part], thin)
    return summary(outcomes, parts, samples, worst, worst_cause, thin, thin_cause)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m benches.commands.trim_yield")
    parser.add_argument("--runs", type=Path, default=Path("build/trim_yield"),
                        help="folder of the model bench runs, <corner>_nominal and <corner>_samples")
    parser.add_argument("--parts", type=int, default=PARTS)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args(argv[1:])
    started = time.time()
    try:
        lines = run(args.runs, args.parts, args.samples)
    except (YieldError, spice.SimulationError, model.ModelError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"trim_yield: {error}")
    lines.append("")
    lines.append(f"run time {time.time() - started:.0f} s")
    text = "\n".join(lines) + "\n"
    print()
    print(text, end="")
    (args.runs / "summary.txt").write_text(text)
    print(f"wrote {args.runs / 'summary.txt'}")


if __name__ == "__main__":
    main(sys.argv)
