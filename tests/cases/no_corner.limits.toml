# ==============================================================================
# no_corner.limits.toml    limits table with rows but no corners
# ==============================================================================
kind = "analog"
kit  = "ihp-sg13g2"

[[spec]]
name   = "enob"
figure = "search.enob"
min    = 7.0
unit   = "b"
