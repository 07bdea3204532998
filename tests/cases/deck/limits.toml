kind = "models"

[[corner]]
name    = "cool"
process = "ss"
vdd     = 1.08
temp    = -20
res     = "wcs"
cap     = "wcs"
params  = {vddc = 1.08, vref = 0.5}

[[corner]]
name    = "plain"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "badparam"
process = "ff"
vdd     = 1.32
temp    = -20
params  = {vddc = high}

[[corner]]
name    = "novdd"
process = "ff"
temp    = -20

[[spec]]
name = "settling"
vdd  = 9.9
