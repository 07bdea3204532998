# mdac1 layout: settling lost to one-sided wiring

## What failed
The first drawn mdac1 (LVS clean) settled to 0.133 % at tt and 0.170 % at
ss_hot (`signoff sim signoff/mdac1.toml mdac1_settle`, extracted layout),
against 0.0044 % at tt and 0.068 % at ss_hot on the schematic without its
wire loads (`--schematic`). The first stretched amplify phase kept a slow
tail: -0.17 % at 22 ns, -0.10 % at 30 ns, -0.05 % at 40 ns.

## Cause
The wiring was one-sided. sump left the array at its left edge and sumn at
its right, the CMFB switches sat at one end of the switch rows, and the
track packer and the Metal5 wires placed each net of a pair independently.
The totals nearly matched (sump 47 fF, sumn 43 fF; outp 86 fF, outn 89 fF),
but the neighbours did not: sump coupled 7.4 fF to its Cf bottom plate and
5.1 fF to vcmi, sumn 3.5 fF to botfn, 1.2 fF to vcmi, 4.4 fF to a gate line
(bpt) and 3.5 fF to the input inn, and the CMFB's refresh nodes differed by
9 fF. The same extracted netlist, run by hand at ss_hot from signoff's deck,
settled to 0.053 % without any wiring capacitance (so the devices' junctions
do not matter), to 0.092 % with each coupling averaged over a net and its
mirror partner, to 0.102 % without the summing nodes' wiring and to 0.116 %
without the outputs'.

## Fix
The floor plan is mirror-symmetric about the array's middle: both summing
nodes leave the array through its middle gap, the resets and output short
sit in the middle of the switch rows, each side's CMFB switches at its own
end under its own CMFB capacitors, and the drivers in a block on each side
of the OTA (the positive side's DAC gates left, the negative side's right).
The right-hand device of each matched pair is drawn mirrored, and the
Metal5 wires and tracks of each differential pair are placed as mirror
images. The slow tail is gone. `signoff run signoff/mdac1.toml` on the extracted
layout of commit 53a9726 gives 0.030 % at tt, 0.011 % at ss_hot, 0.030 % at
ss_cold and 0.033 % at ff_cold.
