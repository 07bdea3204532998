# Comparator slower at ss_cold

## What failed

After the reference unit was moved among the input units and the plate
switches were driven from the phase ports, the decision delay for 5 mV of
overdrive at ss_cold rose from 0.77 ns to 0.99 ns, and the time from pa to
the decision to 1.29 ns. That left about 0.2 ns of the 1.5 ns decision
budget for the stage gate.

## Cause

At threshold the latch inputs of the high comparator sit about 0.13 V below
vrst, and the tail step then pulls them down another 0.12 V. With the input
pair at L = 0.2 um (Vth about 0.44 V at ss_cold) that left the pair barely
on. A trial at L = 0.15 um was slower still (1.58 ns), because the kit's
NMOS threshold rises as L shrinks.

## Fix

The input pair is 8/0.3 um. Its threshold at ss_cold is about 0.39 V, and
the delay is 0.78 ns at ss_cold and 0.61 ns at ss_hot. The larger gate
area also lowers the random offset.
