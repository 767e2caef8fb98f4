include = "tests/cases/crossings/limits.toml"
name = "crossings"

[[corner]]
name = "hot_low"
process = "ff"
vdd = 3.0
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {dvdd = 1.08}

[[corner]]
name = "cold_high"
process = "ss"
vdd = 3.6
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {dvdd = 1.08}
