* top cell for extraction tests
.subckt other a b
xa a b cell1
.ends other

.subckt top a b c d
xa a b cell1
xb b c
+ d cell2
* comment between
xc c d cell3
xc2 c d cell3
xdup a d cell4
xdup b d cell4
.ends top

.subckt after a b
xb a b cell9
.ends after
