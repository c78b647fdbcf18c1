{# ============================================================================== #}
{# cells.j2    cell instances and sources shared by the decks                      #}
{# ============================================================================== #}
{% macro halving() %}
* halving: S1 joins Cra to Crb, whose bottom plate and Cix are held at ground
xcaps    vcin vra vrbt vrbb vcix avss dlsar_capacitors
xswitch  vin vcin vra vrbt phi0 phi0_b phi1 phi1_b avdd avss dlsar_switch
{% endmacro %}

{% macro halving_switch() %}
xswitch  vin vcin vra vrbt phi0 phi0_b phi1 phi1_b avdd avss dlsar_switch
{% endmacro %}

{% macro subtraction() %}
* subtraction: S2 is not drawn yet, so S0 stands in for it on vcin to vrbb and S1
* on vrbt to vcix; vra and the switch gates are held by sources
xcaps    vcin vra vrbt vrbb vcix avss dlsar_capacitors
xswitch  vrbb vcin vcix vrbt phi0 phi0_b phi1 phi1_b avdd avss dlsar_switch
{% endmacro %}

{% macro sources(levels) %}
{% for node, volts in levels.items() %}
v{{ node }}  {{ node }}  0  dc {{ volts|g(6) }}
{% endfor %}
{% endmacro %}

{% macro step(node, low, high, rising, edge_ns, rise_ps) %}
{% set start, end = (low, high) if rising else (high, low) %}
v{{ node }}  {{ node }}  0  pwl(0 {{ start|g(6) }} {{ edge_ns|g }}n {{ start|g(6) }} {{ (edge_ns + rise_ps / 1000)|g(6) }}n {{ end|g(6) }})
{% endmacro %}

{% macro switch(a, b, nmos, pmos, finger_um, l_um, on) %}
{% set gate, gate_b = ("vdd", "0") if on else ("0", "vdd") %}
{% for index in range(nmos) %}
xn{{ index }}  {{ a }} {{ gate }} {{ b }} 0  sg13_lv_nmos w={{ finger_um|g }}u l={{ l_um|g }}u ng=1
{% endfor %}
{% for index in range(pmos) %}
xp{{ index }}  {{ a }} {{ gate_b }} {{ b }} vdd  sg13_lv_pmos w={{ finger_um|g }}u l={{ l_um|g }}u ng=1
{% endfor %}
{% endmacro %}
