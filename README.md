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
 refp/refn      | mdac1     | mdac2     | mdac3     | mdac4     | mdac4     | mdac4     |
 vcm            | 2 comp    | 2 comp    | 2 comp    | 2 comp    | 2 comp    | 2 comp    | 3 comp
                v           v           v           v           v           v           v
             dec[14:0] (15 SR-latched decisions) --> bripipe_logic --> code[7:0]
             ctl[20:0] (calibration and dither controls) <-- align, correct, calibrate
 clk --> CLOCKGEN (p1, p1e, p2, p2e, lat1, lat2, lclk)          ibias --> BIAS
```

Each stage is a bottom-plate-sampled flip-around MDAC on cap_cmim with a
fully differential folded-cascode OTA and switched-capacitor common-mode
feedback, and two dynamic latched comparators whose thresholds of +-Vref/4 are
set by a capacitor ratio. Stages 4 to 6 use the stage-3 MDAC without its
calibration switching (mdac4), since they are never calibrated or forced.
Stage 1's MDAC is drawn in Magic from the kit's device generators.

## Results

All figures are from the schematic (nothing is drawn or extracted yet). The
whole-converter rows come from the CI run of 2026-12-20 on a clean clone
(commit 531501b): `signoff run signoff/bripipe.toml`, which ended SIGNOFF
OPEN. The stage-1 block rows and the loop rows come from the loop runs of
2026-12-20 on the tree of commit 55bd5ed, which shortened the booster
mirrors: `signoff sim signoff/bripipe.toml BENCH --corner CORNER` for each
bench and corner. On that tree the static and calibrate benches were run at
tt and ss_cold without mismatch samples and gave the CI run's figures again
(raw 0 and 0.93 LSB, calibrated 0 and 0.67 LSB, 1.33 and 1.10 mW). The other
corners and the mismatch samples of those benches were not rerun. The worst
corner is given where a row holds at every corner; the corners are tt,
ss_hot, ss_cold and ff_cold.

| Row | Limit | Result | Run | Status |
|---|---|---|---|---|
| settling, stage 1 | <= 0.2 % | 0.013 % (ss_cold) | loop runs | met |
| settling tail, stage 1, 70 ns into a 500 ns phase | <= 0.02 % (own row) | 0.00003 % (ss_cold) | loop runs | met |
| phase margin, stage 1, zero and full residue | >= 60 deg (stretch 75) | 75.7 deg (ss_cold and ff_cold) | loop runs | met, stretch met |
| phase margin, stage 1, five crossed corners outside CI | >= 60 deg (stretch 75) | 74.2 deg (ss_cold_bcs) | crossed run (make crossed, commit 55bd5ed) | met, stretch missed |
| common-mode phase margin | >= 60 deg | 95.4 deg (ss_cold) | loop runs | met |
| booster loops, stage 1 | >= 60 deg (own row) | 70.1 deg (ff_cold) | loop runs | met |
| loops of stages 2 to 6: differential, common mode, boosters | >= 60 deg (own rows) | 76.3, 91.9 and 66.6 deg | loop runs | met |
| common mode 1 us after a rail start | <= 20 mV | 8.5 mV (ss_cold), settled in 5 to 6 periods | loop runs | met |
| comparator thresholds, mean +- 3 sigma of 30 mismatch samples | +-70 mV | high -20.1 to +23.1 mV, low -35.3 to +35.0 mV (ss_hot) | CI run | met |
| raw codes, endpoint fit | <= 4 LSB | 0.93 LSB (ss_cold; 0 at tt, ss_hot, ff_cold) | CI run | met |
| raw codes, 3 mismatch samples at tt | <= 4 LSB | 0.93 LSB (sample 3) | CI run | met |
| calibrated codes at tt | <= 1 LSB | 0 LSB | CI run | met |
| calibrated codes, 3 mismatch samples at tt | <= 1 LSB | 0.93 LSB (sample 3) | CI run | met |
| calibrated codes, every corner | <= 2 LSB | 0.67 LSB (ss_cold, where the codes come out 6 % compressed; listed in signoff/pending as calibration_gain) | CI run | met |
| code shift under 50 mVpp ripple | <= 1 LSB | 0 LSB at every corner; 1 LSB in mismatch sample 3, which no row judges | CI run | met |
| analog and clock power | <= 12 mW | 1.33 mW at tt | CI run | met |
| model SNDR, model agreement | >= 46 dB, <= 1 LSB | not built | | pending |
| logic bench, flow | 0 failures, no violations | not built | | pending |
| outputs unknown after reset | 0 | 0 | CI run | met |

Simulation time (design review, case R5): `make timing`, 10 periods of the
whole converter at tt with the benches' final options (trapezoidal, reltol=5e-3,
xmu=0.4, start from initial conditions), used 6.2 CPU minutes, that is 12.3 CPU
minutes per simulated microsecond against the plan's budget of 5 (run
2026-12-20, sharing the machine with two other runs). The same bench with the
ss_cold and ss_hot model headers of a signoff run gave 10.3 and 10.5. A
100-period run therefore takes about an hour, inside the calibrate bench's
time-out of 120 minutes. The static bench runs 46 periods and the calibrate
bench 90. In the CI run the static runs took 26.7 to 32.3 minutes and the
calibrate runs 49.5 to 58.4 minutes (11.0 to 14.0 CPU minutes per simulated
microsecond, eight runs at a time), and the whole of .ci/run took 104.7
minutes on eight cores, inside the limit of 120 but far over the aim of 30.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog (with
libvvp for d_cosim), Magic and Netgen (layout and its checks), KLayout (the
layout's picture, whose script is Python because KLayout takes no Tcl), Tcl
8.6, GNU make, and `signoff`, the project's sign-off command. The IHP SG13G2 PDK must lie under `$PDK_ROOT`.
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

The block benches also run outside CI at five corners that cross process,
supply, temperature and passives within the specification's ranges (about 65
CPU minutes). The results are recorded in Blocks at crossed corners, in doc/.

    make crossed

Longer runs that CI leaves out are make targets of their own. For example,
`make stage3-cal CORNER=ss_cold RELTOL=1e-3` prints stage 3's calibration
codes and weights as read through stages 4 to 6 and the flash, and
`WHOLE=1` reads them through the whole converter and its logic instead.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, the top included |
| rtl/ | the logic, synthesisable SystemVerilog |
| layout/ | the Magic Tcl that draws stage 1's MDAC (`make layout`), and the script of its picture (`make layout-png`) |
| benches/ | ngspice decks and the Tcl of the whole-converter benches |
| scripts/ | Tcl measurements |
| signoff/ | sign-off configuration, locked limits copy, pending list |
| corners/ | configurations run by hand, outside CI |
| tests/ | unit tests, cases/ (inputs written here), fixtures/ (taken from elsewhere), faults/ (planted patches) |
| doc/ | datasheet, design review, crossed corners, failure notes |
