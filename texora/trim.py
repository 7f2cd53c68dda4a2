"""Texora tester trim procedure."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

TARGET = 0.600          # V
MID_CODE = 16
MAX_CODE = 31
MIN_MARGIN = 1.0        # LSB kept clear of each end of the range
READING_RANGE = (0.3, 0.9)
TIE = 1e-6              # V
EDGE = 1e-9             # LSB; rounding slack at the guard band's edges


class TrimError(ValueError):
    """A reading that the procedure cannot use."""


class TrimRangeError(TrimError):
    """The part needs a code within MIN_MARGIN of an end of the range, or beyond it, and is a reject."""

    def __init__(self, end, code):
        self.end = end
        self.code = code
        where = "beyond" if not 0 <= code <= MAX_CODE else f"less than {MIN_MARGIN:g} LSB inside"
        super().__init__(f"trim range exceeded: the part needs code {code:.2f}, {where} code {end}")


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
# (make code-sweep on the circuit of commit 929a44e, tx_core extracted).
DESIGN = Law(ctat=0.3416, r16=91.22)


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
    if low * 1000 <= v16 <= high * 1000:
        raise TrimError(f"reading {v16} lies outside {low} to {high} V and looks like millivolts; give volts")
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
    """Return the trim code for a part that reads v16 volts at code 16, 27 C and 1.2 V.

    A part whose unrounded code lies less than MIN_MARGIN from either end is a reject: the
    guard band holds the spread of the law at the ends of the range.
    """
    v16 = check_reading(v16)
    x = law.exact_code(v16)
    if not MIN_MARGIN - EDGE <= x <= MAX_CODE - MIN_MARGIN + EDGE:
        raise TrimRangeError(0 if v16 > TARGET else MAX_CODE, x)
    return nearest(range(MAX_CODE + 1), lambda code: law.predict(v16, code))


def read_file(path):
    """Read a file that holds one reading in volts, optionally followed by V."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error.strerror}") from None
    words = text.split()
    if not words:
        raise TrimError(f"{path} holds no reading")
    return parse_reading(" ".join(words), source=path)


def parse_reading(text, source="the command line"):
    words = text.split()
    if len(words) == 2 and words[1] in ("V", "mV"):
        if words[1] == "mV":
            raise TrimError(f"reading {text!r} from {source} is in millivolts; give volts")
        words = words[:1]
    if len(words) != 1:
        raise TrimError(f"{source} holds {text!r}, not one reading in volts")
    return check_reading(words[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m texora.trim",
                                     description="Trim code of a part from its VREF reading at code 16, 27 C and 1.2 V.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("reading", nargs="?", help="the reading in volts, such as 0.5964")
    source.add_argument("--file", help="a file that holds the one reading in volts")
    args = parser.parse_args(argv)
    try:
        v16 = read_file(args.file) if args.file is not None else parse_reading(args.reading)
        code = trim_code(v16)
    except TrimRangeError as error:
        print(f"reject: {error}", file=sys.stderr)
        return 3
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"code {code}")
    print(f"margin {margin(v16):.2f} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
