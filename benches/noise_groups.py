#!/usr/bin/env python3
"""Flicker noise shares of Texora's device groups."""

import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^(onoise_\S+(?: [^=]*?)?)\s*=\s*(\S+)\s*$")
FLICKER = ("_flicker", "_1overf", "1/f noise", "_1overfbe", "_1overfbep")

# (group, block, device pattern); the first match wins, and every device falls in a group
GROUPS = [
    ("pair", "xcore", r"nsg13_lv_nmos"),
    ("trim_switches", "xcore", r"nsg13_lv_pmos"),
    ("npn", "xcore", r"qnpn13g2"),
    ("core_resistors", "xcore", r""),
    ("loads", "xota", r"^x(ml1|ml2)\."),
    ("second_stage", "xota", r""),
    ("mirror", "xmirror", r""),
    ("buffer", "xbuf", r""),
    ("startup_trim", "xstart", r""),
    ("startup_trim", "xtrim", r""),
    ("bench", "", r""),
]
NAMES = list(dict.fromkeys(group for group, _, _ in GROUPS))


class NoiseError(RuntimeError):
    """A noise listing that cannot give the shares."""


def group_of(name):
    """The group of one noise line's device, from its path below the macro."""
    path = name.split(".", 1)[1] if "." in name else name
    parts = path.split(".")
    block, device = "", path
    if parts[:2] == ["xdut", "xref"] and len(parts) > 3:
        block, device = parts[2], ".".join(parts[3:])
    for group, owner, pattern in GROUPS:
        if owner in ("", block) and (owner or not block) and re.search(pattern, device):
            return group
    return "bench"


def flicker_power(text):
    """Return {group: flicker noise power at the output} from a listing of 'name = density' lines."""
    power = dict.fromkeys(NAMES, 0.0)
    lines = 0
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            continue
        name = match.group(1).strip()
        if not name.endswith(FLICKER):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise NoiseError(f"line {number}: {name} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise NoiseError(f"line {number}: {name} is not finite")
        power[group_of(name)] += value * value
        lines += 1
    if not lines or sum(power.values()) <= 0:
        raise NoiseError("the listing holds no flicker noise")
    return power


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_1hz.txt"
    try:
        power = flicker_power(path.read_text())
    except (OSError, NoiseError) as error:
        sys.exit(f"noise_groups: {path}: {error}")
    total = sum(power.values())
    print(f"noise_groups: flicker power of {len(NAMES)} groups from {path.name}", flush=True)
    for group in NAMES:
        print(f"flicker_{group}_pct = {100 * power[group] / total:.3f}")


if __name__ == "__main__":
    main()
