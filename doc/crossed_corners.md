# Blocks at crossed corners

## 1. Corners

The four locked corners pair slow transistors with a low supply and fast ones
with a high supply, and take the passives from the same side as the
transistors. Each block's shortest bench is also run once, without
mismatch, at the crossings that the specification's ranges (1.08 to 1.32 V,
-20 to 85 C) allow, which are listed below. corners/crossed.toml holds them,
with the benches and their rows, and `make crossed` runs them. CI does not.

| Corner | Transistors | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -20 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_hot_bcs | ss | 1.08 V | 85 C | bcs |
| ss_cold_bcs | ss | 1.08 V | -20 C | bcs |
| ff_cold_wcs | ff | 1.32 V | -20 C | wcs |

## 2. Results

The figures below are from the schematic, from the command of `make crossed`
run with `-j 1` in place of `-j 3` on 2026-12-20, on the tree of commit
55bd5ed. Limits are those of signoff/bripipe.toml: 0.2 % settling, 0.02 %
settling tail, 60 degrees for every loop with a stretch of 75 degrees for the
differential loop, 1 mV of bias shift and 20 mV of common-mode error.

| Corner | Settling | Tail | Phase margin, zero / full residue | Common mode | Boosters | Bias shift | Common mode after a rail start |
|---|---|---|---|---|---|---|---|
| ss_cold_high | 0.0245 % | 0.00003 % | 75.3 / 75.3 deg | 96.9 deg | 69.3 deg | 0.026 mV | 3.7 mV |
| ff_hot_low | 0.0017 % | 0.00028 % | 77.0 / 83.7 deg | 96.3 deg | 71.4 deg | 0.095 mV | 14.8 mV |
| ss_hot_bcs | 0.0024 % | 0.00002 % | 75.7 / 80.8 deg | 95.7 deg | 70.9 deg | 0.099 mV | 7.0 mV |
| ss_cold_bcs | 0.0082 % | 0.00004 % | 74.2 / 74.6 deg | 94.7 deg | 70.5 deg | 0.030 mV | 6.2 mV |
| ff_cold_wcs | 0.0135 % | 0.00001 % | 76.8 / 76.8 deg | 97.5 deg | 69.7 deg | 0.018 mV | 3.4 mV |

Every row holds at every crossed corner. The only miss is the stretch row of
75 degrees at ss_cold_bcs, where the differential loop keeps 74.2 degrees at
zero residue and 74.6 degrees at full residue. The best-case capacitors lighten
the load and raise the crossover from 98 MHz (ss_cold) to 100 MHz, while the
non-dominant poles, set by the slow transistors' own capacitance, stay put.
The stretch row gates nothing. With the booster tails of ota1 doubled
(xbt1 and xbt2 at 60 um, 30 uA more), a copy of the schematic gave 75.1
degrees at ss_cold_bcs (mdac1_loop alone, same day). That costs current, so it
was not taken.

The largest common-mode error, 14.8 mV at ff_hot_low, is not a slow start.
Both starts settle within 20 mV in 5 periods and end at the same 535 mV,
which is the settled offset of the switched-capacitor CMFB at that corner.

## 3. Other blocks

The figures below are from the schematic, from `make crossed` on
2026-12-20 with the clock generator's latch delay line at 0.3 um (the
present line is 0.4 um wide, with the same delays within 0.01 ns in the
clockgen bench at the locked corners). Limits: the specification's 70 mV
for the comparator thresholds (here without mismatch), the project's 60
degrees for every loop, the plan's 0.2 ns of non-overlap, and for the flash's
dither the 6.2 mV that it keeps at the locked corners.

| Corner | Comparator high / low | Stage 2 loops | Stage 3 loops | Stage 6 loops | Non-overlap | Latch delay | Dither step error |
|---|---|---|---|---|---|---|---|
| ss_cold_high | -12.5 / 23.5 mV | 76.7 / 94.1 / 71.5 deg | 78.9 / 92.3 / 65.9 deg | 82.0 / 92.7 / 66.0 deg | 0.536 ns | 0.53 ns | 8.5 mV |
| ff_hot_low | 2.5 / -6.5 mV | 77.7 / 93.7 / 73.7 deg | 80.0 / 92.5 / 68.7 deg | 82.1 / 92.4 / 68.8 deg | 0.541 ns | 0.69 ns | 5.5 mV |
| ss_hot_bcs | 1.5 / -5.5 mV | 78.4 / 93.4 / 73.2 deg | stopped | 83.8 / 92.4 / 68.6 deg | 0.837 ns | 0.92 ns | 3.2 mV |
| ss_cold_bcs | 0.5 / -4.5 mV | 75.5 / 93.0 / 72.7 deg | 77.9 / 91.6 / 67.5 deg | 80.4 / 91.3 / 67.7 deg | 0.800 ns | 0.75 ns | 2.2 mV |
| ff_cold_wcs | -2.5 / 6.5 mV | 77.6 / 94.4 / 71.9 deg | 80.1 / 92.6 / 66.0 deg | 83.0 / 93.3 / 66.1 deg | 0.374 ns | 0.42 ns | 1.8 mV |

The loops are given as differential / common mode / boosters, each the smaller
of zero and full residue. Stage 1's boosters keep 69.2 to 71.4 degrees
(mdac1_booster, same run).

Two cases miss. The stage-3 loop bench stopped at ss_hot_bcs with a time step
too small at its Tian probe (vfn) 200 ns into its transient, so no figure was
made there; it was not run again. The flash's dither positions lie up to
8.5 mV from their nominal places at ss_cold_high, against 6.2 mV at the locked
corners. That is 0.034 LSB and leaves the quarter-LSB readings of the
calibration intact, so the design was kept. Both stand in signoff/pending.

