# The crossings of the specification's ranges, run by hand outside CI (make crossings).
include = "signoff/vband.toml"

[[corner]]
name = "ff_hot_low"
process = "ff"
res = "bcs"
cap = "bcs"
hbt = "bcs"
vdd = 1.14
temp = 85

[[corner]]
name = "ss_fast_passives"
process = "ss"
res = "bcs"
cap = "bcs"
hbt = "wcs"
vdd = 1.14
temp = 85

[[corner]]
name = "ff_slow_passives"
process = "ff"
res = "wcs"
cap = "wcs"
hbt = "bcs"
vdd = 1.26
temp = -20
