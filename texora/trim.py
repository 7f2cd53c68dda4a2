"""Texora tester trim procedure."""

import math
from dataclasses import dataclass

TARGET = 0.600          # V
MID_CODE = 16
MAX_CODE = 31
READING_RANGE = (0.3, 0.9)
TIE = 1e-6              # V
EDGE = 1e-9             # LSB; rounding slack at code 0 and 31


class TrimError(ValueError):
    """A reading that the procedure cannot use."""


class TrimRangeError(TrimError):
    """The part needs a code outside 0 to 31 and is a reject."""

    def __init__(self, end, code):
        self.end = end
        self.code = code
        super().__init__(f"trim range exceeded: the part needs code {code:.2f}, beyond code {end}")


@dataclass(frozen=True)
class Law:
    """VREF(c) = ctat + (v16 - ctat) * r16 / (r16 + 16 - c), with r16 = R0(16) / Ru."""

    ctat: float
    r16: float

    def predict(self, v16, code):
        return self.ctat + (v16 - self.ctat) * self.r16 / (self.r16 + MID_CODE - code)

    def exact_code(self, v16):
        return MID_CODE + self.r16 * (TARGET - v16) / (TARGET - self.ctat)


# Design constants, fitted to the transistor code sweep at typical, 27 C and 1.2 V
# (make code-sweep, benches/code_sweep.sp through signoff sim, schematic).
DESIGN = Law(ctat=0.3531, r16=92.12)


def check_reading(v16):
    if v16 is None:
        raise TrimError("no reading at code 16")
    if isinstance(v16, bool) or not isinstance(v16, (int, float)):
        try:
            v16 = float(str(v16).strip())
        except ValueError:
            raise TrimError(f"reading {v16!r} is not a number in volts") from None
    v16 = float(v16)
    if not math.isfinite(v16):
        raise TrimError(f"reading {v16!r} is not finite")
    low, high = READING_RANGE
    if not low <= v16 <= high:
        raise TrimError(f"reading {v16} V lies outside {low} to {high} V")
    return v16


def margin(v16, law=DESIGN):
    """Distance of the unrounded code from the nearer end of the range, in LSB."""
    x = law.exact_code(check_reading(v16))
    return min(x, MAX_CODE - x)


def nearest(candidates, predicted):
    """Pick the code whose prediction is nearest the target; a tie goes to the lower code."""
    best = None
    for code in candidates:
        distance = abs(predicted(code) - TARGET)
        if best is None or distance < best[1] - TIE or (abs(distance - best[1]) <= TIE and code < best[0]):
            best = (code, distance)
    return best[0]


def trim_code(v16, law=DESIGN):
    """Return the trim code for a part that reads v16 volts at code 16, 27 C and 1.2 V."""
    v16 = check_reading(v16)
    x = law.exact_code(v16)
    if not -EDGE <= x <= MAX_CODE + EDGE:
        raise TrimRangeError(0 if v16 > TARGET else MAX_CODE, x)
    return nearest(range(MAX_CODE + 1), lambda code: law.predict(v16, code))
