# ==============================================================================
# no_budget.spec.toml    converter targets without the settling budget
# ==============================================================================
kit = "ihp-sg13g2"

[converter]
bits   = 8
vref_v = 1.2
