# Whole-converter transient ten times slower than budgeted

## What failed
The first whole-converter transient at tt (about 2,170 MOSFETs, logic
co-simulated) advanced about 80 ns in 17 CPU minutes. The plan budgets 5 CPU
minutes per simulated microsecond.

## Cause
Each PSP transistor costs about 10 us of CPU per Newton iteration here, and the
matrix factorisation adds a third on top. With gear integration, reltol=1e-4
and a 0.1 ns step limit, a period took about 1,000 accepted time points and
another 300 rejected ones, most of them within 2 ns of each clock edge, where
clock drivers, switch drivers, latches and decision gates switch at slightly
different times. A run that starts before the logic leaves reset also held
every control input at half the supply until the first reset edge.

## Fix
The whole-converter benches override the integration method with trapezoidal
integration at reltol=5e-3 and a 0.5 ns step limit, unknown logic outputs are
driven low, and code and busy stay digital (written as a VCD) instead of going
through bridges. The force multiplexer of each stage was rebuilt from
transmission gates (46 to 16 MOSFETs). Measured on 110 ns of the whole
converter without the logic: gear with a 0.1 ns limit 240 s a period, gear
with a 0.5 ns limit about 100 s, trapezoidal about 62 s. The block benches keep
gear at reltol=1e-4.

The static bench at tt, run by hand with 1639 MOSFETs, gave the codes 8, 24,
... 248 exactly, clean and under ripple, both at reltol=2e-3 (44.5 minutes) and
at reltol=5e-3 (37.8 minutes, with up to eleven other runs on the eight cores).
`make timing` (benches/timing.tcl, 10 periods at tt, reltol=5e-3) used 7.4 CPU
minutes, 14.6 CPU minutes per simulated microsecond, three times the plan's
budget of 5. A rusage count of the same run with a 5 ns step limit showed about
260 accepted and 105 rejected time points a period at about four Newton
iterations each, and three quarters of the time in loading the PSP models, so
the cost is the device count, not the step control. The fix leaves the design
as it is; the whole-converter benches' time-outs are twice their runs. With
xmu=0.4 and a start from initial conditions (converter_trap_ringing.md,
converter_operating_point.md) the same 10 periods at tt used 6.2 CPU minutes,
12.3 per simulated microsecond.
