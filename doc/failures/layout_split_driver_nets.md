# mdac1 layout: nets of both driver blocks left in two pieces

## What failed
With the drivers split into a block at each side of the OTA, LVS found 90 nets
against the schematic's 87: vddc, pa and injp were each two nets.

## Cause
A Metal5 wire joins a net's tracks in the switch rows to those of one other
column. A net that both driver blocks use but no switch does (the drivers'
supply and two of their inputs) had a wire in each block and nothing between
them.

## Fix
Such a net also takes a track in the channel above the PMOS switch row, which
spans the cell, and each block's wire lands on it.
