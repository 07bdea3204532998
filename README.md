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
 tester: cal_start, force1, scan_clk/scan_en/scan_in/scan_update --> bripipe_logic --> scan_out
                                          (95-bit chain over the control and coefficient registers)
```

Each stage is a bottom-plate-sampled flip-around MDAC on cap_cmim with a
fully differential folded-cascode OTA and switched-capacitor common-mode
feedback, and two dynamic latched comparators whose thresholds of +-Vref/4 are
set by a capacitor ratio. Stages 4 to 6 use the stage-3 MDAC without its
calibration switching (mdac4), since they are never calibrated or forced.
Stage 1's MDAC is drawn in Magic from the kit's device generators.

## Results

Stage 1's MDAC is drawn (doc/mdac1_layout.png). Every run that simulates
stage 1 in CI uses its layout, extracted by Magic with capacitance only; the
other blocks are simulated from their schematics. Each figure comes from one
of two runs:

- CI run: the CI run of 2026-12-21 on a clean clone of commit 89b7545
  (`signoff run signoff/bripipe.toml`, SIGNOFF OPEN, 35 of 36 spec items
  passed and the one left, booster_phase_margin, on signoff/pending; the
  three planted faults caught; signoff/mdac1.toml SIGNOFF PASS). It gives the
  Extracted column, and in the Schematic column the figures of the blocks that
  are not drawn (stages 2 to 6 and the comparator). The CI run of commit
  4f386c0 earlier that day gave the same figures, and ended in SIGNOFF FAIL
  because neither new planted fault then gave a failing figure (datasheet,
  Section 10).
- Loop runs: `signoff sim signoff/bripipe.toml BENCH --corner CORNER` of the
  stage-1 benches on 2026-12-20, on the tree of commit 55bd5ed, with stage 1
  from its schematic. They give the Schematic column of stage 1.

With stage 1's schematic, the whole converter was last run by hand on
2026-12-20 with the present calibration schedule, the latch delay line at
0.3 um and the clock from a pulse source: the static bench gave raw codes
without error at tt and ss_cold (1.325 and 1.094 mW), and the calibrate bench
at ss_cold calibrated codes without error and no gain error. The worst
corner is given where a row holds at every corner; the corners are tt,
ss_hot, ss_cold and ff_cold.

| Row | Limit | Schematic | Extracted | Status |
|---|---|---|---|---|
| settling, stage 1 | <= 0.2 % | 0.013 % (ss_cold) | 0.034 % (ff_cold) | met |
| settling tail, stage 1, 70 ns into a 500 ns phase | <= 0.02 % (own row) | 0.00003 % (ss_cold) | 0.0049 % (ss_hot) | met |
| phase margin, stage 1, zero and full residue | >= 60 deg (stretch 75) | 75.7 deg (ss_cold, ff_cold) | 74.8 deg (ss_cold, zero residue) | met; stretch met on the schematic, missed by 0.2 deg extracted |
| common-mode phase margin, stage 1 | >= 60 deg | 95.4 deg (ss_cold) | 95.1 deg (ss_cold) | met |
| booster loops, stage 1 | >= 60 deg (own row) | 70.1 deg (ff_cold) | no figure: the bench names the schematic's devices | met on the schematic, pending extracted |
| loop bias shift, stage 1 | <= 1 mV (own row) | | 0.12 mV (ss_hot) | met |
| common mode 1 us after a rail start | <= 20 mV | 8.5 mV (ss_cold) | 9.5 mV (ss_cold) | met |
| loops of stages 2 to 6: differential, common mode, boosters | >= 60 deg (own rows) | 76.3, 92.0 and 66.6 deg | (not drawn) | met |
| comparator thresholds, mean +- 3 sigma of 30 mismatch samples, input held near each threshold | +-70 mV | high -27.3 (ss_cold) to +28.0 mV (ss_hot), low -50.3 (ss_cold) to +38.6 mV | (not drawn) | met |
| raw codes, endpoint fit | <= 4 LSB | | 0 LSB at every corner | met |
| raw codes, 3 mismatch samples at tt | <= 4 LSB | | 0.87 LSB (samples 1 and 3) | met |
| calibrated codes at tt | <= 1 LSB | | 0.6 LSB | met |
| calibrated codes, every corner | <= 2 LSB | | 0.6 LSB (tt, ss_hot, ss_cold; 0 at ff_cold) | met |
| calibrated codes, 3 mismatch samples at tt | <= 1 LSB | | 1.0 LSB (sample 1) | met, no margin |
| calibrated full-scale gain, every corner | within +-3 % (own row) | | -0.42 % (tt, ss_hot, ss_cold; 0 at ff_cold); -1.25 % in sample 1 | met |
| code shift under 50 mVpp ripple, coefficients loaded through the chain | <= 1 LSB | | 0 LSB at every corner | met |
| analog and clock power | <= 12 mW | | 1.34 mW at tt (1.10 to 1.57 mW over the corners) | met |
| model SNDR after calibration, tone near Nyquist | >= 46 dB (stretch 48) | | 48.80 dB (ss_cold), from block runs with stage 1 extracted | met, stretch met |
| model codes against transistor codes, 16 inputs | <= 1 LSB | | 1 LSB (ss_cold), 0 at the other corners | met, no margin at ss_cold |
| logic bench (RTL around the model) | 0 failures | | 0 | met |
| outputs unknown after reset | 0 | | 0, from the RTL simulation of the logic | met |
| logic layout: violations, setup and hold slack at slow and fast corners, 5 % derate | 0, >= 0 ns | | 0, 1.777 ns, 0.135 ns | met |

The calibrated codes at tt, ss_hot and ss_cold are exact up to code 152 and
one code low from 168 up (167 to 247), a step at stage 1's upper threshold.
The CI run does not read the coefficients out, so the step is not split into
its causes. The logic's known-answer test holds the calibration's own error
under a quarter LSB, and even exact coefficients leave the rounding of the
fractional weights, which can move a code centre by up to about 1.5 LSB
(design review, third review, case T8).

Simulation time. The static bench holds the clock for 520 ns while the chain
shifts in, then runs 45 periods (2.775 us in all), with its block runs for the
model beside it in a second process. In a mismatch sample it stops after the
clean pass, at 27 periods, without the block runs. The calibrate bench runs 66
periods (3.3 us). Both factor their matrix with KLU. In the CI run of commit
e578dad, with the 14 whole-converter runs, the block and model benches and the
flow sharing eight cores, a static run took 50.0 to 52.3 minutes (37.4 to 37.9
in a mismatch sample) and a calibrate run 58.5 to 60.6 minutes. The spec group
took 4997 s, the planted faults 518 s and the whole of .ci/run 92 min 05 s,
with the same figures as the CI run of commit 89b7545 (85 min 09 s), against a
limit of 120 and the specification's aim of 30 minutes, which is not met
(ci_time_aim in signoff/pending). The CI run of commit 8e0c89f took 123 min
54 s on a slower machine (doc/failures/ci_time_slow_host.md), and that of
commit cd9dee7 lost the settling rows to a time-out
(doc/failures/settle_bench_timeout.md).

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog (with
libvvp for d_cosim), Magic and Netgen (layout and its checks), KLayout (the
layout's picture, whose script is Python because KLayout takes no Tcl),
OpenROAD, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME` (the logic's
layout; CI takes /opt/orfs/flow where it is unset), Tcl 8.6, GNU make, and
`signoff`, the project's sign-off command. The datasheet's curves are drawn
by ImageMagick (`make plots`), which CI does not need. The IHP SG13G2 PDK must
lie under `$PDK_ROOT`.
Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off; any
other verdict leaves the design open, with the open items in `signoff/pending`.

## Use

On a fresh machine two commands do all the set-up. The first runs the
converter's main job, a whole-converter transient at the typical corner that
loads coefficients through the scan chain and prints the codes of the 16 DC
test inputs, raw, corrected, under supply ripple and from the model (about 20
minutes):

    make convert

The second passes the tests (it is what `.ci/run` calls): it builds the logic,
runs the unit tests, runs `signoff run` on every configuration in `signoff/`,
and prints `signoff/pending`.

    make test

The block benches also run outside CI at five corners that cross process,
supply, temperature and passives within the specification's ranges (about 65
CPU minutes). The results are recorded in Blocks at crossed corners, in doc/.

    make crossed

The real-number model answers in minutes where a transistor run takes half
an hour. `make model` runs the block runs at the typical corner, then the
model with calibration on a tone near Nyquist, and prints its SNDR; `make
model-yield` repeats the model over 200 mismatch draws (about 40 minutes),
and `make flow` takes the logic through the OpenROAD flow.

Longer runs that CI leaves out are make targets of their own. For example,
`make stage3-cal CORNER=ss_cold RELTOL=1e-3` prints stage 3's calibration
codes and weights as read through stages 4 to 6 and the flash, and
`WHOLE=1` reads them through the whole converter and its logic instead.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, the top included |
| rtl/ | the logic, synthesisable SystemVerilog |
| model/ | the real-number SystemVerilog model, and the testbench that runs it with the logic |
| flow/ | the OpenROAD flow configuration, constraints and its one script |
| layout/ | the Magic Tcl that draws stage 1's MDAC (`make layout`), and the script of its picture (`make layout-png`) |
| benches/ | ngspice decks and the Tcl of the whole-converter benches |
| scripts/ | Tcl measurements, the model's mismatch draws and the datasheet's plots |
| signoff/ | sign-off configuration, locked limits copy, pending list |
| corners/ | configurations run by hand, outside CI |
| tests/ | unit tests, cases/ (inputs written here), fixtures/ (taken from elsewhere), faults/ (planted patches) |
| doc/ | datasheet, design review, crossed corners, failure notes |
