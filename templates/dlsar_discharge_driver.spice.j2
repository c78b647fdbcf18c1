{{ banner }}
* ==============================================================================
* dlsar_discharge_driver    S6 and its driver with break and acceleration
* ==============================================================================
* Inverter A ("Versatile DAC-less successive approximation ADC architecture
* for medium speed data acquisition", Section 3.2.2) takes the comparator's out
* and drives vcom, the gate of the discharge switch S6 on Cix, while phi2 is
* high; outside phase two vcom is held low. out low, a decision that Crb still
* holds charge, turns S6 on until the loop resets the comparator and out rises.
* The break S8a and S8b adds a second pull-down on vcom while accelerate is low,
* so S6 opens fast and each step stays small. With accelerate high S8b opens,
* vcom falls on inverter A alone, and S7a and S7b join S6: S7a's gate follows
* vcom through M0, which passes the rise at once and the fall slowly, so S7a
* stays closed a little after vcom has fallen. Outside phase two M0 is off and
* the reset device holds S7a's gate at ground.
.subckt dlsar_discharge_driver out phi2 accelerate vcix vcom avdd avss
* phase and acceleration inverters
xi2n  phi2_b phi2 avss avss  sg13_lv_nmos w={{ r.gate_n }} l={{ r.l }} ng=1
xi2p  phi2_b phi2 avdd avdd  sg13_lv_pmos w={{ r.gate_p }} l={{ r.l }} ng=1
xian  accelerate_b accelerate avss avss  sg13_lv_nmos w={{ r.gate_n }} l={{ r.l }} ng=1
xiap  accelerate_b accelerate avdd avdd  sg13_lv_pmos w={{ r.gate_p }} l={{ r.l }} ng=1
* inverter A, gated by phase two
xap   sa out avdd avdd  sg13_lv_pmos w={{ r.a_p }} l={{ r.l }} ng=1
xae   vcom phi2_b sa avdd  sg13_lv_pmos w={{ r.a_p }} l={{ r.l }} ng=1
xan   vcom out avss avss  sg13_lv_nmos w={{ r.a_n }} l={{ r.l }} ng=1
xaq   vcom phi2_b avss avss  sg13_lv_nmos w={{ r.gate_n }} l={{ r.l }} ng=1
* break: S8a and S8b
xs8a  vcom out s8 avss  sg13_lv_nmos w={{ r.s8_w }} l={{ r.l }} ng=1
xs8b  s8 accelerate_b avss avss  sg13_lv_nmos w={{ r.s8_w }} l={{ r.l }} ng=1
* discharge switch S6
xs6   vcix vcom avss avss  sg13_lv_nmos w={{ r.s6_w }} l={{ r.s6_l }} ng=1
* acceleration: S7a and S7b, S7a's gate through M0
xs7a  vcix g7 s7 avss  sg13_lv_nmos w={{ r.s7_w }} l={{ r.s6_l }} ng=1
xs7b  s7 accelerate avss avss  sg13_lv_nmos w={{ r.s7_w }} l={{ r.s6_l }} ng=1
xm0   g7 phi2_b vcom avdd  sg13_lv_pmos w={{ r.m0_w }} l={{ r.m0_l }} ng=1
xm7r  g7 phi2_b avss avss  sg13_lv_nmos w={{ r.gate_n }} l={{ r.l }} ng=1
.ends dlsar_discharge_driver
