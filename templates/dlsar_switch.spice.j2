{{ banner }}
* ==============================================================================
* dlsar_switch    sampling switch S0 and halving switch S1 with dummies
* ==============================================================================
.subckt dlsar_switch vin vcin vra vrbt phi0 phi0_b phi1 phi1_b avdd avss
{%- for sw in switches %}
* {{ sw.name }} {{ sw.about }}
{%- for i in range(sw.n_fingers) %}
x{{ sw.name }}n{{ i }}  {{ sw.a }} {{ sw.gate }} {{ sw.b }} avss  sg13_lv_nmos w={{ sw.finger }} l={{ sw.l }} ng=1
{%- endfor %}
{%- for i in range(sw.p_fingers) %}
x{{ sw.name }}p{{ i }}  {{ sw.a }} {{ sw.gate_b }} {{ sw.b }} avdd  sg13_lv_pmos w={{ sw.finger }} l={{ sw.l }} ng=1
{%- endfor %}
{%- for side in sw.dummies %}
* {{ sw.name }} half-size dummies on {{ side }}
{%- for i in range(sw.n_fingers) %}
xd{{ sw.name }}{{ side }}n{{ i }}  {{ side }} {{ sw.gate_b }} {{ side }} avss  sg13_lv_nmos w={{ sw.dummy }} l={{ sw.l }} ng=1
{%- endfor %}
{%- for i in range(sw.p_fingers) %}
xd{{ sw.name }}{{ side }}p{{ i }}  {{ side }} {{ sw.gate }} {{ side }} avdd  sg13_lv_pmos w={{ sw.dummy }} l={{ sw.l }} ng=1
{%- endfor %}
{%- endfor %}
{%- endfor %}
.ends dlsar_switch
