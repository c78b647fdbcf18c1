{% import "decks/cells.j2" as cells %}
* S0 samples {{ target|g }} V from {{ start|g }} V and holds it against {{ far|g }} V
* ==============================================================================
* hold_s0    sampling and hold of Cin through S0 and its booster
* ==============================================================================
.include {{ header }}
.include {{ netlist }}

xcaps    vcin vra vrbt vrbb vcix avss dlsar_capacitors
xswitch  vin vcin vra vrbt phi0 phi0_b phi1 phi1_b avdd avss dlsar_switch

* supply, S1 open, reference nodes held
{{ cells.sources({"avdd": vdd, "avss": 0.0, "phi1": 0.0, "phi1_b": vdd,
                  "vra": vref / 2, "vrbt": vref / 4, "vrbb": 0.0, "vcix": 0.0}) -}}

* booster toggles, then one sample from {{ sample_start|g }} ns and the hold
{{ cells.pwl("phi0", phi) -}}
{{ cells.pwl("phi0_b", phi_b) -}}
{{ cells.pwl("vin", input) -}}
.ic v(vcin)={{ start|g }}

.control
* the phase on a fine step up to the hold
tran {{ step_ps|g }}p {{ (hold_start + 1)|g(9) }}n 0 {{ max_step_ps|g }}p uic
linearize v(vcin) v(vin)
wrdata sample.txt v(vcin) v(vin)
meas tran before find v(vcin) at={{ (sample_end - 0.1)|g(9) }}n
meas tran opened find v(vcin) at={{ (sample_end + far_delay - 0.1)|g(9) }}n
meas tran start find v(vcin) at={{ hold_start|g(9) }}n
let injection = (opened - before) / {{ lsb|g(9) }}
let feedthrough = (start - opened) / {{ lsb|g(9) }}
echo "tarn injection_lsb = $&injection"
echo "tarn feedthrough_lsb = $&feedthrough"
destroy all

* the whole window again on a step of up to {{ hold_step_ns|g }} ns for the droop, a slow leak;
* the phase's fine step over all 900 ns of the hold would cost ten times as much
tran {{ step_ps|g }}p {{ stop_ns|g(9) }}n 0 {{ hold_step_ns|g }}n uic
meas tran start find v(vcin) at={{ hold_start|g(9) }}n
meas tran end find v(vcin) at={{ (hold_start + hold_ns)|g(9) }}n
let droop = (end - start) / {{ lsb|g(9) }}
echo "tarn droop_lsb = $&droop"
.endc
.end
