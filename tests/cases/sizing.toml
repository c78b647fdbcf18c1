# ==============================================================================
# sizing.toml    cell sizes for the tests, without predictions
# ==============================================================================
[capacitor]
w_um              = 25.77
l_um              = 25.77
cin_w_um          = 25.75
cin_l_um          = 25.75
replica_margin_um = 0.8

[switch.s0]
finger_um         = 2.0
l_um              = 0.13
nmos_fingers      = 1
pmos_fingers      = 2
dummy_finger_um   = 1.0
dummies_on        = ["vcin"]

[switch.s1]
finger_um         = 2.0
l_um              = 0.13
nmos_fingers      = 3
pmos_fingers      = 6
dummy_finger_um   = 1.0
dummies_on        = ["vra", "vrbt"]
