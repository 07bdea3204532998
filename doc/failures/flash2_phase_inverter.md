# Flash phase inverter too weak

## What failed

With the comparator's own phase inverters driving all three flash comparators,
q2 tripped at +216.5 mV and q0 at -266.5 mV at tt with den clear. Both were
within 2.5 mV of their targets when lat was delayed by 2 ns.

## Cause

pab drives 84 um of PMOS gate in the flash. The small inverter let it fall
slowly, and the reference plates, which reach 0.8 V through the PMOS halves,
were 0.17 V short of refp when lat rose.

## Fix

The flash has its own phase inverters (fl_clk), with the pa inverter at 4u/4u.

The flash now drives its plate and dither switches from the phase ports
directly, and only pse has a local inverter, which drives the six reset
gates.
