# Flash dither step late

## What failed

With den set, the dither lines of the flash were 0.2 V short of refp or refn
when lat rose, and the dithered thresholds came out 10 to 16 mV short of their
31.25 mV and 93.75 mV positions at tt.

## Cause

The step path ran through a gate that combined pa with den, a static level
multiplexer and a den multiplexer, so the edge arrived late and then had to
pass three transmission gates in series, two of them PMOS-led at 0.8 V.

## Fix

pa switches the dither line itself, onto a static level chosen by the bit, so
the step path has two gates in series and no logic delay. den now acts on the
resting level in the sampling phase, which is vcm with den set and the same
static level with den clear, so a cleared den gives no step at all. The
dithered thresholds are within 1 mV of their positions at tt and within
8.3 mV at ss_cold.
