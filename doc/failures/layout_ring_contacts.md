# mdac1 layout: guard-ring contacts at the corners of their Metal1

## What failed
With the drivers split into two blocks, DRC gave 4 M1.c1 errors (Metal1 end
cap of Cont) at the corners of one guard ring.

## Cause
The ring's Metal1 was only the contact area that Magic paints with the p+
contacts, so at the corners Magic's cut grid could put a contact within
0.05 um of the Metal1's edge on two sides. The other ring's grid happened to
clear it.

## Fix
Metal1 covers the ring to 0.1 um of its p+ edge, 0.1 um beyond the contact
area on every side.
