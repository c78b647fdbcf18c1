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

[comparator]
setter_w_um       = 0.15
setter_l_um       = 16.0
mirror_fingers    = 2
decouple_w_um     = 4.0
decouple_l_um     = 4.0
tail_w_um         = 1.0
tail_l_um         = 1.0
tail_fingers      = 10
pair_w_um         = 1.0
pair_l_um         = 0.13
pair_fingers      = 4
latch_w_um        = 1.0
latch_l_um        = 0.5
clamp_w_um        = 0.5
recovery_w_um     = 0.3
lv_l_um           = 0.13
second_tail_w_um  = 0.4
second_input_w_um = 2.0
second_input_l_um = 0.5
second_latch_w_um = 0.5
second_reset_w_um = 0.3
gate_nmos_um      = 0.3
gate_pmos_um      = 0.6
out_nmos_um       = 1.0
out_pmos_um       = 2.0
trim_bits         = 7
unit_w_um         = 0.215
unit_l_um         = 1.0
steer_w_um        = 0.3
tap_w_um          = 0.3
sink_w_um         = 0.5
sink_l_um         = 1.0
trim_diode_w_um   = 5.0
delay_l_um        = 0.13

[delay_line]
gate_nmos_um = 0.3
gate_pmos_um = 0.6
l_um         = 0.13
series_w_um  = 0.3
series_l_um  = 0.5
pull_w_um    = 0.5
c_nmos_um    = 0.3
c_l_um       = 0.13
c_pmos_um    = 2.0
s9_w_um      = 0.15
s9_l_um      = 2.0

[discharge_driver]
gate_nmos_um = 0.3
gate_pmos_um = 0.6
l_um         = 0.13
a_pmos_um    = 2.0
a_nmos_um    = 0.5
s8_w_um      = 2.0
s6_w_um      = 1.0
s6_l_um      = 0.13
s7_w_um      = 6.0
m0_w_um      = 0.3
m0_l_um      = 0.5

[prediction.comparator]
noise_uv        = 700.0
source_rms_uv  = 1850.0
source_step_ps = 73.0
