# Clock generator: subcircuit parameter named ln

## What failed
The first clockgen bench stopped before the transient with `Formula() error` and
`Undefined parameter [l]` on every MOSFET of the gate subcircuits.

## Cause
The inverter subcircuit took its channel lengths as parameters `ln` and `lp`.
Numparam reads `ln` as the natural logarithm, so `l={ln}` never evaluated and the
kit's model card was left without a length.

## Fix
The gate parameters are named `nwidth`, `pwidth`, `nlength` and `plength`. Names
that match a numparam function (ln, log, exp, sqrt and the like) must not be used
for parameters.
