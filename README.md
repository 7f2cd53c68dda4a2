# Texora

Texora is a trimmed sub-1 V bandgap reference hard macro for IHP SG13G2. It gives 600 mV from
the 1.2 V core rail (1.08 to 1.32 V, -40 to 85 C), buffered to drive 0 to 10 pF, for a radio's
synthesizer and LDO references. You trim it once, at 27 C and 1.2 V on the production tester,
through five static trim pins, with the procedure in `texora/trim.py`.

The core is a current-mode (Banba) bandgap. An error amplifier holds the two npn branches at
equal voltage, so each PMOS leg carries a CTAT current VBE/R1 plus a PTAT current dVBE/R0.
Every leg has a source resistor and a cascode on one bias below VDD, and a third leg drives
the sum into R3 to give VBG. A two-stage unity-gain buffer copies VBG to VREF. The trim
changes R0 in 32 binary steps.

```
 VDD ──┬──────────────┬──────────────┬──────────────┬─────────────────┐
   tx_mirror: PMOS legs on one gate vg (M1, M2, M3 with source resistors and cascodes; M4, M5, M6 bias)
       │ M1           │ M2           │ M3           │ M4, M5, M6
       va             vb             vbg            ib_ota, ib_buf, ib_start
  Q1 ∥ R1A       R0 + trim ∥ R1B     R3 ── vbg ──> tx_buf ──> VREF (0 to 10 pF)
  (4 npn)        then Q8 (32 npn)
  va, vb ──> input pair (tx_core) ──> tx_ota ──> vgo = vg
  tx_startup: senses Q1's current, pulls vg down through a switch that is off once settled
  tx_trimdrv: TRIM4..TRIM0 ──> both polarities for the pass and bypass switches of R0
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | core rail |
| VSS | ground | 0 V | ground and substrate |
| VREF | output | 600 mV | buffered reference, up to 10 pF, no DC load |
| TRIM4..TRIM0 | input | CMOS, VDD rail | binary trim code, 16 is mid code, a higher code gives a higher VREF |

## Using the macro

Connect VDD and VSS to the 1.2 V core rail and its ground. VREF drives a capacitive load of
0 to 10 pF, such as an LDO's reference input or a synthesizer's bias gate, and must carry no
DC current. The buffer is stable over that whole range, so no minimum load is needed. The
macro starts by itself from a supply ramp of 1 us to 1 ms and reaches 1% of its final value
within 50 us of VDD reaching 1.08 V (see Results for the one case that is still open).

Drive TRIM4 to TRIM0 from static logic on the same rail, so that they ramp with the supply,
and write the code before VREF is used. A write from 16 to 15 or back (all five bits toggle)
moves VREF by up to 31 mV and brings it within 1 mV in 6.5 us (the datasheet gives the
figures). A write across a wider span of codes settles more slowly, so allow at least 20 us
after a write before a circuit that uses VREF is enabled.

To trim a part, read VREF once at code 16, 27 C and 1.2 V, and give the reading in volts to
the tester's entry point:

```
python3 -m texora.trim 0.5955          # or: python3 -m texora.trim --file reading.txt
code 18
margin 13.41 LSB
```

It exits with status 2 on a reading that is missing, garbled, not finite, outside 0.3 to
0.9 V or in millivolts, and with status 3 when the part is a reject, that is, when no code
brings it to 600 mV with at least 1 LSB of trim range to spare. The same rule counts rejects
in the trim yield and in the datasheet. From Python, `texora.trim.trim_code(reading)` gives
the code and raises `TrimError` or `TrimRangeError`. Read VREF with a high-impedance meter,
as the datasheet's application note describes.

For system simulation, `model/texora.va` is a Verilog-A model of the trimmed macro with
parameter cards at the three process corners (`model/texora_CORNER.lib`). The datasheet
(`doc/datasheet.rst`) is the user guide, with the characteristics, plots, ratings, trim
procedure and model.

## Results

The figures below come from the CI run of commit f472107 (`.ci/run` on a clean clone). tx_core
is simulated from its extracted layout (see Drawn core below) and the other blocks from their
schematics. signoff labels this mix "on the schematic", because only tx_core has a layout. The
corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), fast_hot (ff, 1.32 V, 85 C),
slow_hot (ss, 1.08 V, 85 C) and fast_cold (ff, 1.32 V, -40 C). Rows with mismatch run 30
samples with a fixed seed. A dash marks a corner where a row does not run: the specification
bounds noise at the typical and slow corners and supply current at typical only, and a row
whose bench sweeps temperature or supply itself runs at the three process corners.

| Row | Limit | tt | slow_cold | fast_hot | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|---|---|
| VREF after trim, nominal part, 27 C (`vref_typ`, `vref_corners`) | 596 to 604 mV at tt, 588.5 to 611.5 mV | 600.92 mV | 600.17 mV | 598.71 mV | 599.77 mV | 598.73 mV | met |
| VREF after trim, 30 samples, 1.08/1.2/1.32 V, 27 C (`accuracy`) | 596 to 604 mV | 598.5 to 601.6 mV | 598.3 to 601.3 mV | 598.7 to 601.6 mV | - | - | met |
| Trimmed TC, box, 30 samples (`tc`) | at most 100 ppm/C | 37.3 ppm/C | 47.1 ppm/C | 31.2 ppm/C | - | - | met |
| Trim range margin, 30 samples (`trim_range`) | at least 1 LSB | 8.52 LSB | 8.94 LSB | 7.94 LSB | - | - | met |
| PSRR, DC to 10 kHz, codes 0, 16, 31 (`psrr`) | at least 45 dB | 57.5 dB | 54.1 dB | 58.9 dB | 54.2 dB | 62.2 dB | met |
| Noise at 10 kHz (`noise`) | at most 1 uV/rtHz | 0.660 | 0.585 | - | 0.826 | - | met |
| Supply current (`idd`) | at most 60 uA | 43.8 uA | - | - | - | - | met |
| Start-up from a 10 us ramp (`startup`) | at most 50 us | 20.6 us | 31.7 us | 13.1 us | 39.9 us | 14.0 us | met |
| Core loop phase margin, worst of codes 0, 16, 31 (`pm_core`) | at least 50 deg | 86.1 deg | 94.5 deg | 79.3 deg | 84.6 deg | 83.9 deg | met |
| Buffer phase margin, 10 pF (`pm_buffer`) | at least 50 deg | 62.3 deg | 64.6 deg | 60.2 deg | 61.8 deg | 62.2 deg | met |
| Model against transistors, -40 to 85 C, code 16 (`model`) | at most 1.5 mV | 0.044 mV | 0.271 mV | 0.242 mV | - | - | met |
| Trimmed TC, stretch (`tc_stretch`) | at most 50 ppm/C | 37.3 ppm/C | 47.1 ppm/C | 31.2 ppm/C | - | - | met (stretch) |
| PSRR at 1 MHz, stretch (`psrr_1meg`) | at least 30 dB | 29.98 dB | 28.28 dB | 31.76 dB | 32.22 dB | 27.93 dB | missed at 3 corners (stretch) |

The project's own rows in the same run:

| Row | Limit | tt | slow_cold | fast_hot | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|---|---|
| Core loop gain margin, worst code (`gm_core`) | at least 10 dB | 15.9 dB | 14.9 dB | 15.6 dB | 19.0 dB | 12.5 dB | met |
| Core loop phase margin at codes 0 and 31 (`pm_core_code0`, `pm_core_code31`) | at least 50 deg | 86.1 / 86.4 | 95.2 / 94.5 | 79.3 / 80.4 | 84.8 / 84.6 | 83.9 / 86.9 | met |
| Buffer gain margin, 10 pF (`gm_buffer`) | at least 10 dB | 15.1 dB | 15.6 dB | 14.3 dB | 16.0 dB | 14.2 dB | met |
| Buffer phase / gain margin, 0.5 pF (`pm_buffer_loads`, `gm_buffer_loads`) | 50 deg / 10 dB | 72.9 / 17.9 | 73.8 / 17.9 | 71.8 / 17.9 | 73.8 / 18.4 | 71.1 / 17.4 | met |
| Buffer phase / gain margin, 2 pF (`pm_buffer_loads`, `gm_buffer_loads`) | 50 deg / 10 dB | 70.8 / 17.8 | 72.1 / 18.1 | 69.5 / 17.4 | 71.4 / 18.1 | 69.4 / 17.5 | met |
| VREF's peak above final, 10 us ramp (`startup_overshoot`) | at most 10% | 0.01% | 2.62% | 0.01% | below 0.01% | 3.76% | met |
| Start-up, ramps of 1 us, 10 us, 1 ms at codes 0, 16, 31 (`startup_ramp_settle`) | at most 50 us | 24.5 us | 35.7 us | 16.7 us | 44.2 us | 16.1 us | met |
| Peak above final over those ramps (`startup_ramp_overshoot`) | at most 10% | 12.2% | 15.2% | 7.8% | 1.6% | 26.3% | missed at tt, slow_cold, fast_cold (pending) |
| Start from the resistive state (`startup_resistive_settle`) | at most 50 us | 11.6 us | 14.9 us | 8.5 us | 23.8 us | 9.5 us | met |
| Peak above final from the resistive state (`startup_resistive_overshoot`) | at most 10% | 0.02% | 2.72% | 0.04% | 0.00% | 4.43% | met |
| Kicks of the start-up (`startup_kicks`, `startup_ramp_kicks`, `startup_resistive_kicks`) | exactly 1, at most 1 in range | 1 | 1 | 1 | 1 | 1 | met |
| Injector current once settled (`startup_injector`) | at most 1.5 nA | 0.026 nA | below 0.001 nA | 0.932 nA | 0.076 nA | 0.003 nA | met |
| DC solutions of the core loop (`dc_solutions`) | exactly 1 | 1 | 1 | 1 | 1 | 1 | met |
| R1A against R3 among the model's parameters (`model_r1_ratio`) | 1.7325 to 1.7499 | 1.7412 | 1.7414 | 1.7409 | - | - | met |
| VREF's excursion when the code is written from 16 to 15 and back (`code_change_excursion`) | at most 15 mV | 18.6 mV | 25.2 mV | 15.8 mV | 13.2 mV | 31.0 mV | missed at four corners (pending) |

The run ends `SIGNOFF OPEN` for texora and `SIGNOFF PASS` for tx_core. The `state_*` rows hold
the core's state (the drop across R0, 42.4 to 66.5 mV, and VREF) in every small-signal and
transient bench, and all pass. signoff printed no note of ngspice's transient fallback. The
five planted faults are caught: the start-up slip, the two forced resistive states, the model
slip (R1A and R1B one unit short, caught by `model_r1_ratio`) and, in `signoff/tx_core.toml`,
the layout slip. The stretch rows are printed and gate nothing.

Open rows are listed in `signoff/pending`, which CI prints:

| Key | Figure | Why it is open |
|---|---|---|
| `startup_ramp_overshoot` | 26.3% at fast_cold, 15.2% at slow_cold, 12.2% at tt, 1 ms ramp | below about 0.82 V the start-up cannot release and its pull-down overdrives the legs; seven attempts in Design failures |
| `startup_mc` | 12.6% from the ramp, 10.0 to 10.7% from the resistive state, 4 of 300 starts | the same cause, over 30 mismatch samples at each corner |
| `code_change_excursion` | 31.0 mV at fast_cold | the switch gates draw charge from the quiet trim rail; write the code before VREF is used |
| `code_sweep_law` | 1.155 mV at slow_cold against 0.5 mV | the trim law's constants move with the corner |
| `loop_dc_core_slow_cold` | sweep stops at 432.5 mV | the held-off DC sweep does not converge at -40 C |
| `psrr_1meg_stretch` | 27.9 dB at fast_cold against 30 dB | a stretch row; vg couples to VDD through the mirror gates |
| `model_supply`, `power_down`, `ready`, `wake_up` | not built | power-down, READY and the model's supply behaviour come in the next issue |

Outside CI, on the same circuit (Block benches records each run):

- The trim yield on the model is 1000 of 1000 parts (`make trim-yield`). The largest distance
  of a trimmed part from 600 mV is 2.50 mV (part 584 at fast_hot and 1.08 V) and the smallest
  trim range margin is 4.12 LSB (part 947 at fast_hot).
- Over 30 mismatch samples at each of the five corners (`make startup-mc`) every start
  settles within 42.3 us and kicks once, and four of 300 overshoot by more than 10%.
- At the four crossings of the ranges that are not sign-off corners (`make crossings`) every
  row is met, with at least 55.9 dB of PSRR, 13.8 dB of core gain margin and 5.9% of start-up
  overshoot at most.
- The noise from 0.1 to 10 Hz is 39.6 uVrms at tt (32.7 to 45.9 uVrms over the corners) and
  from 10 Hz to 100 kHz 204 uVrms (157 to 247 uVrms), and no density above 10 kHz exceeds the
  one at 10 kHz (`make plots`). About two thirds of the flicker at 10 kHz comes from the
  amplifier's loads, a fifth from the mirror legs, and 5 to 6% each from the input pair and
  the buffer (`noise` at tt, slow_cold and slow_hot).
- Each mismatch group alone spreads the trimmed slope, per sigma, by 6.5 ppm/C (the
  amplifier's first-stage loads), 6.5 ppm/C (the input pair), 5.9 ppm/C (the mirror legs),
  4.3 ppm/C (the buffer), 2.8 ppm/C (the core resistors) and 2.2 ppm/C (the second stage),
  12.3 ppm/C in all at tt (`make tc-terms`, schematic). The worst of 30 samples reads
  47.1 ppm/C at slow_cold, which meets the 50 ppm/C stretch row.

## Building and checking

You need ngspice with the kit's OSDI models (PSP, VBIC) and its shared library, OpenVAF,
the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), Python 3 with pytest 8.3.4 and the
klayout module (0.30.12), GNU make and `patch`, and the sign-off command `signoff`. The plots
need matplotlib 3.9.2 as well (`make plots`, outside CI). Only a last line of `SIGNOFF PASS`
from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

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
`build/netlists/` (see Drawn core below). `.ci/run` installs what it needs, runs `make test`,
prints the pending list and one verdict line a configuration, texora's last, and fails on
anything but `SIGNOFF PASS` or `SIGNOFF OPEN`.
On this machine, `.ci/run` on a clean clone of commit f472107 with an empty HOME took
8 min 14 s of wall time on 8 cores and 57.9 min of CPU time (56 min 58 s user and 57 s
system), within CI's aim of 30 minutes. The sign-off of `signoff/texora.toml` took about
7 min 40 s of that (its rows 6 min 39 s, its faults 59 s), and that of `signoff/tx_core.toml`
(DRC, LVS, extraction, its rows and its fault) under a minute.

`make model` compiles the Verilog-A model into `build/model/`, and `make model-cards` writes
its parameter cards at each process corner into `model/` from the model bench's block
benches. `make trim-yield` runs the tester procedure on the model over 1000 parts and writes
its summary to `build/trim_yield/summary.txt`. `make plots` runs the nominal part's benches
and draws the datasheet's plots into `doc/`.

The block benches of the design review run with `make blocks` (or `make code-sweep`,
`make ota-offset`, `make buf-ol`, `make mirror-ratio`, `make loop-dc`, `make loop-dc-core`,
`make code-change`, `make trimdrv-static`, `make tc-terms`). A target runs every corner and
then fails if a figure missed, as `make loop-dc-core` (slow_cold) and `make code-change` do
on their open items, so run `make -k blocks` to get every target. `make startup-mc` runs the
start-up over 30 mismatch samples at each corner, and `make crossings` runs each block's
shortest benches at the crossings of the ranges that are not sign-off corners. Their results
are in Block benches.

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
| Q1, Q8 | 4 and 32 npn13G2 units in an 8 by 8 array, Q1 at the centre of Q8, in a ring of dummies |
| R1A, R1B, R3, R0 | long rppd units interleaved in one row, their short units in a second row, a dummy at each end of every row |
| trim | the segments after the short units, each bit's pass switch over its bypass switch in one n-well tied to the top of its segment |
| XMNA, XMNB | two units each, stacked A B B A |

tx_core is 274.9 um by 141.1 um, 38,802 um2 (`signoff run signoff/tx_core.toml` in the CI
run of commit f472107). Its configuration `signoff/tx_core.toml` checks DRC (no violation),
LVS (188 devices and 19 ports match) and the extraction (1753 fF of wiring), and holds three
rows on the extracted core with the other blocks as schematics: the drop across R0 at code 16
(42.4 to 66.5 mV), VBG (591.7 to 598.1 mV) and the trim reach (67.5 to 105.8 mV), at the five
corners. The extraction that Magic writes drops `selft=0` from every npn13G2,
so `tools/own_netlist.py` puts it back. It also merges the switches' fingers into one
device each, drops the shorted dummies, and merges into VSS the resistor bodies that Magic
leaves floating (the rppd model holds their substrate capacitance). signoff checks that
this netlist matches the schematic and holds enough of Magic's capacitance before it
simulates it.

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
