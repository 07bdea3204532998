# Hold latch metastable at the operating point

## What failed

One of 30 mismatch samples of the comparator bench at tt stopped with a time
step too small at 11.3 ns, in the middle of the sampling phase where nothing
switches.

## Cause

With dp and dn both low the hold latch has two stable states and one
metastable one, and the operating point of that sample landed on the
metastable one (q and qb at 0.52 V). The latch then resolved during the
transient with large time steps in force.

## Fix

The comparator and flash benches set the hold latches with .nodeset, so every
run starts from a decision. Any deck that starts the converter from an
operating point needs the same on every q and qb.
