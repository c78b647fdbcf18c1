{{ banner }}
* ==============================================================================
* dlsar_switch    holding switches S0 and S1 with dummies and gate boosters
* ==============================================================================
* Each switch is sg13_hv_nmos, its gate raised above the supply by a booster of
* two halves: half A boosts the switch gate while phi is high, half B the gate of
* the dummies while phi_b is high. Each half starts only after the other half's
* bottom plate has fallen, so the bottom plates never overlap, and each pass
* device is held off by the other half's top plate. The pull-down of a gate takes
* the half's first inverter, one stage ahead of its bottom plate. The gates of
* switch and dummies still overlap at each phase edge, and at each edge the pass
* devices' drains are forward-biased against their wells.
* Every node above 1.2 V (top plates, switch and dummy gates) touches thick oxide
* only.
.subckt dlsar_switch vin vcin vra vrbt phi0 phi0_b phi1 phi1_b avdd avss
{%- for sw in switches %}
* {{ sw.name }} {{ sw.about }}
{%- for i in range(sw.fingers) %}
x{{ sw.name }}n{{ i }}  {{ sw.a }} {{ sw.name }}_g {{ sw.b }} avss  {{ sw.device }} w={{ sw.finger }} l={{ sw.l }} ng=1
{%- endfor %}
{%- for side in sw.dummies %}
* {{ sw.name }} half-size dummies on {{ side }}
{%- for i in range(sw.fingers) %}
xd{{ sw.name }}{{ side }}n{{ i }}  {{ side }} {{ sw.name }}_gd {{ side }} avss  {{ sw.device }} w={{ sw.dummy }} l={{ sw.l }} ng=1
{%- endfor %}
{%- endfor %}
{%- for half in sw.halves %}
* {{ sw.name }} booster half {{ half.name }}: {{ half.about }}
x{{ sw.name }}{{ half.name }}nn1  {{ half.nor }} {{ half.phase }} avss avss  sg13_lv_nmos w={{ sw.boost.first_n }} l={{ sw.boost.lv_l }} ng=1
x{{ sw.name }}{{ half.name }}nn2  {{ half.nor }} {{ half.other }} avss avss  sg13_lv_nmos w={{ sw.boost.first_n }} l={{ sw.boost.lv_l }} ng=1
x{{ sw.name }}{{ half.name }}np1  {{ half.stack }} {{ half.phase }} avdd avdd  sg13_lv_pmos w={{ sw.boost.first_p }} l={{ sw.boost.lv_l }} ng=1
x{{ sw.name }}{{ half.name }}np2  {{ half.nor }} {{ half.other }} {{ half.stack }} avdd  sg13_lv_pmos w={{ sw.boost.first_p }} l={{ sw.boost.lv_l }} ng=1
x{{ sw.name }}{{ half.name }}in1  {{ half.first }} {{ half.nor }} avss avss  sg13_lv_nmos w={{ sw.boost.first_n }} l={{ sw.boost.lv_l }} ng=1
x{{ sw.name }}{{ half.name }}ip1  {{ half.first }} {{ half.nor }} avdd avdd  sg13_lv_pmos w={{ sw.boost.first_p }} l={{ sw.boost.lv_l }} ng=1
x{{ sw.name }}{{ half.name }}in2  {{ half.bottom }} {{ half.first }} avss avss  sg13_lv_nmos w={{ sw.boost.second_n }} l={{ sw.boost.lv_l }} ng=1
x{{ sw.name }}{{ half.name }}ip2  {{ half.bottom }} {{ half.first }} avdd avdd  sg13_lv_pmos w={{ sw.boost.second_p }} l={{ sw.boost.lv_l }} ng=1
x{{ sw.name }}{{ half.name }}cb  {{ half.top }} {{ half.bottom }}  cap_cmim w={{ sw.boost.cap }} l={{ sw.boost.cap }}
x{{ sw.name }}{{ half.name }}pc  avdd {{ half.gate }} {{ half.top }} {{ half.top }}  sg13_hv_pmos w={{ sw.boost.charge }} l={{ sw.boost.hv_l }} ng=1
x{{ sw.name }}{{ half.name }}pp  {{ half.gate }} {{ half.first }} {{ half.top }} {{ half.top }}  sg13_hv_pmos w={{ sw.boost.pass }} l={{ sw.boost.hv_l }} ng=1
x{{ sw.name }}{{ half.name }}np  {{ half.gate }} {{ half.first }} avss avss  sg13_hv_nmos w={{ sw.boost.pull }} l={{ sw.boost.hv_l }} ng=1
{%- endfor %}
{%- endfor %}
.ends dlsar_switch
