#!/usr/bin/env python3
"""Datasheet plots, generated from the runs of make plots."""

import math
import re
import sys
from pathlib import Path

CORNERS = ["tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold"]
PROCESS_CORNERS = ["tt", "slow_cold", "fast_hot"]     # the sweeps at 1.2 V or at 27 C repeat the others
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red", "slow_hot": "tab:orange",
           "fast_cold": "tab:purple"}
SWEEP_TEMPS = [85 - 5 * step for step in range(26)]   # vout_t0 is 85 C, vout_t25 is -40 C
CODES = range(32)
SIZE_IN = (6.4, 4.0)                                  # 640 x 400 px at 100 dpi
DPI = 100

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
RUN_AT = re.compile(r"^\* run at ([^,]+), (\S+) V, (\S+) C(, .*)?$")
SWEEP_DECK = re.compile(r"^running ngspice on (\S*/sweep_\d+\.sp)\s*$")


class PlotError(RuntimeError):
    """A run, curve or figure that a plot needs is missing or not a number."""


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{what} is not finite: {text!r}")
    return value


def read_text(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path.read_text()


def figures(path, names):
    """Return {name: float} for each 'name = number' line of a log; each name must appear, with one value."""
    found = {}
    for line in read_text(path).splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name = match.group(1)
            value = number(match.group(2), f"{path}: {name}")
            if name in found and found[name] != value:
                raise PlotError(f"{path}: {name} is printed twice, as {found[name]} and {value}")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path} gives no {', '.join(missing)}")
    return found


def one_folder(run, bench, corner):
    """The folder of a run's one simulation: RUN/spec/BENCH/CORNER where a row runs more, else its one CORNER_* folder."""
    if not run.is_dir():
        raise PlotError(f"{run} is missing: make plots runs it")
    exact = run / "spec" / bench / corner
    if exact.is_dir():
        return exact
    folders = sorted((run / "spec" / bench).glob(f"{corner}*"))
    folders = [folder for folder in folders if folder.name == corner or folder.name.startswith(corner + "_")]
    if len(folders) != 1:
        raise PlotError(f"{run}/spec/{bench} should hold one run at {corner}, holds {len(folders)}")
    return folders[0]


def supply_and_temp(deck):
    """The supply (V) and temperature (C) of a deck's run, from the line that signoff heads it with."""
    lines = read_text(deck).splitlines()
    match = RUN_AT.match(lines[0]) if lines else None
    if not match:
        raise PlotError(f"{deck} does not start with '* run at PROCESS, V V, T C'")
    return number(match.group(2), f"{deck}: supply"), number(match.group(3), f"{deck}: temperature")


def curve(path, columns):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, as lists of floats."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].split() != columns:
        raise PlotError(f"{path} should head its columns {' '.join(columns)}")
    data = [[] for _ in columns]
    for number_of_line, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise PlotError(f"{path}:{number_of_line} holds {len(fields)} values, not {len(columns)}")
        for column, field in zip(data, fields):
            column.append(number(field, f"{path}:{number_of_line}"))
    if len(data[0]) < 2:
        raise PlotError(f"{path} holds fewer than two points")
    return data


def agree(what, seen, printed, tolerance):
    if abs(seen - printed) > tolerance:
        raise PlotError(f"{what}: the curve gives {seen:.6g}, its bench printed {printed:.6g}")


def read_trim_tc(runs, corner):
    """VREF in mV at each temperature of SWEEP_TEMPS after trim, with the code and the supply."""
    folder = one_folder(runs / f"trim_tc_{corner}", "trim_tc", corner)
    log = folder / "command.log"
    printed = figures(log, ["code", "v27_mv", "points"])
    if printed["points"] != len(SWEEP_TEMPS):
        raise PlotError(f"{log}: the sweep has {printed['points']:g} points, not {len(SWEEP_TEMPS)}")
    # the sweep deck that gave the printed figures is the last one run before them
    sweep = None
    for line in read_text(log).splitlines():
        match = SWEEP_DECK.match(line)
        if match:
            sweep = Path(match.group(1))
        if line.startswith("points ="):
            break
    if sweep is None:
        raise PlotError(f"{log} names no sweep deck")
    sweep = folder / sweep.name
    names = [f"vout_t{k}" for k in range(len(SWEEP_TEMPS))]
    values = figures(sweep.with_suffix(".log"), names + ["vout_mv"])
    agree(f"{sweep.with_suffix('.log')}: VREF at 27 C", values["vout_mv"], printed["v27_mv"], 1e-3)
    header = read_text(folder / "header.spice")
    supply = re.findall(r"^\.param vdd=(\S+)\s*$", header, re.M)
    if len(supply) != 1 or re.search(r"^\.param vdd=", read_text(sweep), re.M):
        raise PlotError(f"{folder}: the sweep's supply is not the one .param vdd of header.spice")
    return [values[name] for name in names], int(printed["code"]), number(supply[0], f"{folder}/header.spice: vdd")


def read_psrr(runs, corner):
    """Frequency (Hz) and PSRR (dB) at VREF."""
    folder = one_folder(runs / f"psrr_{corner}", "psrr", corner)
    freq, rej = curve(folder / "psrr_curve.txt", ["frequency", "rej"])
    if abs(freq[0] - 1) > 1e-6 or abs(freq[-1] - 1e7) > 1e-3 * 1e7:
        raise PlotError(f"{folder}/psrr_curve.txt runs from {freq[0]:g} to {freq[-1]:g} Hz, not 1 Hz to 10 MHz")
    printed = figures(folder / "run.log", ["psrr_db", "psrr_1meg_db"])
    agree(f"{folder}: worst PSRR to 10 kHz", min(r for f, r in zip(freq, rej) if f <= 1e4 * (1 + 1e-9)),
          printed["psrr_db"], 1e-3)
    agree(f"{folder}: PSRR at 1 MHz", rej[min(range(len(freq)), key=lambda k: abs(freq[k] - 1e6))],
          printed["psrr_1meg_db"], 1e-3)
    return freq, rej, supply_and_temp(folder / "run.sp")


def read_startup(runs, corner):
    """Time (s), supply source and VREF (V) from the 10 us ramp."""
    folder = one_folder(runs / f"startup_{corner}", "startup", corner)
    time, vsup, vref = curve(folder / "startup_curve.txt", ["time", "v(vsup)", "v(vref)"])
    printed = figures(folder / "run.log", ["vref_final_mv", "vref_peak_mv", "t_supply", "settle_us", "kicks"])
    agree(f"{folder}: final VREF (mV)", 1000 * vref[-1], printed["vref_final_mv"], 1e-2)
    agree(f"{folder}: peak VREF (mV)", 1000 * max(vref), printed["vref_peak_mv"], 1e-2)
    return time, vsup, vref, printed, supply_and_temp(folder / "run.sp")


def read_code_sweep(runs, corner):
    """VREF in mV at each trim code, at 27 C."""
    folder = one_folder(runs / f"code_sweep_{corner}", "code_sweep", corner)
    names = [f"vout_c{code}" for code in CODES]
    values = figures(folder / "run.log", names)
    supply, temp = supply_and_temp(folder / "run.sp")
    if temp != 27:
        raise PlotError(f"{folder}/run.sp runs at {temp:g} C, not 27 C (make plots runs it with --at temp=27)")
    return [values[name] for name in names], supply


def read_noise(runs, corner):
    """Frequency (Hz) and output noise density (uV/rtHz) at VREF."""
    folder = one_folder(runs / f"noise_{corner}", "noise", corner)
    freq, density = curve(folder / "noise_curve.txt", ["frequency", "onoise_spectrum"])
    printed = figures(folder / "run.log", ["vn_10k_uv"])
    at_10k = density[min(range(len(freq)), key=lambda k: abs(freq[k] - 1e4))] * 1e6
    agree(f"{folder}: noise at 10 kHz (uV/rtHz)", at_10k, printed["vn_10k_uv"], 1e-3)
    return freq, [value * 1e6 for value in density], supply_and_temp(folder / "run.sp")


def read_output(runs, corner):
    """Frequency (Hz) and output impedance (ohm) at VREF, the load included."""
    folder = one_folder(runs / f"output_{corner}", "output", corner)
    freq, zout = curve(folder / "zout_curve.txt", ["frequency", "zout"])
    printed = figures(folder / "run.log", ["zout_1k_ohm", "zout_1meg_ohm"])
    for hz, name in ((1e3, "zout_1k_ohm"), (1e6, "zout_1meg_ohm")):
        agree(f"{folder}: {name}", zout[min(range(len(freq)), key=lambda k: abs(freq[k] - hz))], printed[name],
              1e-3 * printed[name])
    return freq, zout, supply_and_temp(folder / "run.sp")


def read_line_step(runs, corner):
    """Time (s), VDD and VREF (V) through the supply steps."""
    folder = one_folder(runs / f"line_step_{corner}", "line_step", corner)
    time, vdd, vref, _ = curve(folder / "line_step_curve.txt", ["time", "v(vdd)", "v(vref)", "v(xdut.xref.vbg)"])
    printed = figures(folder / "run.log", ["rise_up_mv", "fall_down_mv", "kicked"])
    if printed["kicked"] != 0:
        raise PlotError(f"{folder}: the start-up kicked during the supply steps")
    return time, vdd, vref, supply_and_temp(folder / "run.sp")


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed: python3 -m pip install --target /tmp/mpl matplotlib==3.9.2,"
                        " then run with PYTHONPATH=/tmp/mpl") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(fig)
    print(f"plot: wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)


def plot_vref_temperature(plt, data, path):
    fig, ax = plt.subplots(figsize=SIZE_IN)
    for corner, (mv, code, supply) in data.items():
        ax.plot(SWEEP_TEMPS, mv, marker=".", color=COLOURS[corner], label=f"{corner}, {supply:g} V, code {code}")
    ax.axhline(600, color="grey", linewidth=0.8, linestyle=":")
    ax.set_xlabel("Temperature (°C)")
    ax.set_ylabel("VREF (mV)")
    ax.set_title("VREF over temperature after trim, nominal part")
    ax.set_xlim(-40, 85)
    low = min(min(mv) for mv, _, _ in data.values())
    high = max(max(mv) for mv, _, _ in data.values())
    ax.set_ylim(min(low, 600) - 1, max(high, 600) + 1)
    ax.grid(True, linewidth=0.4)
    ax.legend(fontsize=8)
    save(plt, fig, path)


def plot_spectrum(plt, data, path, ylabel, title, log_y=False, mark_hz=None):
    """One curve a corner against frequency, 1 Hz to 10 MHz."""
    fig, ax = plt.subplots(figsize=SIZE_IN)
    draw = ax.loglog if log_y else ax.semilogx
    for corner, (freq, values, (supply, temp)) in data.items():
        draw(freq, values, color=COLOURS[corner], label=f"{corner}, {supply:g} V, {temp:g} °C")
    if mark_hz is not None:
        ax.axvline(mark_hz, color="grey", linewidth=0.8, linestyle=":")
    ax.set_xlabel("Frequency (Hz)")
    ax.set_ylabel(ylabel)
    ax.set_title(title)
    ax.set_xlim(1, 1e7)
    ax.grid(True, which="both", linewidth=0.4)
    ax.legend(fontsize=8)
    save(plt, fig, path)


def plot_startup(plt, data, path):
    """The runs go to 160 us; the plot ends 10 us past the last settling, rounded up to 10 us.

    The bench's settling time is the last time VREF is outside 1% of its final value, so
    nothing beyond the plot's end leaves that band."""
    settled_us = max(1e6 * printed["t_supply"] + printed["settle_us"] for _, _, _, printed, _ in data.values())
    run_us = min(1e6 * time[-1] for time, *_ in data.values())
    end_us = min(run_us, 10 * math.ceil(settled_us / 10) + 10)
    fig, ax = plt.subplots(figsize=SIZE_IN)
    for corner, (time, vsup, vref, _, (supply, temp)) in data.items():
        us = [1e6 * t for t in time]
        ax.plot(us, vsup, color=COLOURS[corner], linestyle="--", linewidth=1)
        ax.plot(us, vref, color=COLOURS[corner], label=f"{corner}, {supply:g} V, {temp:g} °C")
    ax.plot([], [], color="black", linestyle="--", linewidth=1, label="VDD at the source (dashed)")
    ax.plot([], [], color="black", label="VREF (solid)")
    ax.set_xlabel("Time (us)")
    ax.set_ylabel("Voltage (V)")
    ax.set_title("Start-up from a 10 us supply ramp, 10 pF load, code 16")
    ax.set_xlim(0, end_us)
    ax.text(0.98, 0.04, f"runs to {run_us:.0f} us; VREF within 1% of final after {settled_us:.1f} us",
            transform=ax.transAxes, ha="right", fontsize=8)
    ax.set_ylim(0, 1.4)
    ax.grid(True, linewidth=0.4)
    ax.legend(fontsize=8, loc="center right", bbox_to_anchor=(1, 0.61), ncol=2)
    save(plt, fig, path)


def plot_line_step(plt, data, path):
    """VREF through the supply's steps, each corner against its own level before the steps."""
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True, gridspec_kw={"height_ratios": [1, 2]})
    for corner, (time, vdd, vref, (supply, temp)) in data.items():
        us = [1e6 * t for t in time]
        level = vref[min(range(len(time)), key=lambda k: abs(time[k] - 55e-6))]
        top.plot(us, vdd, color=COLOURS[corner])
        bottom.plot(us, [1000 * (v - level) for v in vref], color=COLOURS[corner], label=f"{corner}, {temp:g} °C")
    top.set_ylabel("VDD (V)")
    bottom.set_ylabel("VREF change (mV)")
    bottom.set_xlabel("Time (us)")
    top.set_title("Supply steps of 0.24 V in 100 ns, 10 pF load, code 16")
    bottom.set_xlim(40, 260)
    for ax in (top, bottom):
        ax.grid(True, linewidth=0.4)
    bottom.legend(fontsize=8, ncol=2)
    save(plt, fig, path)


def plot_trim_code(plt, data, path):
    fig, ax = plt.subplots(figsize=SIZE_IN)
    for corner, (mv, supply) in data.items():
        ax.plot(list(CODES), mv, marker=".", color=COLOURS[corner], label=f"{corner}, {supply:g} V, 27 °C")
    ax.set_xlabel("Trim code")
    ax.set_ylabel("VREF (mV)")
    ax.set_title("VREF against trim code at 27 °C, nominal part")
    ax.set_xlim(0, 31)
    ax.set_xticks(range(0, 32, 4))
    ax.grid(True, linewidth=0.4)
    ax.legend(fontsize=8)
    save(plt, fig, path)


def main(argv):
    if len(argv) > 3:
        raise SystemExit("usage: plot_datasheet.py [RUNS [DOC]]")
    runs = Path(argv[1] if len(argv) > 1 else "build/plots")
    doc = Path(argv[2] if len(argv) > 2 else "doc")
    try:
        plt = pyplot()
        trim_tc, psrr, startup, code_sweep, noise, output, line_step = {}, {}, {}, {}, {}, {}, {}
        for corner in PROCESS_CORNERS:
            trim_tc[corner] = read_trim_tc(runs, corner)
            mv, code, supply = trim_tc[corner]
            print(f"trim_tc {corner}: code {code}, VREF {min(mv):.2f} to {max(mv):.2f} mV over -40 to 85 C",
                  flush=True)
            code_sweep[corner] = read_code_sweep(runs, corner)
            mv, _ = code_sweep[corner]
            print(f"code_sweep {corner}: VREF {mv[0]:.1f} mV at code 0 to {mv[-1]:.1f} mV at code 31", flush=True)
        for corner in CORNERS:
            psrr[corner] = read_psrr(runs, corner)
            freq, rej, _ = psrr[corner]
            print(f"psrr {corner}: {len(freq)} points, {rej[0]:.1f} dB at 1 Hz", flush=True)
            startup[corner] = read_startup(runs, corner)
            printed = startup[corner][3]
            print(f"startup {corner}: final VREF {printed['vref_final_mv']:.2f} mV, settled in "
                  f"{printed['settle_us']:.2f} us, {printed['kicks']:g} kick", flush=True)
            noise[corner] = read_noise(runs, corner)
            freq, density, _ = noise[corner]
            print(f"noise {corner}: {len(freq)} points, {density[0]:.2f} uV/rtHz at 1 Hz", flush=True)
            output[corner] = read_output(runs, corner)
            freq, zout, _ = output[corner]
            print(f"output {corner}: {zout[0]:.1f} ohm at {freq[0]:g} Hz", flush=True)
            line_step[corner] = read_line_step(runs, corner)
            print(f"line_step {corner}: {len(line_step[corner][0])} points", flush=True)
        doc.mkdir(parents=True, exist_ok=True)
        plot_vref_temperature(plt, trim_tc, doc / "vref_temperature.png")
        plot_spectrum(plt, psrr, doc / "psrr.png", "PSRR at VREF (dB)", "Supply rejection at VREF, 10 pF load, code 16")
        plot_spectrum(plt, noise, doc / "noise.png", "Output noise (uV/rtHz)", "Noise density at VREF, 10 pF load, code 16",
                      log_y=True, mark_hz=1e4)
        plot_spectrum(plt, output, doc / "zout.png", "Output impedance (ohm)",
                      "Output impedance at VREF, 10 pF load included, code 16", log_y=True)
        plot_startup(plt, startup, doc / "startup.png")
        plot_line_step(plt, line_step, doc / "line_step.png")
        plot_trim_code(plt, code_sweep, doc / "trim_code.png")
    except PlotError as error:
        raise SystemExit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main(sys.argv)
