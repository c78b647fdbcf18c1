{% import "decks/cells.j2" as cells %}
* capacitance of the nodes of booster half A of {{ switch }}, {{ driven }} driven
* ==============================================================================
* booster_capacitance    one AC run, 1 V on one booster node
* ==============================================================================
* The schematic dlsar_switch with sources on the top plate, bottom plate and gate
* of one booster half, each at the level of the boosted state; the phase is
* high, the other nodes at their levels. Each node's current gives one row of
* the capacitance matrix.
.include {{ header }}
.include {{ netlist }}
{{ cells.halving_switch() -}}
{{ cells.sources(levels) -}}

* a shunt of 1 Tohm on every node gives the floating plates of the other
* boosters a level at the operating point; it adds no capacitance
.option rshunt=1e12

.control
ac lin 1 {{ frequency|g }} {{ frequency|g }}
{% for node in nodes %}
let c_{{ node }} = imag(-v.xswitch.vdrive_{{ node }}#branch) / (2 * pi * {{ frequency|g }})
echo "tarn c_{{ node }} = $&c_{{ node }}"
{% endfor %}
.endc
.end
