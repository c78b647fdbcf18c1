{% import "decks/cells.j2" as cells %}
* halving switch current
* ==============================================================================
* halving_current    S1 current against the voltage across it
* ==============================================================================
.include {{ header }}
.include {{ netlist }}
{{ cells.halving_switch() -}}
{{ cells.sources({"vra": nodes[0][0], "vrbt": nodes[0][1], "vin": hold_vcin, "vcin": hold_vcin,
                  "phi0": 0.0, "phi0_b": vdd, "phi1": vdd, "phi1_b": 0.0, "avdd": vdd, "avss": 0.0}) -}}

.control
{% for high, low in nodes %}
alter vvra dc = {{ high|g(9) }}
alter vvrbt dc = {{ low|g(9) }}
op
echo "tarn i{{ loop.index0 }} = $&i(vvrbt)"
{% endfor %}
.endc
.end
