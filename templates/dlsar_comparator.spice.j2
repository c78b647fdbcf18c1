{{ banner }}
* ==============================================================================
* dlsar_comparator    two-stage dynamic comparator with a current trim
* ==============================================================================
* The first stage runs whenever enable is high. Its tail source holds the PMOS
* pair at one current density whatever the input level, so a trim current on
* its outputs moves the balance point by the same voltage at every level. While
* en_b is high the clamps and the recovery device M0 hold both first-stage
* outputs at ground and the pair's current flows into the clamps, so the tail
* node never moves with the enable. When en_b falls the outputs integrate the
* pair's current, the NMOS latch joins in as they rise, and the second stage,
* started two gates later, latches on their difference. out is high while en_b
* is high, and falls in a decision when inn is above inp.
* The trim puts binary-weighted currents on da or db. Bit k has a source 2^k
* units wide on each output and biases one of them from vbt, the other held off
* at avdd; a high bit puts its current on da, which moves out high. The sources
* drive da and db directly, because a steering switch between a source and its
* output leaves a node that the nanoampere units cannot move within a decision.
* search adds one unit on da, half the step of bit 0, which moves a unit from
* one output to the other, so that a successive approximation run with it on
* ends half a step early and the code rounds instead of truncating.
.subckt dlsar_comparator inp inn en_b out {{ trim_ports }} search enable avdd avss
* bias: the setter runs only while enable is high
xmset  vbp enable avss avss  sg13_lv_nmos w={{ c.setter_w }} l={{ c.setter_l }} ng=1
{%- for i in range(c.mirror_fingers) %}
xmbn{{ i }}  vbp vbp avdd avdd  sg13_lv_pmos w={{ c.tail_w }} l={{ c.tail_l }} ng=1
{%- endfor %}
xmcap  avdd vbp avdd avdd  sg13_lv_pmos w={{ c.decouple_w }} l={{ c.decouple_l }} ng=1
* tail source
{%- for i in range(c.tail_fingers) %}
xmtn{{ i }}  tail vbp avdd avdd  sg13_lv_pmos w={{ c.tail_w }} l={{ c.tail_l }} ng=1
{%- endfor %}
* input pair, each device in a well on the tail
{%- for i in range(c.pair_fingers) %}
xm1an{{ i }}  da inn tail tail  sg13_lv_pmos w={{ c.pair_w }} l={{ c.pair_l }} ng=1
xm1bn{{ i }}  db inp tail tail  sg13_lv_pmos w={{ c.pair_w }} l={{ c.pair_l }} ng=1
{%- endfor %}
* dummies at both ends of the pair row, held off
xm1d0  tail avdd tail tail  sg13_lv_pmos w={{ c.pair_w }} l={{ c.pair_l }} ng=1
xm1d1  tail avdd tail tail  sg13_lv_pmos w={{ c.pair_w }} l={{ c.pair_l }} ng=1
* NMOS latch, clamps and recovery device M0
xm2a  da db avss avss  sg13_lv_nmos w={{ c.latch_w }} l={{ c.latch_l }} ng=1
xm2b  db da avss avss  sg13_lv_nmos w={{ c.latch_w }} l={{ c.latch_l }} ng=1
xm3a  da en_b avss avss  sg13_lv_nmos w={{ c.clamp_w }} l={{ c.l }} ng=1
xm3b  db en_b avss avss  sg13_lv_nmos w={{ c.clamp_w }} l={{ c.l }} ng=1
xm0   da en_b db avss  sg13_lv_nmos w={{ c.recovery_w }} l={{ c.l }} ng=1
* second-stage start, two slow gates after en_b, so that the first stage has
* gained over the second stage's own offset before the second stage starts
xmd1n  e1 en_b avss avss  sg13_lv_nmos w={{ c.gate_n }} l={{ c.delay_l }} ng=1
xmd1p  e1 en_b avdd avdd  sg13_lv_pmos w={{ c.gate_p }} l={{ c.delay_l }} ng=1
xmd2n  e2 e1 avss avss  sg13_lv_nmos w={{ c.gate_n }} l={{ c.delay_l }} ng=1
xmd2p  e2 e1 avdd avdd  sg13_lv_pmos w={{ c.gate_p }} l={{ c.delay_l }} ng=1
* second stage: PMOS inputs on the first-stage outputs, NMOS latch, reset low
xm7   p2 e2 avdd avdd  sg13_lv_pmos w={{ c.second_tail_w }} l={{ c.l }} ng=1
xm6a  qa da p2 avdd  sg13_lv_pmos w={{ c.second_input_w }} l={{ c.second_input_l }} ng=1
xm6b  qb db p2 avdd  sg13_lv_pmos w={{ c.second_input_w }} l={{ c.second_input_l }} ng=1
xm8a  qa qb avss avss  sg13_lv_nmos w={{ c.second_latch_w }} l={{ c.l }} ng=1
xm8b  qb qa avss avss  sg13_lv_nmos w={{ c.second_latch_w }} l={{ c.l }} ng=1
xm9a  qa e2 avss avss  sg13_lv_nmos w={{ c.second_reset_w }} l={{ c.l }} ng=1
xm9b  qb e2 avss avss  sg13_lv_nmos w={{ c.second_reset_w }} l={{ c.l }} ng=1
* output: equal first and second inverters on qa and qb, then the driver of out
xmo1an  oa qa avss avss  sg13_lv_nmos w={{ c.gate_n }} l={{ c.l }} ng=1
xmo1ap  oa qa avdd avdd  sg13_lv_pmos w={{ c.gate_p }} l={{ c.l }} ng=1
xmo1bn  ob qb avss avss  sg13_lv_nmos w={{ c.gate_n }} l={{ c.l }} ng=1
xmo1bp  ob qb avdd avdd  sg13_lv_pmos w={{ c.gate_p }} l={{ c.l }} ng=1
xmo2n   oc oa avss avss  sg13_lv_nmos w={{ c.gate_n }} l={{ c.l }} ng=1
xmo2p   oc oa avdd avdd  sg13_lv_pmos w={{ c.gate_p }} l={{ c.l }} ng=1
xmo2dn  od ob avss avss  sg13_lv_nmos w={{ c.gate_n }} l={{ c.l }} ng=1
xmo2dp  od ob avdd avdd  sg13_lv_pmos w={{ c.gate_p }} l={{ c.l }} ng=1
xmo3n   out oc avss avss  sg13_lv_nmos w={{ c.out_n }} l={{ c.l }} ng=1
xmo3p   out oc avdd avdd  sg13_lv_pmos w={{ c.out_p }} l={{ c.l }} ng=1
* trim bias: a mirror of the tail bias sets vbt, at which one unit carries a
* trim step
xmtb   vbn vbp avdd avdd  sg13_lv_pmos w={{ c.tap_w }} l={{ c.tail_l }} ng=1
xmtd   vbn vbn avss avss  sg13_lv_nmos w={{ c.sink_w }} l={{ c.sink_l }} ng=1
xmts   vbt vbn avss avss  sg13_lv_nmos w={{ c.sink_w }} l={{ c.sink_l }} ng=1
xmtr   vbt vbt avdd avdd  sg13_lv_pmos w={{ c.trim_diode_w }} l={{ c.unit_l }} ng=1
xmtc   avdd vbt avdd avdd  sg13_lv_pmos w={{ c.decouple_w }} l={{ c.decouple_l }} ng=1
{%- for bit in bits %}
* trim bit {{ bit.index }}: a source {{ bit.units }} unit{{ "s" if bit.units > 1 }} wide on each output, the
* one on da biased when the bit is high and the other when it is low
xmua{{ bit.index }}  da ga{{ bit.index }} avdd avdd  sg13_lv_pmos w={{ bit.w }} l={{ c.unit_l }} ng=1
xmub{{ bit.index }}  db gb{{ bit.index }} avdd avdd  sg13_lv_pmos w={{ bit.w }} l={{ c.unit_l }} ng=1
xmi{{ bit.index }}n  trim{{ bit.index }}_b trim{{ bit.index }} avss avss  sg13_lv_nmos w={{ c.gate_n }} l={{ c.l }} ng=1
xmi{{ bit.index }}p  trim{{ bit.index }}_b trim{{ bit.index }} avdd avdd  sg13_lv_pmos w={{ c.gate_p }} l={{ c.l }} ng=1
xmsa{{ bit.index }}o  ga{{ bit.index }} trim{{ bit.index }}_b vbt avdd  sg13_lv_pmos w={{ c.steer_w }} l={{ c.l }} ng=1
xmsa{{ bit.index }}f  ga{{ bit.index }} trim{{ bit.index }} avdd avdd  sg13_lv_pmos w={{ c.steer_w }} l={{ c.l }} ng=1
xmsb{{ bit.index }}o  gb{{ bit.index }} trim{{ bit.index }} vbt avdd  sg13_lv_pmos w={{ c.steer_w }} l={{ c.l }} ng=1
xmsb{{ bit.index }}f  gb{{ bit.index }} trim{{ bit.index }}_b avdd avdd  sg13_lv_pmos w={{ c.steer_w }} l={{ c.l }} ng=1
{%- endfor %}
* one unit on da during the search: half of the step that bit 0 moves
xmh   da gh avdd avdd  sg13_lv_pmos w={{ c.unit_w }} l={{ c.unit_l }} ng=1
xmin  search_b search avss avss  sg13_lv_nmos w={{ c.gate_n }} l={{ c.l }} ng=1
xmip  search_b search avdd avdd  sg13_lv_pmos w={{ c.gate_p }} l={{ c.l }} ng=1
xmsho  gh search_b vbt avdd  sg13_lv_pmos w={{ c.steer_w }} l={{ c.l }} ng=1
xmshf  gh search avdd avdd  sg13_lv_pmos w={{ c.steer_w }} l={{ c.l }} ng=1
.ends dlsar_comparator
