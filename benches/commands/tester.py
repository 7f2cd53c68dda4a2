"""Command benches for signoff: the tester trim and the trimmed temperature sweep."""

import math
import os
import sys
from pathlib import Path

from benches.commands import spice
from texora import trim

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import core_sizes  # noqa: E402
STATE_MV = (35.0, 75.0)       # drop across R0 in the settled core, over -40 to 85 C
VREF_MV = (450.0, 750.0)
SWEEP_TEMPS = [85 - 5 * step for step in range(26)]
SWEEP_AGREEMENT_MV = 0.5      # sweep at 27 C against its own operating point
SWEEP_KINK_MV = 1.0           # largest second difference of a settled 5 C sweep

DECK = """* Texora trim bench: {title}
.include {header}
{override}
.include {netlist}
.include {top}
.param code={code} vstart={{vdd}} tramp=10u
{extra}
.include {frame}
Xdut vdd 0 vref t4 t3 t2 t1 t0 texora
.nodeset v(xdut.vg)={{vdd-{vsg}}} v(xdut.xref.va)={va} v(xdut.xref.vb)={va} v(xdut.xref.vq8)={vq8} v(xdut.xref.vbg)=0.6 v(vref)=0.6 v(xdut.xref.flag)={{vdd}} v(xdut.xref.kick)=0 v(xdut.xref.late)=0 v(xdut.xref.xstart.pull)=0 v(xdut.xref.xstart.ptat)={{vdd-0.45}} v(xdut.xref.vtrim)=0.74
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

# The sweep starts from a settled operating point at 25 C and runs out to each end, so that
# every point continues from a settled neighbour 5 C away. Swept upward from -40 C at
# slow_cold, the continuation left the settled branch near -35 C; a sweep started cold at
# 85 C failed to converge for one mismatch sample at tt. With ngspice's default of 50
# iterations a point, one slow_cold sample fell back to gmin stepping at every point and
# ran for over ten minutes; 300 iterations let each point converge from its neighbour.
SWEEP = OP + """option itl2=300
dc temp 25 85 5
let up = v(vref)*1000
let up_r0 = (v(xdut.xref.vb)-v(xdut.xref.vq8))*1000
set up_plot = $curplot
dc temp 25 -40 -5
let down = v(vref)*1000
let down_r0 = (v(xdut.xref.vb)-v(xdut.xref.vq8))*1000
* printed from 85 C down: the upward sweep reversed, without its 25 C point, then the downward one
let top = length({$up_plot}.up) - 1
let index = 0
while index < top
  let value = {$up_plot}.up[top - index]
  let drop = {$up_plot}.up_r0[top - index]
  echo "vout_t$&index = $&value"
  echo "vr0_t$&index = $&drop"
  let index = index + 1
end
let k = 0
while k < length(down)
  let value = down[k]
  let drop = down_r0[k]
  echo "vout_t$&index = $&value"
  echo "vr0_t$&index = $&drop"
  let index = index + 1
  let k = k + 1
end
"""


def nodesets(celsius):
    """Initial guesses for the settled core, the first one following VBE with temperature."""
    va = 0.65 - 0.0015 * (celsius - 27)
    return [
        {"va": f"{va:.3f}", "vq8": f"{va - 0.185e-3 * (celsius + 273.15):.3f}", "vsg": "0.55"},
        {"va": f"{va:.3f}", "vq8": f"{va - 0.185e-3 * (celsius + 273.15):.3f}", "vsg": "0.5"},
        {"va": "0.65", "vq8": "0.6", "vsg": "0.55"},
        {"va": "0.65", "vq8": "0.6", "vsg": "0.6"},
        {"va": "0.65", "vq8": "0.6", "vsg": "0.45"},
    ]


# A supply ramp that settles the macro by transient; its last point gives every node's guess
# (only the last microsecond is stored).
SETTLE = """set filetype=ascii
tran 50n 120u 119u
write {raw}
"""


def deck(title, code, analysis, guess, override="", extra=""):
    return DECK.format(title=title, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       top=ROOT / "cells/texora.sp", frame=ROOT / "benches/frame.inc", override=override, code=code,
                       analysis=analysis, extra=extra, **guess)


def settled_guess(name, workdir, code, override):
    """Settle the macro from a supply ramp and return .nodeset lines for every node at its end."""
    raw = f"{name}_settle.raw"
    guess = nodesets(27)[0]
    spice.run(deck(f"settling ramp at code {code}", code, SETTLE.format(raw=raw), guess, override, ".param vstart=0"),
              workdir, f"{name}_settle", [])
    voltages = spice.final_node_voltages(Path(workdir) / raw)
    lines = [f".nodeset v({node})={value:.9g}" for node, value in voltages.items()]
    return "\n".join(lines)


def check_state(name, vr0_values, vout_values):
    for value in vr0_values:
        if not STATE_MV[0] <= value <= STATE_MV[1]:
            raise spice.SimulationError(f"{name}: drop across R0 is {value:.2f} mV, not the settled core's")
    for value in vout_values:
        if not VREF_MV[0] <= value <= VREF_MV[1]:
            raise spice.SimulationError(f"{name}: VREF is {value:.1f} mV, not the settled core's")


def settled(name, workdir, celsius, title, code, analysis, override, wanted, check):
    """Run a deck from each initial guess in turn until its operating point is the settled core's.

    Last, every node is guessed from the end of a supply ramp settled by transient, so that
    the operating point still converges directly where Newton loses its way (seen in two
    slow_cold samples of thirty)."""
    guesses = nodesets(celsius)
    attempts = [(guess, lambda: "") for guess in guesses]
    attempts.append((guesses[0], lambda: settled_guess(name, workdir, code, override)))
    errors = []
    for attempt, (guess, extra) in enumerate(attempts):
        try:
            figures = spice.run(deck(title, code, analysis, guess, override, extra()), workdir, f"{name}_{attempt}",
                                wanted)
            check(figures)
            return figures
        except spice.SimulationError as error:
            print(f"{name}: initial guess {attempt} failed: {error}", flush=True)
            errors.append(str(error))
    raise spice.SimulationError(f"{name}: no initial guess reached the settled core ({errors[-1]})")


def check_op(name):
    return lambda figures: check_state(name, [figures["vr0_mv"]], [figures["vout_mv"]])


def tester_trim(workdir):
    """Take the tester reading at code 16, 27 C and 1.2 V, and return it with the procedure's code."""
    figures = settled("reading", workdir, 27, "tester reading at code 16, 27 C, 1.2 V", 16, OP,
                      ".temp 27\n.param vdd=1.2", ["vout_mv", "vr0_mv"], check_op("reading"))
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
    celsius = float(os.environ.get("SIGNOFF_TEMP", "27"))
    figures = settled("trimmed", workdir, celsius, f"trimmed output at code {code}", code, OP, "",
                      ["vout_mv", "vr0_mv"], check_op("trimmed"))
    print(f"vr0_mv = {figures['vr0_mv']:.4f}")
    print(f"vout_mv = {figures['vout_mv']:.4f}")


def check_sweep(v27, curve, drops):
    """Hold a trimmed sweep to the settled core and to its own operating point at 27 C."""
    check_state("sweep", drops, curve + [v27])
    between = curve[SWEEP_TEMPS.index(30)] + (curve[SWEEP_TEMPS.index(25)] - curve[SWEEP_TEMPS.index(30)]) * 0.6
    if abs(between - v27) > SWEEP_AGREEMENT_MV:
        raise spice.SimulationError(f"the sweep reads {between:.3f} mV at 27 C, its operating point {v27:.3f} mV")
    kinks = [abs(curve[k - 1] - 2 * curve[k] + curve[k + 1]) for k in range(1, len(curve) - 1)]
    if max(kinks) > SWEEP_KINK_MV:
        worst = kinks.index(max(kinks)) + 1
        raise spice.SimulationError(f"the sweep jumps by {max(kinks):.3f} mV near {SWEEP_TEMPS[worst]} C")


def settled_sweep(name, workdir, title, code, before=""):
    """The temperature sweep at a code, from a settled point at 27 C, held to the settled core."""
    wanted = ["vout_mv", "vr0_mv"] + [f"{kind}_t{k}" for k in range(len(SWEEP_TEMPS)) for kind in ("vout", "vr0")]

    def check(figures):
        curve = [figures[f"vout_t{k}"] for k in range(len(SWEEP_TEMPS))]
        drops = [figures[f"vr0_t{k}"] for k in range(len(SWEEP_TEMPS))]
        check_sweep(figures["vout_mv"], curve, drops)

    return settled(name, workdir, 27, title, code, before + SWEEP, ".temp 27", wanted, check)


def run_trim_tc(workdir):
    code = tester_trim(workdir)
    figures = settled_sweep("sweep", workdir, f"trimmed sweep at code {code}", code)
    v27 = figures["vout_mv"]
    values = [figures[f"vout_t{k}"] for k in range(len(SWEEP_TEMPS))] + [v27]
    print(f"points = {len(SWEEP_TEMPS)}")
    print(f"v27_mv = {v27:.4f}")
    print(f"vmax_mv = {max(values):.4f}")
    print(f"vmin_mv = {min(values):.4f}")
    print(f"tc_ppm = {box_tc_ppm(max(values), min(values), v27):.3f}")


# Mismatch terms of the trimmed slope: (term, group, instance, kit coefficient of the
# threshold's sigma in V um). The kit draws delvto with this coefficient over sqrt(W L).
MOS_TERMS = [
    ("pair_a", "pair", "xcore.xmna.nsg13_lv_nmos", 0.0039),
    ("pair_b", "pair", "xcore.xmnb.nsg13_lv_nmos", 0.0039),
    ("load_1", "first-stage loads", "xota.xml1.nsg13_lv_pmos", 0.0022),
    ("load_2", "first-stage loads", "xota.xml2.nsg13_lv_pmos", 0.0022),
    ("replica", "second stage", "xota.xmr.nsg13_lv_pmos", 0.0022),
    ("sink_diode", "second stage", "xota.xmd.nsg13_lv_nmos", 0.0039),
    ("sink", "second stage", "xota.xms.nsg13_lv_nmos", 0.0039),
    ("second_stage", "second stage", "xota.xmp2.nsg13_lv_pmos", 0.0022),
    ("m1", "mirror", "xmirror.xm1.nsg13_lv_pmos", 0.0022),
    ("m2", "mirror", "xmirror.xm2.nsg13_lv_pmos", 0.0022),
    ("m3", "mirror", "xmirror.xm3.nsg13_lv_pmos", 0.0022),
    ("cascode_1", "mirror", "xmirror.xmc1.nsg13_lv_pmos", 0.0022),
    ("cascode_2", "mirror", "xmirror.xmc2.nsg13_lv_pmos", 0.0022),
    ("cascode_3", "mirror", "xmirror.xmc3.nsg13_lv_pmos", 0.0022),
    ("buffer_pair_1", "buffer", "xbuf.xm1.nsg13_lv_nmos", 0.0039),
    ("buffer_pair_2", "buffer", "xbuf.xm2.nsg13_lv_nmos", 0.0039),
    ("buffer_load_3", "buffer", "xbuf.xm3.nsg13_lv_pmos", 0.0022),
    ("buffer_load_4", "buffer", "xbuf.xm4.nsg13_lv_pmos", 0.0022),
]

# Resistor chains as (term, first long unit, units). The kit's rppd mismatch is 1.5 % of
# sheet resistance over sqrt(W L), so a chain's sigma follows from its units.
RPPD_SMM = 0.015
RESISTOR_TERMS = [("r1a", "xcore.xr1ak_0.nr1", "R1_UNITS"), ("r1b", "xcore.xr1bk_0.nr1", "R1_UNITS"),
                  ("r3", "xcore.xr3k_0.nr1", "R3_UNITS")]
# single rppd devices: (term, group, instance), each at its own sigma
UNIT_TERMS = [("m1_source", "mirror", "xmirror.xr1.nr1"), ("m2_source", "mirror", "xmirror.xr2.nr1"),
              ("m3_source", "mirror", "xmirror.xr3.nr1")]
TEMPS_HOT, TEMPS_COLD = 0, len(SWEEP_TEMPS) - 1


def chain_sigma(units):
    """Relative sigma of a chain of (long, short) rppd units."""
    long_units, short_units = units
    width = core_sizes.RESISTOR_WIDTH
    long_r, short_r = core_sizes.LONG_UNIT, core_sizes.SHORT_UNIT + 0.25   # heads add about a square
    variance = long_units * (long_r * RPPD_SMM / math.sqrt(width * core_sizes.LONG_UNIT)) ** 2 + \
        short_units * (short_r * RPPD_SMM / math.sqrt(width * core_sizes.SHORT_UNIT)) ** 2
    return math.sqrt(variance) / (long_units * long_r + short_units * short_r)


def curve_of(figures):
    return [figures[f"vout_t{k}"] / 1000 for k in range(len(SWEEP_TEMPS))], figures["vout_mv"] / 1000


def trimmed_slope_ppm(term, nominal, shape):
    """Slope left by a term once a continuous trim has removed its error at 27 C, in ppm/C."""
    (curve, v27), (base, base27), (step, step27) = term, nominal, shape
    error27 = v27 - base27
    weight = error27 / (step27 - base27)
    residual = [value - low - weight * (high - low) for value, low, high in zip(curve, base, step)]
    span = SWEEP_TEMPS[TEMPS_HOT] - SWEEP_TEMPS[TEMPS_COLD]
    return (residual[TEMPS_HOT] - residual[TEMPS_COLD]) / span / base27 * 1e6


def run_tc_terms(workdir):
    """Each mismatch term at one sigma alone, and the slope it leaves after trim."""
    nominal = curve_of(settled_sweep("nominal", workdir, "nominal sweep at code 16", 16))
    shape = curve_of(settled_sweep("trim_step", workdir, "nominal sweep at code 17", 17))
    shares = {}
    groups = {}
    for term, group, device, coefficient in MOS_TERMS:
        path = f"@n.xdut.xref.{device}"
        before = (f"let sigma = {coefficient}/sqrt({path}[w]*{path}[l]*1e12)\n"
                  f"echo \"sigma_{term} = $&sigma\"\n"
                  f"alter {path}[delvto] = $&sigma\n")
        figures = settled_sweep(term, workdir, f"sweep with {term} one sigma up", 16, before)
        shares[term] = trimmed_slope_ppm(curve_of(figures), nominal, shape)
        groups.setdefault(group, []).append(shares[term])
    for term, unit, sizes in RESISTOR_TERMS:
        units = getattr(core_sizes, sizes)
        sigma = chain_sigma(units)
        long_r, short_r = core_sizes.LONG_UNIT, core_sizes.SHORT_UNIT + 0.25
        total = units[0] * long_r + units[1] * short_r
        path = f"@n.xdut.xref.{unit}"
        before = f"alter {path}[l] = {core_sizes.LONG_UNIT * 1e-6 * (1 + sigma * total / long_r):.9g}\n"
        print(f"sigma_{term} = {sigma:.6g}")
        figures = settled_sweep(term, workdir, f"sweep with {term} one sigma up", 16, before)
        shares[term] = trimmed_slope_ppm(curve_of(figures), nominal, shape)
        groups.setdefault("resistors", []).append(shares[term])
    for term, group, unit in UNIT_TERMS:
        path = f"@n.xdut.xref.{unit}"
        before = (f"let sigma = {RPPD_SMM}/sqrt({path}[w]*{path}[l]*1e12)\n"
                  f"echo \"sigma_{term} = $&sigma\"\n"
                  f"alter {path}[l] = {path}[l]*(1 + sigma)\n")
        figures = settled_sweep(term, workdir, f"sweep with {term} one sigma up", 16, before)
        shares[term] = trimmed_slope_ppm(curve_of(figures), nominal, shape)
        groups.setdefault(group, []).append(shares[term])
    for term, share in shares.items():
        print(f"share_{term}_ppm = {share:.4f}")
    total = 0.0
    for group, values in groups.items():
        rss = math.sqrt(sum(value * value for value in values))
        total += rss * rss
        print(f"group_{group.replace(' ', '_').replace('-', '_')}_ppm = {rss:.4f}")
    print(f"total_sigma_ppm = {math.sqrt(total):.4f}")


def box_tc_ppm(vmax, vmin, v27, span=125.0):
    """Box-method temperature coefficient in ppm/C."""
    if v27 <= 0:
        raise ValueError(f"VREF at 27 C is {v27}")
    return (vmax - vmin) / (v27 * span) * 1e6


def main(argv):
    runs = {"trim": run_trim, "trim_tc": run_trim_tc, "tc_terms": run_tc_terms}
    if len(argv) != 2 or argv[1] not in runs:
        sys.exit("usage: python3 -m benches.commands.tester trim|trim_tc|tc_terms")
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        runs[argv[1]](workdir)
    except (spice.SimulationError, trim.TrimError, KeyError, OSError, ValueError) as error:
        sys.exit(f"{argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
