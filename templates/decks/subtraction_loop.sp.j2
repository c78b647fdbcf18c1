{% import "decks/cells.j2" as cells %}
* active subtraction at Vi = {{ vi|g(6) }} V, Vr = {{ vr|g(6) }} V, code {{ code }}, seed {{ seed }}
* ==============================================================================
* subtraction_loop    S6 pulsed until the comparator stops it
* ==============================================================================
* trrandom draws from this seed. It is placed ahead of the includes because
* ngspice keeps the first .option seed it reads, and a signoff header holds one.
.option seed={{ seed }}
.include {{ header }}
{% for netlist in netlists %}
.include {{ netlist }}
{% endfor %}

* The run starts from an operating point, so that the comparator's bias and trim
* gates start settled. Direct iteration never finds it and is skipped. ngspice
* then falls back on its transient operating point, with warnings.
.option noopiter

{{ cells.subtraction() -}}
{{ cells.sources({"vra": vr, "avdd": vdd, "avss": 0.0}) -}}

* ------------------------------------------------------------------------------
* Passive subtraction
* ------------------------------------------------------------------------------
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


* ------------------------------------------------------------------------------
* Comparator and S6
* ------------------------------------------------------------------------------
* inp on Cin and inn on the top of Crb, so that out high means Crb has reached
* its balance; the noise rides on inp from the first cycle
xcomp  inp vrbt en_b out {{ trim_ports }} search enable avdd avss  dlsar_comparator

* The noise starts {{ noise_offset_ps|g }} ps after the loop. Its steps then never meet an edge
* of the loop, where two breakpoints a rounding apart stop ngspice on a timestep too small.
vnoise  inp  vcin  dc 0 trrandom(2 {{ noise_step_ps|g }}p {{ (loop_start + noise_offset_ps / 1000)|g(9) }}n {{ noise_rms|e }} 0)
venable  enable  0  dc {{ vdd|g }}
vsearch  search  0  dc 0
{% for bit in bits %}
vtrim{{ bit }}   trim{{ bit }}   0  dc {{ (vdd if code // 2 ** bit % 2 else 0)|g }}
{% endfor %}
cload  out  0  {{ load_ff|g }}f

xs6  vcix s6_gate avss avss  sg13_lv_nmos w={{ w_um|g }}u l={{ l_um|g }}u ng=1

* ------------------------------------------------------------------------------
* Loop stand-in
* ------------------------------------------------------------------------------
* Every cycle of {{ cycle_ns|g }} ns resets the comparator for {{ reset_ns|g }} ns and then enables it.
* out is sampled {{ sample_ps|g }} ps before the end of the cycle, and a stop is latched for good.
ven     en_b    0  pulse({{ vdd|g }} 0 {{ (loop_start + reset_ns)|g(9) }}n {{ edge_ps|g }}p {{ edge_ps|g }}p {{ enable_ns|g(9) }}n {{ cycle_ns|g(9) }}n)
vsample sample  0  pulse(0 {{ vdd|g }} {{ (loop_start + sample_ns)|g(9) }}n {{ edge_ps|g }}p {{ edge_ps|g }}p {{ (sample_ps / 2)|g }}p {{ cycle_ns|g(9) }}n)

* S6's gate is a {{ on_ns|g }} ns pulse {{ pulse_ps|g }} ps into every cycle after the first, passed by
* a B-source until the stop or the time-out. The delay lets a stop sampled just before
* the cycle reach the gate first. Gating a digital pulse instead would move its edges
* onto the analog time points and its on-time by a few ps.
vpulse  pulse   0  pulse(0 {{ vdd|g }} {{ (loop_start + cycle_ns + pulse_ps / 1000)|g(9) }}n {{ edge_ps|g }}p {{ edge_ps|g }}p {{ (on_ns - edge_ps / 1000)|g(9) }}n {{ cycle_ns|g(9) }}n)
bgate   s6_gate 0  v = v(pulse) * (1 - v(stopped) / {{ vdd|g }}) * (time < {{ (cut_ns * 1e-9)|e }})

* the plates are read just before each enable, and the run pauses at the read
* after the stop
vread   read    0  pulse(0 {{ vdd|g }} {{ (loop_start + read_ns)|g(9) }}n {{ edge_ps|g }}p {{ edge_ps|g }}p {{ edge_ps|g }}p {{ cycle_ns|g(9) }}n)

.model tobits   adc_bridge(in_low={{ (vdd / 2)|g }} in_high={{ (vdd / 2)|g }} rise_delay=1e-12 fall_delay=1e-12)
.model either   d_or(rise_delay=1e-12 fall_delay=1e-12)
.model latch    d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model toanalog dac_bridge(out_low=0 out_high={{ vdd|g }} t_rise={{ edge_ps|g }}p t_fall={{ edge_ps|g }}p)
abits   [out sample read]  [out_d sample_d read_d]  tobits
aeither [out_d stopped_d]  held_d  either
astop   held_d sample_d NULL NULL stopped_d stopped_b  latch
adone   stopped_d read_d NULL NULL done_d done_b  latch
aout    [stopped_d done_d]  [stopped done]  toanalog

.control
save v(vcin) v(vrbb) v(vrbt) v(vcix) v(s6_gate) v(stopped) v(done)
stop when v(done) > {{ (vdd / 2)|g }}
tran {{ step_ps|g }}p {{ stop_ns|g(9) }}n 0 {{ max_step_ps|g }}p
let vcrb = v(vrbt) - v(vrbb)
{% if trace %}
wrdata trace.txt v(vcin) v(vrbb) v(vrbt) v(s6_gate)
{% endif %}

* after the passive subtraction, before the first decision
meas tran passive_vcin find v(vcin) at={{ (loop_start + read_ns)|g(9) }}n
meas tran passive_vcrb find vcrb at={{ (loop_start + read_ns)|g(9) }}n
echo "tarn passive_vcin = $&passive_vcin"
echo "tarn passive_vcrb = $&passive_vcrb"

* a run that ends without a stop is a time-out after {{ cycles }} cycles
let done_end = v(done)[length(v(done)) - 1]
if done_end gt {{ (vdd / 2)|g }}
  meas tran stop_at when v(stopped)={{ (vdd / 2)|g }} rise=1
  meas tran read_at when v(done)={{ (vdd / 2)|g }} rise=1
  meas tran stop_vcin find v(vcin) when v(done)={{ (vdd / 2)|g }} rise=1
  meas tran stop_vcrb find vcrb when v(done)={{ (vdd / 2)|g }} rise=1
  meas tran gate_area integ v(s6_gate) from={{ loop_start|g(9) }}n to=$&read_at
  let stop_cycle = (stop_at - {{ ((loop_start + sample_ns) * 1e-9)|e }}) / {{ (cycle_ns * 1e-9)|e }}
  let pulses = gate_area / {{ (vdd * on_ns * 1e-9)|e }}
  echo "tarn timed_out = 0"
  echo "tarn stop_cycle = $&stop_cycle"
  echo "tarn pulses = $&pulses"
  echo "tarn stop_vcin = $&stop_vcin"
  echo "tarn stop_vcrb = $&stop_vcrb"
else
  meas tran gate_area integ v(s6_gate) from={{ loop_start|g(9) }}n to={{ stop_ns|g(9) }}n
  meas tran end_vcin find v(vcin) at={{ stop_ns|g(9) }}n
  meas tran end_vcrb find vcrb at={{ stop_ns|g(9) }}n
  let pulses = gate_area / {{ (vdd * on_ns * 1e-9)|e }}
  echo "tarn timed_out = 1"
  echo "tarn pulses = $&pulses"
  echo "tarn end_vcin = $&end_vcin"
  echo "tarn end_vcrb = $&end_vcrb"
end
.endc
.end
