"""Command bench for signoff: the Verilog-A model against the transistors."""

import math
import os
import subprocess
import sys
from pathlib import Path

from benches.commands import spice, tester
from texora import model

ROOT = Path(__file__).resolve().parents[2]
MODEL_SOURCE = ROOT / "model/texora.va"
SWEEP_CODE = 16
MODEL_TEMPS = [-40 + 5 * step for step in range(26)]

# tx_core's nodes driven by sources, its trim switches driven by tx_trimdrv from the
# mirror's own rail, as in the macro
HEAD = """* Texora model blocks: {title}
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Xmirror vdd 0 vg ma mb mbg ib_ota ib_buf ib_start vtrim tx_mirror
Vg vg 0 {{vdd-0.55}}
Vma ma 0 0.65
Vmb mb 0 0.65
Vmbg mbg 0 0.6
Xcore vdd 0 ca cb cq8 cbg nd1 nd2 ntail tg4 tg3 tg2 tg1 tg0 tgb4 tgb3 tgb2 tgb1 tgb0 tx_core
Xtrim vdd 0 vtrim flag t4 t3 t2 t1 t0 tg4 tg3 tg2 tg1 tg0 tgb4 tgb3 tgb2 tgb1 tgb0 tx_trimdrv
VT4 t4 0 {{vdd}}
VT3 t3 0 0
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0
"""

TAIL = """.control
set num_threads=1
{analysis}
.endc
.end
"""

# Q1 and R1A on one swept source, Q8 on another with vb following it, so that R0
# carries only what Voff puts across it. The start-up is left out and flag held high.
CORE = HEAD + """Vflag flag 0 {{vdd}}
Vota ib_ota 0 0.4
Vbuf ib_buf 0 0.4
Vstart ib_start 0 0.4
Vsw s 0 0.6
Vsa s ca 0
Vs8 s cq8 0
Eb cb0 0 cq8 0 1
Voff cb cb0 0
Vbg cbg 0 0.6
{guess}
""" + TAIL

# Initial guesses, tried in turn where an operating point needs ngspice's transient
# fallback. The core deck solves each point from scratch, and one slow_cold sample of
# thirty stalled at -15 C from the first guess alone.
CORE_GUESSES = [".nodeset v(vtrim)=0.74", ".nodeset v(vtrim)=0.53",
                ".nodeset v(vtrim)=0.74 v(xmirror.vcas)={{vdd-0.68}} v(xmirror.cas_bias)=0.34"]

# The pair's gates and the mirror's drains are held at the core's levels, and the
# amplifier drives the mirror gates, released as the start-up leaves it. The start-up
# itself is left out: with va held by a source it has a second state, with its flag low
# and the gates pulled down. A servo in the bench sets vb - va so that M1 carries
# the core's current: 1 mV for each nA off, so the leg is right within a few ppm. It is
# bounded to 10 mV, because unbounded it found a state with vb at 100 V.
SERVO = 1e6                      # V/A

LOOP = HEAD.replace("Vg vg 0 {{vdd-0.55}}\n", "") + """Xota vdd 0 nd1 nd2 ntail vg ib_ota flag kick late tx_ota
Vflag flag 0 {{vdd}}
Vkick kick 0 0
Vlate late 0 0
Vstart ib_start 0 0.4
Xbuf vdd 0 mbg vref vref ib_buf flag tx_buf
XCL vref 0 cap_cmim w=81.6u l=81.6u
Vca ca 0 0.65
Hservo sense 0 Vma {servo}
Vtarget error sense 0
Bservo cb ca V=0.01*tanh(v(error)/0.01)
.nodeset v(vg)={{vdd-0.45}} v(vtrim)=0.74 v(vref)=0.6
""" + TAIL


def code_sources(code, supply):
    return "\n".join(f"alter VT{bit} dc={supply if code >> bit & 1 else 0}" for bit in range(5))


def core_analysis(celsius, vdd):
    """Resistors, R0 at three codes and both diodes at one temperature."""
    name = model.label(celsius)
    current = model.bench_current(celsius)
    lines = [f"""* {celsius} C
option temp={celsius}
alter Voff dc=0
{code_sources(16, vdd)}
* R1A with Q1 off
alter Vsw dc=0.1
op
let ra = 0.1/i(vsa)
echo "r1a_{name} = $&ra"
set r1a_value = $&ra
* both diodes against their currents, read on the logarithm of the current
dc Vsw 0.3 0.9 0.005
let lq8 = ln(abs(i(vs8)))
let lq1 = ln(abs(i(vsa) - v(s)/$r1a_value))
meas dc vbe1 find v(s) when lq1={math.log(current):.9f}
meas dc vbe1x2 find v(s) when lq1={math.log(2 * current):.9f}
meas dc vbe8 find v(s) when lq8={math.log(current):.9f}
meas dc vbe8x2 find v(s) when lq8={math.log(2 * current):.9f}
let drop = vbe1 - vbe8
echo "vbe1_{name} = $&vbe1"
echo "vbe1x2_{name} = $&vbe1x2"
echo "vbe8_{name} = $&vbe8"
echo "vbe8x2_{name} = $&vbe8x2"
set q1_level = $&vbe1
set q8_level = $&vbe8
set r0_drop = $&drop
* R1B with vb at Q1's level and nothing across R0
alter Vsw dc=$q1_level
op
let rb = v(cb)/(-i(eb))
let rc = v(cbg)/(-i(vbg))
echo "r1b_{name} = $&rb"
echo "r3_{name} = $&rc"
* R0 at Q8's level with the drop of the running core across it
alter Vsw dc=$q8_level"""]
    for code in model.CODES:
        lines.append(f"""{code_sources(code, vdd)}
alter Voff dc=0
op
let rest = i(vs8)
echo "rest_c{code}_{name} = $&rest"
alter Voff dc=$r0_drop
op
let loaded = i(vs8)
echo "loaded_c{code}_{name} = $&loaded"
echo "drop_c{code}_{name} = $r0_drop\"""")
    return "\n".join(lines)


def loop_analysis(key, celsius, supply, va, vbg, current):
    """Mirror ratios, buffer offset and amplifier offset at one temperature and supply."""
    return f"""* {key}
option temp={celsius}
alter Vdd dc={supply}
alter Vflag dc={supply}
{code_sources(16, str(supply))}
alter Vca dc={va:.6f}
alter Vma dc={va:.6f}
alter Vmb dc={va:.6f}
alter Vmbg dc={vbg:.6f}
alter Vtarget dc={-SERVO * current:.9f}
op
let ratio2 = i(vmb)/i(vma)
let ratio3 = i(vmbg)/i(vma)
let offset_buf = (v(vref) - v(mbg))*1000
let offset = (v(ca) - v(cb))*1000
let leg = i(vma)
let gate = v(vg)
echo "vg_{key} = $&gate"
echo "leg_{key} = $&leg"
echo "m2_{key} = $&ratio2"
echo "m3_{key} = $&ratio3"
echo "vbuf_{key}_mv = $&offset_buf"
echo "vos_{key}_mv = $&offset\""""


def run_core(workdir, vdd):
    sections = "\n".join(core_analysis(t, vdd) for t in model.CORE_TEMPS)
    wanted = []
    for t in model.CORE_TEMPS:
        name = model.label(t)
        wanted += [f"{q}_{name}" for q in ("r1a", "vbe1", "vbe1x2", "vbe8", "vbe8x2", "r1b", "r3")]
        wanted += [f"{q}_c{c}_{name}" for q in ("rest", "loaded", "drop") for c in model.CODES]
    errors = []
    for attempt, guess in enumerate(CORE_GUESSES):
        deck = CORE.format(title="resistors and diodes of tx_core", header=os.environ["SIGNOFF_HEADER"],
                           netlist=os.environ["SIGNOFF_NETLIST"], analysis=sections, guess=guess.format())
        try:
            raw = spice.run(deck, workdir, f"model_core_{attempt}" if attempt else "model_core", wanted)
            break
        except spice.SimulationError as error:
            print(f"model_core: initial guess {attempt} failed: {error}", flush=True)
            errors.append(str(error))
    else:
        raise spice.SimulationError(f"model_core: no initial guess converged ({errors[-1]})")
    figures = {}
    for t in model.CORE_TEMPS:
        name = model.label(t)
        figures[f"r1a_{name}_kohm"] = raw[f"r1a_{name}"] / 1e3
        figures[f"r1b_{name}_kohm"] = raw[f"r1b_{name}"] / 1e3
        figures[f"r3_{name}_kohm"] = raw[f"r3_{name}"] / 1e3
        figures[f"q1_vbe_{name}_mv"] = raw[f"vbe1_{name}"] * 1e3
        figures[f"q1_vbe2_{name}_mv"] = raw[f"vbe1x2_{name}"] * 1e3
        figures[f"q8_vbe_{name}_mv"] = raw[f"vbe8_{name}"] * 1e3
        figures[f"q8_vbe2_{name}_mv"] = raw[f"vbe8x2_{name}"] * 1e3
        for code in model.CODES:
            figures[f"r0_c{code}_{name}_kohm"] = r0_from_currents(
                raw[f"drop_c{code}_{name}"], raw[f"rest_c{code}_{name}"], raw[f"loaded_c{code}_{name}"]) / 1e3
    return figures


def r0_from_currents(drop, rest, loaded):
    """R0 from Q8's source current with nothing across R0 and with the core's drop across it."""
    through = rest - loaded
    if drop <= 0 or through <= 0:
        raise spice.SimulationError(f"R0 carries {through:.3e} A for a drop of {drop:.4f} V")
    return drop / through


def worst_difference(temps, model_curve, macro):
    """Largest distance of the model from the transistors, and where, in mV and C."""
    missing = [t for t in temps if t not in macro]
    if missing or len(model_curve) != len(temps):
        raise spice.SimulationError(f"the curves do not cover the same temperatures ({missing})")
    errors = [abs(value - macro[t]) for t, value in zip(temps, model_curve)]
    worst = errors.index(max(errors))
    return errors[worst], temps[worst]


def run_loop(workdir, core, vdd):
    """The loop blocks biased at the core's levels that the core benches give."""
    sections, wanted = [], []
    conditions = [(model.label(t), t, vdd) for t in model.LOOP_TEMPS]
    conditions += [(model.supply_label(supply), 27, supply) for supply in model.SUPPLIES]
    for key, celsius, supply in conditions:
        name = model.label(celsius)
        va = core[f"q1_vbe_{name}_mv"] / 1000
        current = va / (core[f"r1a_{name}_kohm"] * 1e3) + model.bench_current(celsius)
        sections.append(loop_analysis(key, celsius, supply, va, 0.6, current))
        wanted += [f"vg_{key}", f"leg_{key}", f"m2_{key}", f"m3_{key}", f"vbuf_{key}_mv", f"vos_{key}_mv"]
    deck = LOOP.format(servo=SERVO, title="mirror, amplifier and buffer at the core's levels", header=os.environ["SIGNOFF_HEADER"],
                       netlist=os.environ["SIGNOFF_NETLIST"], analysis="\n".join(sections))
    return spice.run(deck, workdir, "model_loop", wanted)


MODEL_DECK = """* Texora Verilog-A model: {title}
{card}
Vdd vdd 0 {vdd}
VT4 t4 0 {t4}
VT3 t3 0 {t3}
VT2 t2 0 {t2}
VT1 t1 0 {t1}
VT0 t0 0 {t0}
Nref vdd 0 vref t4 t3 t2 t1 t0 texora_model
Cload vref 0 10p
.control
set num_threads=1
pre_osdi {osdi}
{analysis}
.endc
.end
"""


def compile_model(workdir):
    osdi = Path(workdir) / "texora.osdi"
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.exists():
        raise spice.SimulationError(f"openvaf failed on {MODEL_SOURCE}: {result.stdout}{result.stderr}")
    return osdi


def model_deck(title, card, osdi, vdd, code, analysis):
    pins = {f"t{bit}": vdd if code >> bit & 1 else 0 for bit in range(5)}
    return MODEL_DECK.format(title=title, card=card, osdi=osdi, vdd=vdd, analysis=analysis, **pins)


def run_model(workdir, params, vdd):
    osdi = compile_model(workdir)
    card = model.model_card(params)
    sweep = "\n".join(["dc temp -40 85 5", "let index = 0", "while index < length(v(vref))",
                       "  let value = v(vref)[index]*1000", "  echo \"model_t$&index = $&value\"",
                       "  let index = index + 1", "end"])
    wanted = [f"model_t{k}" for k in range(len(MODEL_TEMPS))]
    curve = spice.run(model_deck(f"VREF over temperature at code {SWEEP_CODE}", card, osdi, vdd, SWEEP_CODE, sweep),
                      workdir, "model_sweep", wanted)
    ends = {}
    for code in (0, 31):
        point = "option temp=27\nop\nlet value = v(vref)*1000\necho \"model_code_mv = $&value\""
        ends[code] = spice.run(model_deck(f"VREF at code {code}, 27 C", card, osdi, vdd, code, point), workdir,
                               f"model_code{code}", ["model_code_mv"])["model_code_mv"]
    return [curve[f"model_t{k}"] for k in range(len(MODEL_TEMPS))], ends


def run_transistors(workdir):
    """VREF of the macro at code 16 over temperature, as the trimmed sweep runs it."""
    figures = tester.settled_sweep("macro", workdir, f"macro over temperature at code {SWEEP_CODE}", SWEEP_CODE)
    return {t: figures[f"vout_t{k}"] for k, t in enumerate(tester.SWEEP_TEMPS)}


def run(workdir, compare=True):
    vdd = float(os.environ["SIGNOFF_VDD"])
    core = run_core(workdir, vdd)
    loop = run_loop(workdir, core, vdd)
    figures = dict(core)
    figures.update(loop)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    params = model.parameters(figures, vdd)
    for name in model.MODEL_KEYS[2:] + ("q1_fit_mv", "q8_fit_mv", "r0_law_lsb", "r1a_over_r3"):
        print(f"{name} = {params[name]:.6g}")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    (Path(workdir) / "texora_model.lib").write_text(
        f"* Texora model card, {corner} corner, generated by make model-cards (benches/commands/model.py)\n"
        f"{model.model_card(params)}\n")
    curve, ends = run_model(workdir, params, vdd)
    print(f"vref_c0_mv = {ends[0]:.4f}")
    print(f"vref_c31_mv = {ends[31]:.4f}")
    if not compare:
        return
    macro = run_transistors(workdir)
    for celsius, value in zip(MODEL_TEMPS, curve):
        print(f"model_{model.label(celsius)}_mv = {value:.4f}")
        print(f"macro_{model.label(celsius)}_mv = {macro[celsius]:.4f}")
    error, where = worst_difference(MODEL_TEMPS, curve, macro)
    print(f"err_at_c = {where}")
    print(f"err_mv = {error:.4f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "parameters"):
        sys.exit("usage: python3 -m benches.commands.model model|parameters")
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        run(workdir, compare=argv[1] == "model")
    except (spice.SimulationError, model.ModelError, KeyError, OSError, ValueError) as error:
        sys.exit(f"{argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
