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

{% macro pwl(node, points) %}
v{{ node }}  {{ node }}  0  pwl({% for time, level in points %}{{ time|g(9) }}n {{ level|g(6) }}{{ " " if not loop.last }}{% endfor %})
{% endmacro %}
