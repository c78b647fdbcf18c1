{{ banner }}
* ==============================================================================
* dlsar_discharge_driver    S6 and its driver with break and acceleration
* ==============================================================================
* Inverter A ("Versatile DAC-less successive approximation ADC architecture
* for medium speed data acquisition", Section 3.2.2) takes the comparator's out
* and drives vcom, the gate of the discharge switch S6 on Cix, while phi2 is
* high; outside phase two vcom is held low. out low, a decision that Crb still
* holds charge, turns S6 on. The break S8a and S8b pulls vcom down as soon as
* the delay line raises en_b, so the pulse ends one gate after the comparator's
* reset begins instead of after its output has recovered, and the series PMOS
* on en_b keeps inverter A from fighting the break. With accelerate high S8b
* opens and its PMOS bypass closes, vcom falls only when out rises, and S7a and
* S7b join S6. S7a's gate is vcom delayed by two inverters, the first of which
* pulls up only through the long M0, so S7a closes with vcom and stays closed a
* little after vcom has fallen. The second inverter then takes S7a's gate fully
* to ground, because a gate left near a threshold would go on discharging Cix
* after the stop.
.subckt dlsar_discharge_driver out en_b phi2 accelerate vcix vcom avdd avss
* phase and acceleration inverters
xi2n  phi2_b phi2 avss avss  sg13_lv_nmos w={{ r.gate_n }} l={{ r.l }} ng=1
xi2p  phi2_b phi2 avdd avdd  sg13_lv_pmos w={{ r.gate_p }} l={{ r.l }} ng=1
xian  accelerate_b accelerate avss avss  sg13_lv_nmos w={{ r.gate_n }} l={{ r.l }} ng=1
xiap  accelerate_b accelerate avdd avdd  sg13_lv_pmos w={{ r.gate_p }} l={{ r.l }} ng=1
* inverter A, gated by phase two and by the break
xap   sa out avdd avdd  sg13_lv_pmos w={{ r.a_p }} l={{ r.l }} ng=1
xae   sb phi2_b sa avdd  sg13_lv_pmos w={{ r.a_p }} l={{ r.l }} ng=1
xab   vcom en_b sb avdd  sg13_lv_pmos w={{ r.a_p }} l={{ r.l }} ng=1
xac   vcom accelerate_b sb avdd  sg13_lv_pmos w={{ r.a_p }} l={{ r.l }} ng=1
xan   vcom out avss avss  sg13_lv_nmos w={{ r.a_n }} l={{ r.l }} ng=1
xaq   vcom phi2_b avss avss  sg13_lv_nmos w={{ r.gate_n }} l={{ r.l }} ng=1
* break: S8a on en_b and S8b
xs8a  vcom en_b s8 avss  sg13_lv_nmos w={{ r.s8_w }} l={{ r.l }} ng=1
xs8b  s8 accelerate_b avss avss  sg13_lv_nmos w={{ r.s8_w }} l={{ r.l }} ng=1
* discharge switch S6
xs6   vcix vcom avss avss  sg13_lv_nmos w={{ r.s6_w }} l={{ r.s6_l }} ng=1
* acceleration: S7a and S7b, S7a's gate vcom delayed through M0
xs7a  vcix g7 s7 avss  sg13_lv_nmos w={{ r.s7_w }} l={{ r.s6_l }} ng=1
xs7b  s7 accelerate avss avss  sg13_lv_nmos w={{ r.s7_w }} l={{ r.s6_l }} ng=1
xm0   delayed vcom avdd avdd  sg13_lv_pmos w={{ r.m0_w }} l={{ r.m0_l }} ng=1
xdn   delayed vcom avss avss  sg13_lv_nmos w={{ r.gate_n }} l={{ r.l }} ng=1
xgp   g7 delayed avdd avdd  sg13_lv_pmos w={{ r.gate_p }} l={{ r.l }} ng=1
xgn   g7 delayed avss avss  sg13_lv_nmos w={{ r.gate_n }} l={{ r.l }} ng=1
.ends dlsar_discharge_driver
