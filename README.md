# Texora

Texora is a trimmed sub-1 V bandgap reference hard macro for IHP SG13G2. It gives 600 mV from
the 1.2 V core rail (1.08 to 1.32 V, -40 to 85 C), buffered to drive 10 pF, for a radio's
synthesizer and LDO references. You trim it once, at 27 C and 1.2 V on the production tester,
through five static trim pins, with the procedure in `texora/trim.py`.

The core is a current-mode (Banba) bandgap. An error amplifier holds the two npn branches at
equal voltage, so each PMOS leg carries a CTAT current VBE/R1 plus a PTAT current dVBE/R0. A
third leg drives that sum into R3 to give VBG, and a two-stage unity-gain buffer copies VBG to
VREF. The trim changes R0 in 32 binary steps.

```
 VDD ──┬──────────────┬──────────────┬──────────────┬─────────────────┐
   tx_mirror: PMOS legs on one gate vg (M1, M2, M3 core; M4, M5, M6 bias)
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

The figures below come from one whole sign-off run, `signoff run signoff/texora.toml`
(RESULTS_RUN), on the schematic (no layout is drawn yet). Corners are tt (1.2 V, 27 C),
slow_cold (ss, 1.08 V, -40 C) and fast_hot (ff, 1.32 V, 85 C). Rows with mismatch run 30
samples with a fixed seed.

RESULTS_TABLE

Open rows and parts not built yet are listed in `signoff/pending`, which CI prints. The
design's failures and what was done about them are in `doc/failures.rst`, and the plan's
review with the test that covers each finding is in `doc/design_review.rst`. Block bench
results are in `doc/block_benches.rst`.

## Using it

You need ngspice with the kit's OSDI models (PSP, VBIC), the IHP SG13G2 kit under
`PDK_ROOT` (default `/opt/pdk`), Python 3 with pytest 8.3.4, GNU make and `patch`, and the
sign-off command `signoff`. Only a last line of `SIGNOFF PASS` from `signoff` is signed off.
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

`.ci/run` installs what it needs, runs `make test`, prints the pending list and fails on
anything but `SIGNOFF PASS` or `SIGNOFF OPEN`. RUN_TIME

The block benches of the design review run with `make blocks` (or `make code-sweep`,
`make ota-offset`, `make buf-ol`, `make mirror-ratio`, `make loop-dc`).

## Trimming a part

Take one VREF reading at code 16, 27 C and 1.2 V, then ask the procedure for the code:

```
from texora.trim import trim_code
code = trim_code(0.5955)   # the reading in volts
```

It raises `TrimError` for a reading that is missing, not a number or outside 0.3 to 0.9 V,
and `TrimRangeError`, naming code 0 or 31, for a part that no code brings to 600 mV.

## Layout of the project

| path | holds |
|---|---|
| `cells/` | one SPICE subcircuit a block, and `texora.sp` with `tx_ref` and `texora` |
| `benches/` | ngspice testbenches |
| `texora/` | the trim procedure and the two command benches (`trim`, `trim_tc`) |
| `tools/` | `gen_core.py`, which writes `cells/tx_core.sp`, and `fit_law.py` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests and the planted faults |
| `doc/` | design review, failures and block bench results |
