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
kind              = "hv_boosted"
device            = "sg13_hv_nmos"
finger_um         = 2.0
l_um              = 0.45
fingers           = 6
dummy_finger_um   = 1.0
dummies_on        = ["vcin"]

[switch.s1]
kind              = "hv_boosted"
device            = "sg13_hv_nmos"
finger_um         = 2.0
l_um              = 0.45
fingers           = 2
dummy_finger_um   = 1.0
dummies_on        = ["vra", "vrbt"]

[boost.s0]
cap_side_um       = 12.0
charge_w_um       = 1.0
pass_w_um         = 2.0
pull_w_um         = 2.0
hv_l_um           = 0.45
first_nmos_um     = 0.5
first_pmos_um     = 1.0
second_nmos_um    = 1.0
second_pmos_um    = 2.0
lv_l_um           = 0.13

[boost.s1]
cap_side_um       = 10.0
charge_w_um       = 1.0
pass_w_um         = 2.0
pull_w_um         = 2.0
hv_l_um           = 0.45
first_nmos_um     = 0.5
first_pmos_um     = 1.0
second_nmos_um    = 1.0
second_pmos_um    = 2.0
lv_l_um           = 0.13
