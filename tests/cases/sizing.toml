# ==============================================================================
# sizing.toml    copy of design/sizing.toml for the tests
# ==============================================================================
[capacitor]
w_um = 25.77
l_um = 25.77

[switch.s0]
finger_um       = 2.0
l_um            = 0.13
nmos_fingers    = 1
pmos_fingers    = 2
dummy_finger_um = 1.0

[switch.s1]
finger_um       = 2.0
l_um            = 0.13
nmos_fingers    = 3
pmos_fingers    = 6
dummy_finger_um = 1.0
