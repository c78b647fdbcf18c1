# ==============================================================================
# garbled.toml    text that is not TOML
# ==============================================================================
[[corner]
name = "tt
vdd  =
