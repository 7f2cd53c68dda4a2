#!/usr/bin/env python3
"""Fit the trim law's design constants to a code sweep and report its residual."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from texora.trim import DESIGN, Law, MID_CODE  # noqa: E402

LINE = re.compile(r"^vout_c(\d+)\s*=\s*(\S+)\s*$")


def read_sweep(path):
    sweep = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            sweep[int(match.group(1))] = float(match.group(2)) / 1000
    if sorted(sweep) != list(range(32)):
        raise SystemExit(f"{path}: the sweep does not hold all 32 codes")
    return sweep


def best_ctat(sweep, r16):
    v16 = sweep[MID_CODE]
    gains = {code: r16 / (r16 + MID_CODE - code) for code in sweep}
    numerator = sum((sweep[c] - v16 * gains[c]) * (1 - gains[c]) for c in sweep)
    denominator = sum((1 - gains[c]) ** 2 for c in sweep)
    return numerator / denominator


def residual(sweep, law):
    v16 = sweep[MID_CODE]
    return max(abs(law.predict(v16, code) - value) for code, value in sweep.items())


def fit(sweep):
    low, high = 20.0, 400.0
    for _ in range(200):
        third = (high - low) / 3
        a, b = low + third, high - third
        cost_a = residual(sweep, Law(best_ctat(sweep, a), a))
        cost_b = residual(sweep, Law(best_ctat(sweep, b), b))
        if cost_a < cost_b:
            high = b
        else:
            low = a
    r16 = (low + high) / 2
    return Law(best_ctat(sweep, r16), r16)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: fit_law.py RUN_LOG")
    sweep = read_sweep(argv[1])
    law = fit(sweep)
    print(f"fitted law: ctat = {law.ctat:.4f} V, r16 = {law.r16:.2f}, residual {residual(sweep, law) * 1e3:.3f} mV")
    print(f"design law: ctat = {DESIGN.ctat:.4f} V, r16 = {DESIGN.r16:.2f}, "
          f"residual {residual(sweep, DESIGN) * 1e3:.3f} mV")
    steps = [sweep[c + 1] - sweep[c] for c in range(31)]
    print(f"step: {min(steps) * 1e3:.3f} to {max(steps) * 1e3:.3f} mV")


if __name__ == "__main__":
    main(sys.argv)
