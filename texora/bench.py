"""Command benches for signoff: the tester trim and the trimmed temperature sweep."""

import os
import sys
from pathlib import Path

from texora import spice, trim

ROOT = Path(__file__).resolve().parents[1]
STATE_MV = (35.0, 75.0)       # drop across R0 in the settled core, over -40 to 85 C
VREF_MV = (450.0, 750.0)
SWEEP_AGREEMENT_MV = 0.5

DECK = """* Texora trim bench: {title}
.include {header}
{override}
.include {netlist}
.include {top}
.include {frame}
.param code={code}
Xdut vdd 0 vref t4 t3 t2 t1 t0 texora
.nodeset v(xdut.vg)={{vdd-0.55}} v(xdut.xref.va)=0.65 v(xdut.xref.vb)=0.65 v(xdut.xref.vq8)=0.6 v(xdut.xref.vbg)=0.6 v(vref)=0.6
.control
set num_threads=1
{analysis}
.endc
.end
"""

OP = """op
let vout_mv = v(vref)*1000
let vr0_mv = (v(xdut.xref.vb)-v(xdut.xref.vq8))*1000
echo "vout_mv = $&vout_mv"
echo "vr0_mv = $&vr0_mv"
"""

# The sweep runs from the hot end down: swept upward from -40 C at slow_cold, the
# continuation left the settled branch near -35 C, while the downward sweep agrees
# with separate operating points. A fresh operating point at -40 C checks it.
SWEEP = """op
let v27_mv = v(vref)*1000
echo "v27_mv = $&v27_mv"
dc temp 85 -40 -5
let vout = v(vref)*1000
let vr0 = (v(xdut.xref.vb)-v(xdut.xref.vq8))*1000
let points = length(vout)
let vmax_mv = vecmax(vout)
let vmin_mv = vecmin(vout)
let vr0_min_mv = vecmin(vr0)
let vr0_max_mv = vecmax(vr0)
let vcold_mv = vout[points-1]
echo "points = $&points"
echo "vmax_mv = $&vmax_mv"
echo "vmin_mv = $&vmin_mv"
echo "vr0_min_mv = $&vr0_min_mv"
echo "vr0_max_mv = $&vr0_max_mv"
echo "vcold_mv = $&vcold_mv"
option temp=-40
op
let vcold_op_mv = v(vref)*1000
echo "vcold_op_mv = $&vcold_op_mv"
"""


def deck(title, code, analysis, override=""):
    return DECK.format(title=title, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       top=ROOT / "cells/texora.sp", frame=ROOT / "benches/frame.inc", override=override, code=code,
                       analysis=analysis)


def check_state(name, vr0_values, vout_values):
    for value in vr0_values:
        if not STATE_MV[0] <= value <= STATE_MV[1]:
            raise spice.SimulationError(f"{name}: drop across R0 is {value:.2f} mV, not the settled core's")
    for value in vout_values:
        if not VREF_MV[0] <= value <= VREF_MV[1]:
            raise spice.SimulationError(f"{name}: VREF is {value:.1f} mV, not the settled core's")


def tester_trim(workdir):
    """Take the tester reading at code 16, 27 C and 1.2 V, and return it with the procedure's code."""
    figures = spice.run(deck("tester reading at code 16, 27 C, 1.2 V", 16, OP, ".temp 27\n.param vdd=1.2"),
                        workdir, "reading", ["vout_mv", "vr0_mv"])
    check_state("reading", [figures["vr0_mv"]], [figures["vout_mv"]])
    v16 = figures["vout_mv"] / 1000
    print(f"v16_mv = {figures['vout_mv']:.4f}")
    print(f"margin_lsb = {trim.margin(v16):.4f}")
    try:
        code = trim.trim_code(v16)
    except trim.TrimRangeError as error:
        print(f"reject: {error}")
        code = error.end
    print(f"code = {code}")
    return code


def run_trim(workdir):
    code = tester_trim(workdir)
    figures = spice.run(deck(f"trimmed output at code {code}", code, OP), workdir, "trimmed", ["vout_mv", "vr0_mv"])
    check_state("trimmed", [figures["vr0_mv"]], [figures["vout_mv"]])
    print(f"vr0_mv = {figures['vr0_mv']:.4f}")
    print(f"vout_mv = {figures['vout_mv']:.4f}")


def run_trim_tc(workdir):
    code = tester_trim(workdir)
    names = ["v27_mv", "points", "vmax_mv", "vmin_mv", "vr0_min_mv", "vr0_max_mv", "vcold_mv", "vcold_op_mv"]
    figures = spice.run(deck(f"trimmed sweep at code {code}", code, SWEEP), workdir, "sweep", names)
    if figures["points"] < 26:
        raise spice.SimulationError(f"the sweep has {figures['points']:.0f} points, not 26")
    if abs(figures["vcold_mv"] - figures["vcold_op_mv"]) > SWEEP_AGREEMENT_MV:
        raise spice.SimulationError(f"the sweep ends at {figures['vcold_mv']:.3f} mV at -40 C, but an operating "
                                    f"point there gives {figures['vcold_op_mv']:.3f} mV")
    vmax = max(figures["vmax_mv"], figures["v27_mv"])
    vmin = min(figures["vmin_mv"], figures["v27_mv"])
    check_state("sweep", [figures["vr0_min_mv"], figures["vr0_max_mv"]], [vmin, vmax])
    print(f"v27_mv = {figures['v27_mv']:.4f}")
    print(f"vmax_mv = {vmax:.4f}")
    print(f"vmin_mv = {vmin:.4f}")
    print(f"tc_ppm = {box_tc_ppm(vmax, vmin, figures['v27_mv']):.3f}")


def box_tc_ppm(vmax, vmin, v27, span=125.0):
    """Box-method temperature coefficient in ppm/C."""
    if v27 <= 0:
        raise ValueError(f"VREF at 27 C is {v27}")
    return (vmax - vmin) / (v27 * span) * 1e6


def main(argv):
    if len(argv) != 2 or argv[1] not in ("trim", "trim_tc"):
        sys.exit("usage: python3 -m texora.bench trim|trim_tc")
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        (run_trim if argv[1] == "trim" else run_trim_tc)(workdir)
    except (spice.SimulationError, trim.TrimError, KeyError, OSError) as error:
        sys.exit(f"{argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
