# Stage 1 at crossed corners

## 1. Corners

The four locked corners pair slow transistors with a low supply and fast ones
with a high supply, and take the passives from the same side as the
transistors. Stage 1's MDAC is also run at the crossings that the
specification's ranges (1.08 to 1.32 V, -20 to 85 C) allow, which are
listed below. corners/crossed.toml holds them, with the stage-1 benches and
their rows, and `make crossed` runs them. CI does not.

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
