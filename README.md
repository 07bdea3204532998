# bripipe

bripipe is an 8-bit, 20 MS/s pipelined ADC for the baseband of a radio receiver
in IHP SG13G2, designed at transistor level on the open PDK with sg13_lv devices
only. Six 1.5-bit stages and a 2-bit flash resolve 8 bits from a 1 Vpp
differential input, with a 0.5 V reference from the bench. The first three
stages are calibrated in the foreground: the stages behind each one measure its
gain and offset, while extra MDAC switching forces its decision to each of its
three values. The coefficients live in registers, and the digital pipeline adds
them to form corrected codes.

## Block diagram

```
 vinp/vinn --> STAGE1 --> STAGE2 --> STAGE3 --> STAGE4 --> STAGE5 --> STAGE6 --> FLASH2
 refp/refn      | mdac1     | mdac2     | mdac3     | mdac3     | mdac3     | mdac3     |
 vcm            | 2 comp    | 2 comp    | 2 comp    | 2 comp    | 2 comp    | 2 comp    | 3 comp
                v           v           v           v           v           v           v
             dec[14:0] (15 SR-latched decisions) --> bripipe_logic --> code[7:0]
             ctl[20:0] (calibration and dither controls) <-- align, correct, calibrate
 clk --> CLOCKGEN (p1, p1e, p2, p2e, lat1, lat2, lclk)          ibias --> BIAS
```

Each stage is a bottom-plate-sampled flip-around MDAC on cap_cmim with a
fully differential folded-cascode OTA and switched-capacitor common-mode
feedback, and two dynamic latched comparators whose thresholds of +-Vref/4 are
set by a capacitor ratio. Stages 4 to 6 are copies of the stage-3 cell.

## Results

All figures are from the schematic (nothing is drawn or extracted yet).
Block figures come from `signoff sim signoff/bripipe.toml mdac1_settle
mdac1_loop mdac1_cmfb` (run 2026-12-20, four corners) and from the CI run's
`signoff run signoff/bripipe.toml` (CI_RUN); whole-converter figures at tt
from hand runs of `make convert` and of the calibrate bench, named in each row.
The worst corner is given where a row holds at every corner.

| Row | Limit | Result | Run | Status |
|---|---|---|---|---|
| settling, stage 1 | <= 0.2 % | 0.067 % (ss_hot) | signoff sim, 4 corners | met |
| phase margin, stage 1 | >= 60 deg (stretch 75) | 73.0 deg (ss_cold) | signoff sim, 4 corners | met; stretch missed |
| common-mode phase margin | >= 60 deg | 95.1 deg (ss_cold) | signoff sim, 4 corners | met |
| common mode 1 us after a rail start | <= 20 mV | 10.2 mV (ss_cold), settled in 5 to 6 periods | signoff sim, 4 corners | met |
| comparator thresholds, 3 sigma | +-70 mV | THRESHOLDS | CI_RUN | THRESHOLD_STATUS |
| raw codes, endpoint fit | <= 4 LSB | 0 LSB at tt; RAW_CORNERS | make convert (tt); CI_RUN | RAW_STATUS |
| calibrated codes at tt | <= 1 LSB | CAL_TT | calibrate by hand (tt); CI_RUN | CAL_TT_STATUS |
| calibrated codes, every corner | <= 2 LSB | CAL_CORNERS | CI_RUN | CAL_STATUS |
| code shift under 50 mVpp ripple | <= 1 LSB | 0 LSB at tt; RIPPLE_CORNERS | make convert (tt); CI_RUN | RIPPLE_STATUS |
| analog and clock power | <= 12 mW | 1.33 mW at tt | make convert (tt) | met |
| model SNDR, model agreement | >= 46 dB, <= 1 LSB | not built | | pending |
| logic bench, flow | 0 failures, no violations | not built | | pending |
| outputs unknown after reset | 0 | 0 | CI_RUN | met |

Simulation time (design review, case R5): `make timing`, 10 periods of the
whole converter at tt with the benches' final options (trapezoidal, reltol=5e-3,
xmu=0.4, start from initial conditions), used 6.2 CPU minutes, that is 12.3 CPU
minutes per simulated microsecond against the plan's budget of 5 (run
2026-12-20, sharing the machine with two other runs; 10.3 and 10.5 at ss_cold
and ss_hot). A 100-period run therefore takes about an hour, inside the
calibrate bench's time-out of 140 minutes; the static bench runs 46 periods and
the calibrate bench 90. CI_TIME

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog (with
libvvp for d_cosim), Tcl 8.6, GNU make, and `signoff`, the
project's sign-off command. The IHP SG13G2 PDK must lie under `$PDK_ROOT`.
Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off; any
other verdict leaves the design open, with the open items in `signoff/pending`.

## Use

On a fresh machine two commands do all the set-up. The first runs the
converter's main job, a whole-converter transient at the typical corner that
prints the codes of the 16 DC test inputs:

    make convert

The second passes the tests (it is what `.ci/run` calls): it builds the logic,
runs the unit tests, runs `signoff run` on every configuration in `signoff/`,
and prints `signoff/pending`.

    make test

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, the top included |
| rtl/ | the logic, synthesisable SystemVerilog |
| benches/ | ngspice decks and the Tcl of the whole-converter benches |
| scripts/ | Tcl measurements |
| signoff/ | sign-off configuration, locked limits copy, pending list |
| tests/ | unit tests, cases/ (inputs written here), fixtures/ (taken from elsewhere), faults/ (planted patches) |
| doc/ | datasheet, design review, failure notes |
