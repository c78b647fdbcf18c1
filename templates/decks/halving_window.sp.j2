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

* Cra and Crb held by bench switches while the booster toggles, then released
* before the halving at {{ phase_start|g }} ns
.model benchswitch sw vt={{ (vdd / 2)|g }} vh=0.1 ron=10 roff=1e15
vforce_a  force_a  0  {{ vr0|g(6) }}
vforce_b  force_b  0  0
sforce_a  vra   force_a  hold_on  0  benchswitch
sforce_b  vrbt  force_b  hold_on  0  benchswitch
{{ cells.pwl("hold_on", force) -}}
{{ cells.pwl("phi1", phi) -}}
{{ cells.pwl("phi1_b", phi_b) -}}
.ic v(vra)={{ vr0|g(6) }} v(vrbt)=0

.control
tran {{ step_ps|g }}p {{ stop_ns|g(9) }}n 0 {{ max_step_ps|g }}p uic
linearize v(vrbt) v(vra)
wrdata halving.txt v(vrbt) v(vra)
echo "tarn done = 1"
.endc
.end
