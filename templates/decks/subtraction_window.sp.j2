{% import "decks/cells.j2" as cells %}
* passive subtraction window
* ==============================================================================
* subtraction_window    Cin and Crb joined with Cix, S6 held open
* ==============================================================================
.include {{ header }}
.include {{ netlist }}
{{ cells.subtraction() -}}
{{ cells.sources({"vra": vr, "avdd": vdd, "avss": 0.0}) -}}

* the four plates held by bench switches while both boosters toggle, then
* released before both switches close at {{ phase_start|g }} ns
.model benchswitch sw vt={{ (vdd / 2)|g }} vh=0.1 ron=10 roff=1e15
{% for node, level in plates.items() %}
vforce_{{ node }}  force_{{ node }}  0  {{ level|g(6) }}
sforce_{{ node }}  {{ node }}  force_{{ node }}  hold_on  0  benchswitch
{% endfor %}
{{ cells.pwl("hold_on", force) -}}
{{ cells.pwl("phi0", phi) -}}
{{ cells.pwl("phi0_b", phi_b) -}}
{{ cells.pwl("phi1", phi) -}}
{{ cells.pwl("phi1_b", phi_b) -}}
.ic{% for node, level in plates.items() %} v({{ node }})={{ level|g(6) }}{% endfor %}


.control
tran {{ step_ps|g }}p {{ stop_ns|g(9) }}n 0 {{ max_step_ps|g }}p uic
meas tran vcin_end avg v(vcin) from={{ (stop_ns - window_ns * 0.05)|g(6) }}n to={{ stop_ns|g(6) }}n
echo "tarn vcin = $&vcin_end"
.endc
.end
