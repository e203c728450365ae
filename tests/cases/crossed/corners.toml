# ============================================================================
# corners.toml : two crossed corners for the table generator's test
# ============================================================================

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 1.14
temp    = -5
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"
params  = {vcc = 2.375}

[[corner]]
name    = "fast_hot"
process = "ff"
vdd     = 1.14
temp    = 105
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"
params  = {vcc = 2.375}
