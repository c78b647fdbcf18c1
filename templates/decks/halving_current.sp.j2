{% import "decks/cells.j2" as cells %}
* halving switch current
* ==============================================================================
* halving_current    S1 current against the voltage across it
* ==============================================================================
.include {{ header }}
.include {{ netlist }}
{{ cells.halving_switch() -}}
{{ cells.sources({"vin": hold_vcin, "vcin": hold_vcin, "phi0": 0.0, "phi0_b": vdd, "avdd": vdd, "avss": 0.0}) -}}

* the booster toggles, then S1 stays closed while its two sides step through the
* points, each held for {{ dwell_ns|g }} ns
{{ cells.pwl("phi1", phi) -}}
{{ cells.pwl("phi1_b", phi_b) -}}
{{ cells.pwl("vra", high) -}}
{{ cells.pwl("vrbt", low) -}}

.control
tran {{ step_ps|g }}p {{ stop_ns|g(9) }}n 0 {{ max_step_ps|g }}p uic
{% for begin, end in windows %}
meas tran i{{ loop.index0 }} avg i(vvrbt) from={{ begin|g(9) }}n to={{ end|g(9) }}n
echo "tarn i{{ loop.index0 }} = $&i{{ loop.index0 }}"
{% endfor %}
.endc
.end
