# ==============================================================================
# no_process.limits.toml    corner without its process
# ==============================================================================
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
vdd  = 1.2
temp = 27
