# The front end at the crossings of the specification's ranges, run by hand outside CI (doc/design_notes.md, Crossings)
include = ["signoff/calfe.toml"]

[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { vref = 0.6, ibias = 10e-6 }

[[corner]]
name = "ff_wcs"
process = "ff"
vdd = 1.32
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { vref = 0.6, ibias = 10e-6 }

[[corner]]
name = "fast_low"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { vref = 0.6, ibias = 10e-6 }
