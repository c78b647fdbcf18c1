{% import "decks/cells.j2" as cells %}
* port capacitance of the {{ phase }} phase, port {{ drive }} driven
* ==============================================================================
* phase_capacitance    one AC run, 1 V on one port, the others at AC ground
* ==============================================================================
.include {{ header }}
.include {{ netlist }}

.subckt {{ phase }} {{ ports|join(" ") }}
{% if phase == "halving" %}
{{ cells.halving() -}}
{% else %}
{{ cells.subtraction() -}}
{% endif %}
.ends {{ phase }}

xcell {{ ports|join(" ") }} {{ phase }}
{% for port in ports %}
vport_{{ port }}  {{ port }}  0  dc {{ bias.get(port, 0.0)|g(6) }} ac {{ 1 if port == drive else 0 }}
{% endfor %}

* a shunt of 1 Tohm on every node gives the floating plates of the boosters a
* level at the operating point; it adds no capacitance
.option rshunt=1e12

.control
ac lin 1 {{ frequency|g }} {{ frequency|g }}
{% for port in ports %}
let c_{{ port }} = imag(-i(vport_{{ port }})) / (2 * pi * {{ frequency|g }})
echo "tarn c_{{ port }} = $&c_{{ port }}"
{% endfor %}
.endc
.end
