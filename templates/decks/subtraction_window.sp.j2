{% import "decks/cells.j2" as cells %}
* passive subtraction window
* ==============================================================================
* subtraction_window    Cin and Crb joined with Cix, S6 held open
* ==============================================================================
.include {{ header }}
.include {{ netlist }}
{{ cells.subtraction() -}}
{{ cells.sources({"vra": vr, "avdd": vdd, "avss": 0.0}) -}}
{{ cells.step("phi0", 0.0, vdd, true, edge_ns, rise_ps) -}}
{{ cells.step("phi0_b", 0.0, vdd, false, edge_ns, rise_ps) -}}
{{ cells.step("phi1", 0.0, vdd, true, edge_ns, rise_ps) -}}
{{ cells.step("phi1_b", 0.0, vdd, false, edge_ns, rise_ps) -}}
.ic v(vcin)={{ vi|g(6) }} v(vrbb)=0 v(vrbt)={{ vr|g(6) }} v(vcix)=0

.control
tran {{ step_ps|g }}p {{ stop_ns|g(6) }}n
meas tran vcin_end avg v(vcin) from={{ (stop_ns * 0.95)|g(6) }}n to={{ stop_ns|g(6) }}n
echo "tarn vcin = $&vcin_end"
.endc
.end
