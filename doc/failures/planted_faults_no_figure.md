# New planted faults taken as not caught

## What failed
In the CI run of commit 4f386c0 (2026-12-21) the faults check failed both
new faults. With the logic patch, the logic bench gave no figure: signoff
voided the run on its "ERROR: sample 418: code 217, expected 153" lines. With
the stage-4 capacitor patch, the model bench gave 28.25 and 27.65 dB at tt
and ss_hot but no figure at ss_cold, where stage 4 decided -1 at x = -0.10
against the planned 0 and the block run stopped, or at ff_cold, where its
transfer run stopped with a time step too small at 82 ns (gear, reltol
5e-3). A row with no figure is not a row that went from pass to fail.

## Cause
Both benches treated a sign of the fault as an error of the bench, so the
fault voided the run instead of moving its figure.

## Fix
The logic bench prints a failed check as "miss:" and counts it. Stage 4's
transfer fit takes the decisions that its comparators made, and fails only
if they leave a step undetermined; the stage-4 transfer runs at reltol 2e-3.
`signoff run --only faults` then gave 40 failures and 27.57 to 28.25 dB, and
the CI run of commit 89b7545 caught all three faults. The product's model
figures did not change (signoff sim, four corners).
