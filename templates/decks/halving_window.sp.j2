{% import "decks/cells.j2" as cells %}
* halving window
* ==============================================================================
* halving_window    Cra shares its charge with the empty Crb through S1
* ==============================================================================
.include {{ header }}
.include {{ netlist }}
{{ cells.halving() -}}
{{ cells.sources({"vrbb": 0.0, "vcix": 0.0, "vcin": hold_vcin, "vin": hold_vcin,
                  "phi0": 0.0, "phi0_b": vdd, "avdd": vdd, "avss": 0.0}) -}}
{{ cells.step("phi1", 0.0, vdd, true, edge_ns, rise_ps) -}}
{{ cells.step("phi1_b", 0.0, vdd, false, edge_ns, rise_ps) -}}
.ic v(vra)={{ vr0|g(6) }} v(vrbt)=0

.control
tran {{ step_ps|g }}p {{ stop_ns|g(6) }}n 0 {{ (2 * step_ps)|g }}p
linearize v(vrbt) v(vra)
wrdata halving.txt v(vrbt) v(vra)
echo "tarn done = 1"
.endc
.end
