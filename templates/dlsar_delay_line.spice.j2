{{ banner }}
* ==============================================================================
* dlsar_delay_line    comparator enable with soft start for both phases
* ==============================================================================
* One gate serves the delay lines of phase one and phase two ("Versatile
* DAC-less successive approximation ADC architecture for medium speed data
* acquisition", Section 3.2.1). Node ce is high, and en_b low so that the
* comparator decides, while phi1_late is high, or while phi2_late is high and
* vcom, the gate of S6, is low. Each phase pulls ce up through two PMOS in
* series, long enough that their resistance on the input of inverter C gives
* the soft start; phase two's second PMOS takes vcom, which closes the loop of
* comparator, inverter A and this gate in the active subtraction. Inverter C is
* high-skewed: a wide PMOS and a narrow NMOS, so en_b rises soon after ce falls
* and falls only once ce is near the supply. S9a and S9b, one a phase, join the
* input and output of inverter C while their phase is high, so en_b never
* reaches ground and the comparator still starts if ce rises slowly.
.subckt dlsar_delay_line phi1_late phi2_late vcom en_b avdd avss
* phase inverters
xi1n  phi1_b phi1_late avss avss  sg13_lv_nmos w={{ d.gate_n }} l={{ d.l }} ng=1
xi1p  phi1_b phi1_late avdd avdd  sg13_lv_pmos w={{ d.gate_p }} l={{ d.l }} ng=1
xi2n  phi2_b phi2_late avss avss  sg13_lv_nmos w={{ d.gate_n }} l={{ d.l }} ng=1
xi2p  phi2_b phi2_late avdd avdd  sg13_lv_pmos w={{ d.gate_p }} l={{ d.l }} ng=1
* phase one: two series PMOS to ce
xp1a  s1 phi1_b avdd avdd  sg13_lv_pmos w={{ d.series_w }} l={{ d.series_l }} ng=1
xp1b  ce phi1_b s1 avdd  sg13_lv_pmos w={{ d.series_w }} l={{ d.series_l }} ng=1
* phase two: two series PMOS to ce, the second on vcom
xp2a  s2 phi2_b avdd avdd  sg13_lv_pmos w={{ d.series_w }} l={{ d.series_l }} ng=1
xp2b  ce vcom s2 avdd  sg13_lv_pmos w={{ d.series_w }} l={{ d.series_l }} ng=1
* pull-down: phase one off, and phase two off or vcom high
xn1   ce phi1_b sn avss  sg13_lv_nmos w={{ d.pull_w }} l={{ d.l }} ng=1
xn2a  sn phi2_b avss avss  sg13_lv_nmos w={{ d.pull_w }} l={{ d.l }} ng=1
xn2b  sn vcom avss avss  sg13_lv_nmos w={{ d.pull_w }} l={{ d.l }} ng=1
* inverter C, high-skewed
xcn   en_b ce avss avss  sg13_lv_nmos w={{ d.c_n }} l={{ d.c_l }} ng=1
xcp   en_b ce avdd avdd  sg13_lv_pmos w={{ d.c_p }} l={{ d.l }} ng=1
* S9a and S9b across inverter C, each on while its phase is high
xs9a  ce phi1_b en_b avdd  sg13_lv_pmos w={{ d.s9_w }} l={{ d.s9_l }} ng=1
xs9b  ce phi2_b en_b avdd  sg13_lv_pmos w={{ d.s9_w }} l={{ d.s9_l }} ng=1
.ends dlsar_delay_line
