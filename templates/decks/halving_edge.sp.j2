{% import "decks/cells.j2" as cells %}
* S1 halves {{ vr0|g }} V on Cra into the empty Crb at {{ vdd|g }} V, phases from kit inverters
* ==============================================================================
* halving_edge    the halving that the sizer predicts, timed from the phase edge
* ==============================================================================
* Cra full and Crb empty are held by bench switches while the booster toggles,
* and let go before the timed phase. phi1 and phi1_b come from two kit
* inverters in series on an ideal pulse, so the switch sees drawn edges. The
* comparator's gates load vcin and vrbt.
.include {{ header }}
.include {{ netlist }}
.include {{ standard_cells }}
{{ cells.halving() -}}
{{ cells.sources({"vrbb": 0.0, "vcix": 0.0, "vcin": hold_vcin, "vin": hold_vcin,
                  "phi0": 0.0, "phi0_b": vdd, "avdd": vdd, "avss": 0.0}) -}}

* the comparator's gates
cload_vcin  vcin  0  {{ load_ff|g }}f
cload_vrbt  vrbt  0  {{ load_ff|g }}f

* phase: an ideal pulse, then two kit inverters
{{ cells.pwl("phase", phase) -}}
xphase_b  phi1_b  phase   avdd  avss  sg13g2_inv_2
xphase    phi1    phi1_b  avdd  avss  sg13g2_inv_2

* Cra and Crb held while the booster toggles, then released before the phase
.model benchswitch sw vt={{ (vdd / 2)|g }} vh=0.1 ron={{ bench_ohm|g }} roff=1e15
vforce_a  force_a  0  {{ vr0|g(6) }}
vforce_b  force_b  0  0
sforce_a  vra   force_a  hold_on  0  benchswitch
sforce_b  vrbt  force_b  hold_on  0  benchswitch
{{ cells.pwl("hold_on", force) -}}
.ic v(vra)={{ vr0|g(6) }} v(vrbt)=0

.control
tran {{ step_ps|g }}p {{ stop_ns|g(9) }}n 0 {{ max_step_ps|g }}p uic
meas tran gate_v max v(xswitch.s1_g) from={{ phase_start|g(9) }}n to={{ stop_ns|g(9) }}n
echo "tarn gate_v = $&gate_v"
linearize v(phi1) v(vrbt)
wrdata halving_edge.txt v(phi1) v(vrbt)
echo "tarn done = 1"
.endc
.end
