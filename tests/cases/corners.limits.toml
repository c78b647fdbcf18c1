# ==============================================================================
# corners.limits.toml    three corners, one on the default capacitor
# ==============================================================================
kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.32
temp    = 85
cap     = "bcs"
res     = "bcs"

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.08
temp    = -40
cap     = "wcs"
res     = "wcs"
