# Block runs: no operating point for the noise runs at ff_cold

## What failed
The model bench under signoff at ff_cold (2026-12-21) stopped in the .noise
runs of stages 1 and 2: the operating point of the sampling phase failed
with "Transient op failed, timestep too small", with NaN on a hold source's
branch. 10 Tohm shunts on every node (option rshunt) let stage 2 converge but
not the extracted stage 1, at tt or ff_cold.

## Cause
The noise decks hold the summing nodes, which only capacitors reach, with
1 TH inductors from controlled sources that follow a quarter of the output
difference, as the MDAC does while it amplifies. In the sampling phase the
reset switch also ties each summing node to vcmi, so the hold and the switch
set the node to two different values through a loop that passes through the
OTA's outputs.

## Fix
A summing-node hold follows the output only while its MDAC amplifies: its
term is scaled by that MDAC's amplify phase over vddc, so in the sampling
phase it sets vcmi, as the switch does. The shunts were taken out. All four
stages then converged at ff_cold and tt by hand, with the same noise at tt as
before, and the model bench gave 48.8 to 49.0 dB at the four corners
(signoff sim).
