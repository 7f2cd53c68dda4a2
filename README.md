# Texora

Texora is a trimmed sub-1 V bandgap reference hard macro for IHP SG13G2. It gives 600 mV from
the 1.2 V core rail (1.08 to 1.32 V, -40 to 85 C), buffered to drive 10 pF, for a radio's
synthesizer and LDO references. You trim it once, at 27 C and 1.2 V on the production tester,
through five static trim pins, with the procedure in `texora/trim.py`.

The core is a current-mode (Banba) bandgap. An error amplifier holds the two npn branches at
equal voltage, so each PMOS leg carries a CTAT current VBE/R1 plus a PTAT current dVBE/R0. A
third leg drives that sum into R3 to give VBG, through a cascode that holds its drain near
the first leg's, and a two-stage unity-gain buffer copies VBG to VREF. The trim changes R0
in 32 binary steps.

```
 VDD ──┬──────────────┬──────────────┬──────────────┬─────────────────┐
   tx_mirror: PMOS legs on one gate vg (M1, M2, M3 with its cascode; M4, M5, M6 bias)
       │ M1           │ M2           │ M3           │ M4, M5, M6
       va             vb             vbg            ib_ota, ib_buf, ib_start
  Q1 ∥ R1A       R0 + trim ∥ R1B     R3 ── vbg ──> tx_buf ──> VREF (10 pF)
  (2 npn)        then Q8 (16 npn)
  va, vb ──> input pair (tx_core) ──> tx_ota ──> vgo = vg
  tx_startup: senses Q8's current, injects into va through a switch that is off once settled
  tx_trimdrv: TRIM4..TRIM0 ──> both polarities for the pass and bypass switches of R0
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | core rail |
| VSS | ground | 0 V | ground and substrate |
| VREF | output | 600 mV | buffered reference, up to 10 pF, no DC load |
| TRIM4..TRIM0 | input | CMOS, VDD rail | binary trim code, 16 is mid code, a higher code gives a higher VREF |

## Results

The datasheet (`doc/datasheet.rst`) is the user guide to the macro, with its
characteristics, plots, trim procedure and model. The figures below come from the CI run of
commit 66be7e1 (2026-12-26, `.ci/run` on a clean clone). tx_core is simulated from its
extracted layout (see Drawn core below) and the other blocks from their schematics.
signoff labels this mix "on the schematic", because only tx_core has a layout. The corners
are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C) and fast_hot (ff, 1.32 V, 85 C). Rows
with mismatch run 30 samples with a fixed seed.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| VREF after trim, nominal part (`vref_typ`, `vref_corners`) | 596 to 604 mV at tt, 588.5 to 611.5 mV | 600.74 mV | 600.02 mV | 598.49 mV | met |
| VREF after trim, 30 samples, 1.08/1.2/1.32 V, 27 C (`accuracy`) | 596 to 604 mV | 598.3 to 601.6 mV | 598.6 to 601.4 mV | 598.7 to 602.2 mV | met |
| Trimmed TC, box, 30 samples (`tc`) | at most 100 ppm/C | 57.8 ppm/C | 64.0 ppm/C | 57.9 ppm/C | met |
| Trim range margin, 30 samples (`trim_range`) | at least 1 LSB | 3.39 LSB | 2.34 LSB | 3.98 LSB | met |
| PSRR, worst DC to 10 kHz (`psrr`) | at least 45 dB | 50.1 dB | 47.3 dB | 51.3 dB | met |
| Noise at 10 kHz (`noise`) | at most 1 uV/rtHz | 0.874 | 0.800 | not bounded | met |
| Supply current (`idd`) | at most 60 uA | 43.1 uA | not bounded | not bounded | met |
| Start-up from a 10 us ramp (`startup`) | at most 50 us | 12.8 us | 20.9 us | 8.5 us | met |
| Core loop phase margin, worst of codes 0, 16, 31 (`pm_core`) | at least 50 deg | 75.7 deg | 90.0 deg | 66.0 deg | met |
| Buffer phase margin, 10 pF (`pm_buffer`) | at least 50 deg | 95.7 deg | 97.5 deg | 94.8 deg | met |
| Model against transistors, -40 to 85 C, code 16 (`model`) | at most 1.5 mV | 0.065 mV | 0.344 mV | 0.372 mV | met |

The project's own rows in the same run:

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| Core loop gain margin, worst code (`gm_core`) | at least 10 dB | 16.0 dB | 12.1 dB | 12.1 dB | met |
| Buffer gain margin (`gm_buffer`) | at least 10 dB | 13.9 dB | 14.2 dB | 13.0 dB | met |
| VREF's peak above final, 10 us ramp (`startup_overshoot`) | at most 10% | 0.12% | 0.02% | 0.87% | met |
| Start-up, ramps of 1 us, 10 us, 1 ms at codes 0, 16, 31 (`startup_ramp_settle`) | at most 50 us | 14.7 us | 22.9 us | 12.0 us | met |
| Peak above final over those ramps (`startup_ramp_overshoot`) | at most 10% | 0.94% | 0.25% | 1.30% | met |
| Start from the resistive state (`startup_resistive_settle`) | at most 50 us | 6.5 us | 8.8 us | 4.8 us | met |
| Peak above final from the resistive state (`startup_resistive_overshoot`) | at most 10% | 0.19% | 0.04% | 0.84% | met |
| Kicks of the start-up (`startup_kicks`, `startup_ramp_kicks`, `startup_resistive_kicks`) | exactly 1, at most 1 in range | 1 | 1 | 1 | met |
| Injector current once settled (`startup_injector`) | at most 1.5 nA | 0.026 nA | 0.00003 nA | 0.93 nA | met |
| DC solutions of the core loop (`dc_solutions`) | exactly 1 | 1 | 1 | 1 | met |
| R1A against R3 among the model's parameters (`model_r1_ratio`) | 1.7228 to 1.7402 | 1.7314 | 1.7316 | 1.7312 | met |
| VREF's excursion when the code is written from 16 to 15 and back (`code_change_excursion`) | at most 15 mV | 33.1 mV | 50.1 mV | 24.2 mV | missed |

The `state_*` rows hold the core's state (the drop across R0, 42.2 to 66.4 mV, and VREF) in
every small-signal and transient bench, and all pass. signoff printed no note of ngspice's
transient fallback. The five planted faults are caught: the start-up slip, the two forced
resistive states, the model slip (R1A and R1B one unit short, caught by `model_r1_ratio`)
and, in `signoff/tx_core.toml`, the layout slip. The stretch rows are printed and gate
nothing. The trimmed TC misses its 50 ppm/C stretch (57.8 to 64.0 ppm/C at the worst
sample), and PSRR at 1 MHz reads 15.7, 12.2 and 18.3 dB against its 30 dB stretch.

The thinnest binding figure is the trim range at slow_cold (2.34 LSB against 1). The
code-change excursion is missed after three recorded attempts, so the code must be written
before VREF is used (see the datasheet, Trimming a part).

Outside CI, the start-up over 30 mismatch samples and each block's benches at the crossings
of the ranges are recorded in Block benches (`make startup-mc` and `make crossings` on the
circuit of commit 66be7e1). One figure misses there, from the schematic:
the start-up's overshoot at ff, -40 C and 1.32 V (20.1% from the 10 us ramp, 29.1% from the
resistive state), and over the samples two starts from the resistive state overshoot by
11.4% (tt) and 12.6% (fast_hot). They are listed in `signoff/pending`. The trim yield on the
model (`make trim-yield` on commit c4da4c7, model) is 996 of 1000 parts, and every part lost fails on
the trim range margin.

Open rows are listed in `signoff/pending`, which CI prints. The design's failures and what
was done about them are in Design failures (`doc/`), the plan's review with the test that
covers each finding is in Design review, and the block benches' results are in Block
benches.

## Using it

You need ngspice with the kit's OSDI models (PSP, VBIC) and its shared library, OpenVAF,
the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), Python 3 with pytest 8.3.4 and the
klayout module (0.30.12), GNU make and `patch`, and the sign-off command `signoff`. The plots
need matplotlib 3.9.2 as well (`make plots`, outside CI). Only a last line of `SIGNOFF PASS`
from `signoff` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the macro at typical (the tester reading, the trim code of a nominal part and its trimmed
VREF, then the supply current):

```
make typical
```

Run the tests (the procedure's and the bench measurements' tests, then the whole sign-off):

```
make test
```

`make test` first draws tx_core (`make layout`). The GDS goes to `build/layout/`, and the
netlist that every row simulates for tx_core is built from its extraction in
`build/netlists/` (see Drawn core below).

`.ci/run` installs what it needs, runs `make test`, prints the pending list and fails on
anything but `SIGNOFF PASS` or `SIGNOFF OPEN`. On this machine, `.ci/run` on a clean clone
of commit 66be7e1, held to two cores (`taskset -c 0,1`), took 22 min 15 s of wall time and
43.3 min of CPU time (42 min 28 s user and 49 s system), within the budget of 60 CPU
minutes. Of that, the sign-off run of `signoff/texora.toml` took about 21 min 35 s (its
rows 20 min 1 s, its faults 1 min 33 s), and the run of `signoff/tx_core.toml` (DRC, LVS,
extraction, its rows and its fault) under a minute.

`make model` compiles the Verilog-A model into `build/model/`, and `make model-cards` writes
its parameter cards at each corner into `model/` from the model bench's block benches.
`make trim-yield` runs the tester procedure on the model over 1000 parts (about 4 minutes
on 6 cores) and writes its summary to `build/trim_yield/summary.txt`. `make plots` runs the
nominal part's benches and draws the datasheet's plots into `doc/` (it needs matplotlib).

The block benches of the design review run with `make blocks` (or `make code-sweep`,
`make ota-offset`, `make buf-ol`, `make mirror-ratio`, `make loop-dc`, `make loop-dc-core`,
`make code-change`, `make trimdrv-static`). `make startup-mc` runs the start-up over 30
mismatch samples at each corner, and `make crossings` runs each block's shortest benches at
the crossings of the ranges. Their results are in Block benches.

To measure the kit's latch-up rule LU.b and its space rules beside wide lines (M1.e to M5.f
and TM2.bR) on a drawn cell, run the measurement on its GDS with the rules that apply:

```
$PYTHON_EXE tools/kit_rules.py build/layout/tx_core.gds --rules LU.b,M1.e,M1.f,M2.e,M2.f
```

It prints the worst margin of each rule in um, positive where the layout keeps the rule, with
the place where it is smallest. It exits non-zero when a layer that a rule needs has no shapes
or the file cannot be read. It is a measurement for the datasheet, and the sign-off's DRC
stays the gate. On the drawn tx_core of commit eab4584 it gives these margins:

| Rule | Worst margin |
|---|---|
| LU.b (N+ within 20 um of a substrate tie) | 6.0 um |
| M1.e | 0.030 um |
| M2.e | 0.160 um |
| M3.e | 0.860 um |
| M4.e | 0.160 um |
| M5.e | 0.160 um |
| M1.f to M5.f | not applicable, no line wider than 10 um |
| TM2.bR | not measured, tx_core draws no TopMetal2 (the script stops on the empty layer) |

## Drawn core

tx_core is drawn by `tools/draw_core.py` through `klayout.db` with the kit's PCells, from
the unit counts and sizes in `tools/core_sizes.py` that `tools/gen_core.py` also writes
into the schematic. The picture `doc/tx_core.png` is generated by `make picture`.

![tx_core](doc/tx_core.png)

| part | drawn as |
|---|---|
| Q1, Q8 | 2 and 16 npn13G2 units, Q1 at the centre of Q8, in a ring of 22 dummies |
| R1A, R1B, R3, R0 | long rppd units interleaved in one row, their short units in a second row, a dummy at each end of every row |
| trim | the segments after the short units, each bit's pass switch over its bypass switch in one n-well tied to the top of its segment |
| XMNA, XMNB | two units each, stacked A B B A |

tx_core is 274.9 um by 118.7 um, 32,644 um2 (`signoff run signoff/tx_core.toml` in the CI
run of commit 66be7e1). Its configuration `signoff/tx_core.toml` checks DRC (no violation), LVS (185
devices and 19 ports match) and the extraction (1714 fF of wiring), and holds three rows on
the extracted core with the other blocks as schematics: the drop across R0 at code 16 (42.1
to 66.4 mV), VBG (595.3 to 599.6 mV) and the trim reach (64.7 to 101.7 mV), at every corner. The extraction that Magic writes drops `selft=0` from every npn13G2,
so `tools/own_netlist.py` puts it back. It also merges the switches' fingers into one
device each, drops the shorted dummies, and merges into VSS the resistor bodies that Magic
leaves floating (the rppd model holds their substrate capacitance). signoff checks that
this netlist matches the schematic and holds enough of Magic's capacitance before it
simulates it.

## Trimming a part

Take one VREF reading at code 16, 27 C and 1.2 V, then ask the procedure for the code:

```
from texora.trim import trim_code
code = trim_code(0.5955)   # the reading in volts
```

It raises `TrimError` for a reading that is missing, not a number or outside 0.3 to 0.9 V,
and `TrimRangeError`, naming code 0 or 31, for a part that no code brings to 600 mV. Write
the code before VREF is used, and allow 20 us after a write before a circuit that uses VREF
is enabled. The datasheet gives the excursion and settling figures behind that rule.

## Layout of the project

| path | holds |
|---|---|
| `cells/` | one SPICE subcircuit a block, and `texora.sp` with `tx_ref` and `texora` |
| `texora/` | the product's Python: the tester trim procedure (`trim.py`) and the model's parameter extraction from block bench figures (`model.py`) |
| `model/` | the Verilog-A model (`texora.va`) and its parameter cards at each corner (`texora_CORNER.lib`, generated by `make model-cards`) |
| `benches/` | ngspice testbenches, and in `benches/commands/` the command benches that check the product: the tester trim (`tester.py`: `trim`, `trim_tc`), the model against the transistors (`model.py`: `model`, `model_parameters`), the trim yield on the model (`trim_yield.py`) and their ngspice runner (`spice.py`) |
| `tools/` | `gen_core.py`, which writes `cells/tx_core.sp`, `draw_core.py`, which draws tx_core from the same sizes (`core_sizes.py`), `own_netlist.py`, `plot_core.py`, `fit_law.py`, `kit_rules.py`, which measures the kit's LU.b and wide-line space rules on a GDS, and `plot_datasheet.py`, which generates the datasheet plots in `doc/` (`make plots`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests and the planted faults |
| `doc/` | the datasheet, design review, failures, block bench results and the datasheet's plots |
