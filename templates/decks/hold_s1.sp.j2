{% import "decks/cells.j2" as cells %}
* S1 halves {{ vra|g }} V on Cra with {{ vrbt|g }} V on Crb, then holds Cra against {{ far|g }} V
* ==============================================================================
* hold_s1    halving and hold of Cra through S1 and its booster
* ==============================================================================
.include {{ header }}
.include {{ netlist }}

xcaps    vcin vra vrbt vrbb vcix avss dlsar_capacitors
xswitch  vin vcin vra vrbt phi0 phi0_b phi1 phi1_b avdd avss dlsar_switch

* supply, S0 open, input and bottom plates held
{{ cells.sources({"avdd": vdd, "avss": 0.0, "phi0": 0.0, "phi0_b": vdd,
                  "vin": vref / 2, "vcin": vref / 2, "vrbb": 0.0, "vcix": 0.0}) -}}

* Cra and Crb forced through bench switches while the booster toggles; then one
* halving from {{ halving_start|g }} ns, and Crb taken to the far level after it
.model benchswitch sw vt={{ (vdd / 2)|g }} vh=0.1 ron=10 roff=1e15
vforce_a  force_a  0  {{ vra|g }}
vforce_b  force_b  0  {{ vrbt|g }}
vforce_f  force_f  0  {{ far|g }}
sforce_a  vra   force_a  hold_on  0  benchswitch
sforce_b  vrbt  force_b  hold_on  0  benchswitch
sforce_f  vrbt  force_f  far_on   0  benchswitch
{{ cells.pwl("hold_on", force) -}}
{{ cells.pwl("far_on", far_on) -}}
{{ cells.pwl("phi1", phi) -}}
{{ cells.pwl("phi1_b", phi_b) -}}
.ic v(vra)={{ vra|g }} v(vrbt)={{ vrbt|g }}

.control
* the phase on a fine step up to the hold
tran {{ step_ps|g }}p {{ (hold_start + 1)|g(9) }}n 0 {{ max_step_ps|g }}p uic
linearize v(vrbt) v(vra)
wrdata halving.txt v(vrbt) v(vra)
meas tran before find v(vra) at={{ (halving_end - 0.1)|g(9) }}n
meas tran opened find v(vra) at={{ (halving_end + far_delay - 0.1)|g(9) }}n
meas tran start find v(vra) at={{ hold_start|g(9) }}n
let injection = (opened - before) / {{ lsb|g(9) }}
let feedthrough = (start - opened) / {{ lsb|g(9) }}
echo "tarn injection_lsb = $&injection"
echo "tarn feedthrough_lsb = $&feedthrough"
destroy all

* the whole window again on a step of up to {{ hold_step_ns|g }} ns for the droop, a slow leak;
* the phase's fine step over all 900 ns of the hold would cost ten times as much
tran {{ step_ps|g }}p {{ stop_ns|g(9) }}n 0 {{ hold_step_ns|g }}n uic
meas tran start find v(vra) at={{ hold_start|g(9) }}n
meas tran end find v(vra) at={{ (hold_start + hold_ns)|g(9) }}n
let droop = (end - start) / {{ lsb|g(9) }}
echo "tarn droop_lsb = $&droop"
.endc
.end
