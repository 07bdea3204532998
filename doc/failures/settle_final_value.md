# Settling error read on the next stage's kick

## What failed
The first run of mdac1_settle with the clock generator and stage 2 gave a
settling error of 0.106 % at ss_hot, although the residue had been flat to
within 20 uV from 26 ns into the amplify phase onwards.

## Cause
The final value was read 1 ns before the stage-1 feedback-switch gate fell.
At ss_hot that instant lies 0.2 ns after p2e falls, when stage 2's summing-node
switches open and their charge kicks the stage-1 output by up to 0.23 mV. The
kick comes after stage 2 has frozen its charge, so it never reaches the
converter, but it was taken as the final value.

## Fix
The post script reads the final value 3 ns before the gate falls, ahead of the
clock edge at every corner. The ss_hot error is now 0.067 %, set by the ringing
of the residue at 22 ns.
