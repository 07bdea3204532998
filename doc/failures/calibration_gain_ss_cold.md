# Calibrated codes compressed by 6 % at ss_cold

## What failed
In the CI run of 2026-12-20 the calibrate bench at ss_cold gave the codes 11,
26, 41, ... 222, 237 for the centres of 8, 24, ... 248: steps of 15 instead of
16, a gain 6 % low, with the ends 3 and 11 codes inside the scale. The row
holds (0.67 LSB after an endpoint fit, against 2 LSB), because an endpoint fit
removes gain, but the converter no longer spans its 1 Vpp full scale there. At
tt, ss_hot and ff_cold the calibrated codes were exact, and the raw codes at
ss_cold were 8, 23, 39, ... 247. Mismatch sample 2 at tt came out 1.6 % high
(7 to 250) after calibration, where its raw codes had no error.

## Cause
The comparators latched before their refn plates had moved, and decided
inputs far from their threshold the wrong way. Stage 3's weights were read
from those decisions, and stages 2 and 1 are measured through stage 3's
weights.

`make stage3-cal` (benches/calibrate_stage3.tcl) prints the back-end code of
each of stage 3's 16 calibration conversions and the weights that the logic
forms from them. With `--whole` it runs the whole converter and its logic from
cal_start to the flash decision of stage 3's last conversion (29 periods).
Otherwise it runs the bias cell, clock generator, stages 3 to 6 and the flash
alone, with the controls as the logic drives them. The table gives, for runs
without the fix, the weights in quarter LSB (64 is ideal) and the count of
decisions of stages 4 to 6 and the flash that disagree with their own input
by more than 40 mV (20 mV for the middle flash comparator). All runs are on
the schematic, with the trapezoidal rule and xmu=0.4 of the whole-converter
benches. The same bench at reltol=5e-3 without stages 1 and 2 gave no usable
figures (stage3_bench_reltol.md).

| Run | Corner | reltol | W_hi3 | W_lo3 | O3 | Against input | CPU min |
|---|---|---|---|---|---|---|---|
| whole converter | ss_cold | 5e-3 | 61 | 60 | 2 | 9 | 10.7 |
| whole converter | ss_cold | 1e-3 | 60 | 61 | 2 | 9 | 19.2 |
| stages 3 to 6 and flash | ss_cold | 1e-3 | 64 | 64 | 0 | 0 | 5.9 |
| stages 3 to 6 and flash | tt | 1e-3 | 64 | 64 | 0 | 0 | 6.4 |

In both whole-converter runs stage 4 decided 0 on all four B residues of
+250 mV, whose threshold is +125 mV, so the flash saw +490 mV and B read 23 LSB
four times where 23.5 was due on average. The flash also decided against its
input, 26 to 156 mV from its threshold, in five of the Z, A and C
conversions, which raised A and C. The result, W_hi3 = 61 and W_lo3 = 60, is
close to 15/16. The tighter reltol left the stage-4 errors as they were and
changed only which flash decisions went wrong.

The refp plates of a comparator reach refp through PMOS that turn on when
the sampling phase falls, but the refn plates reach refn through NMOS gated
by the amplify phase, which at 1.08 V and -20 C pass 0.3 V only once the
phase is above about 0.85 V. In the whole converter at ss_cold the phases
rise slower than in the clockgen bench, and lat2 crossed half the supply
0.21 ns after p1 did, while the refn plates of stage 4's high comparator had
not yet left their sampled level. The latch then resolved the difference
that the refp plate alone had made, which favours the wrong side for every
input well away from the threshold. Near the threshold that early imbalance
is small, so the latch waits for the plates, which is why the comparator
bench, which searches the threshold, passed. The stage-3 bench without
stages 1 and 2 has lighter phase lines, and its plates moved just in time.

The flash dither is not the cause. The dither lines return to vcm only to
within 20 to 30 mV in the sampling phase at ss_cold, which puts the four
thresholds at +37, +91, -101 and -21 mV instead of +-31 and +-94 mV (whole
converter, ss_cold). The flash bench (`make flash2`), run by hand with lat1
0.3 ns after p2, gives the mean shifts of the three thresholds below, all within
6.2 mV of their positions.

| Corner | Options | -93.75 mV | -31.25 mV | +31.25 mV | +93.75 mV |
|---|---|---|---|---|---|
| tt | block benches | -93.9 | -31.8 | +29.8 | +91.9 |
| ss_hot | block benches | -92.9 | -31.4 | +31.4 | +92.9 |
| ss_cold | block benches | -91.6 | -32.8 | +29.4 | +89.6 |
| ff_cold | block benches | -93.6 | -31.8 | +29.1 | +90.9 |
| ss_cold | whole-converter benches | -92.6 | -35.4 | +28.8 | +87.6 |

## Fix
The latch clocks wait for a second delay line (two inverters at L = 0.8 um
and 0.4 um) behind the lead line in each phase of the clock generator. In the
clockgen bench, run by hand, lat rises 0.60 ns after its phase at tt
(0.26 ns before), 0.75 ns at ss_cold (0.35 ns before), 0.92 ns at ss_hot and
0.42 ns at ff_cold, so the refn plates have settled when the latch fires.

The stage-3 runs with the fix are listed below, on the schematic. Runs with
the start state "clk low" also start the clock generator as
converter_clock_start.md describes, the others start it from zero.

| Run | Corner | reltol | Start | W_hi3 | W_lo3 | O3 | Against input | CPU min |
|---|---|---|---|---|---|---|---|---|
| whole converter | ss_cold | 5e-3 | clk low | 64 | 64 | 0 | 0 | 11.1 |
| whole converter | ss_cold | 5e-3 | zero | 64 | 64 | 0 | 0 | 13.5 |
| whole converter | ss_cold | 1e-3 | zero | 64 | 64 | 0 | 0 | 21.6 |
| whole converter | tt | 5e-3 | zero | 64 | 64 | 0 | 0 | 11.4 |
| whole converter | ss_hot | 5e-3 | clk low | 64 | 64 | 0 | 0 | 10.4 |
| whole converter | ff_cold | 5e-3 | zero | 64 | 64 | 0 | 0 | 12.4 |
| stages 3 to 6 and flash | tt | 1e-3 | clk low | 64 | 64 | 0 | 0 | 6.3 |
| stages 3 to 6 and flash | ss_cold | 1e-3 | clk low | 64 | 64 | 0 | 0 | 5.7 |
| stages 3 to 6 and flash | ss_hot | 1e-3 | clk low | 64 | 64 | 0 | 0 | 5.9 |

The stage-3 bench without stages 1 and 2 stopped at ff_cold at reltol=1e-3
(255 ns, timestep too small at the clock receiver) and gives no usable
figures at reltol=5e-3 (stage3_bench_reltol.md). `make timing` at tt ran
through with the fix in 4.7 CPU minutes, 9.3 per simulated microsecond.

The blocks that the latch timing touches were run again with the fix. The
stage-1 settling error is 0.0683 % at ss_hot
(`signoff sim` of mdac1_settle, 0.067 % in the CI run). The comparator bench
and the flash bench drive the phases from ideal sources, which is why neither
showed the fault, and both now raise lat1 0.6 ns after p2 as the clock
generator does at tt. Without mismatch the comparator thresholds stay within
6.5 mV at every corner, and its time from pa to decision is 1.00 ns at tt
and 1.38 ns at ss_cold (0.66 and 1.08 ns with lat1 0.3 ns after p2). With
30 mismatch samples at ss_hot, the worst corner of the CI run, the three-sigma
limits of the thresholds are -18.3 to +23.3 mV (high) and -36.3 to +34.0 mV
(low), against -35.3 to +35.0 mV for the low threshold in the CI run. The
flash dither steps are within 2.5 mV of their positions at every corner.

In the CI runs of 2026-12-20 on clean clones of commits 2280d05 and f9f1952
(the same figures in both), with the latch delay line at 0.4 um and stage 1
extracted from its layout, the calibrate bench gave a full-scale gain error of -0.42 % at tt, ss_hot and
ss_cold and 0 at ff_cold, and -1.25, 0 and -0.42 % in mismatch samples 1 to
3. At ss_cold the calibrated codes run 8, 24, ... 152, 167, ... 247, one code
low above stage 1's upper threshold, as at tt and ss_hot; the compression is
gone, and sample 2 is exact. The calibrated_gain row (3 %) holds at every
corner, and the open item was taken out of signoff/pending.
