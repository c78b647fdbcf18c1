# ==============================================================================
# spec.toml    converter targets read by the prediction bench
# ==============================================================================
kit = "ihp-sg13g2"

[converter]
bits   = 8
vref_v = 1.2

[budget]
settle_lsb = 0.25
