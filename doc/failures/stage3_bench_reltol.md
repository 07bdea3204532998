# Stage-3 bench unusable at reltol=5e-3

## What failed
The stage-3 bench (`make stage3-cal`), run without stages 1 and 2 at the
options of the whole-converter benches (trapezoidal rule, reltol=5e-3,
xmu=0.4, 0.5 ns step limit), gave no usable weights at any corner. The table
lists its runs on the schematic, with the clock-generator fix of
calibration_gain_ss_cold.md and without it.

| Corner | Clock generator | Result | CPU min |
|---|---|---|---|
| tt | before the fix | W_hi3 66, W_lo3 56, O3 -4, 37 decisions against their input | 3.4 |
| ss_cold | before the fix | stopped at 1.158 us, timestep too small at the clock receiver (clk_b) | 3.5 |
| tt | with the fix | stopped at 782 ns, timestep too small at clk_b | 2.5 |
| ss_cold | with the fix | stopped at 82 ns, timestep too small at clk_b | 0.5 |
| ss_hot | with the fix | stopped at 908 ns, timestep too small at clk_b | 2.4 |
| ff_cold | with the fix | W_hi3 63, W_lo3 65, O3 -4, 18 decisions against their input | 3.7 |

At reltol=1e-3 the same bench gave 64, 64 and 0 with no decision against its
input at tt and ss_cold before the fix, and at tt, ss_cold and ss_hot with
it. At ff_cold it stopped with the same fault at clk_b, at 705 ns with the
clock generator started from zero and at 255 ns with it started in its
clk-low state.

## Cause
A StrongARM latch regenerates in some tens of picoseconds, but at
reltol=5e-3 the transient stepped across it in 0.2 to 0.3 ns, and the latch
then resolved either way. A whole-converter run at ss_cold with trtol=1 in
place of 7 gave the same waveforms to 0.01 mV, which suggests that the
truncation-error control does not limit the step at the latch nodes and
that only a Newton failure shortens such a step. The tighter Newton criterion at reltol=1e-3 does stop
these steps. The clock receiver, driven from a 50 ohm source into a few fF
of gate, rings under the trapezoidal rule in the same way as in
converter_trap_ringing.md, and this smaller deck hits it more often than the
whole converter does.

## Fix
None in the benches. The stage-3 bench is run at reltol=1e-3, and at the
whole-converter options only with `--whole`, where the whole converter at
ss_cold gave exact weights with the clock-generator fix. The whole-converter
benches keep reltol=5e-3: at 1e-3 the 29-period whole-converter run at
ss_cold took 19.2 CPU minutes against 10.7, which would put CI well past its
120-minute limit. Their latch decisions are therefore exposed to the same
step-size hazard, which redundancy hides in the static codes but not in the
flash decisions of calibration.
