{% import "decks/cells.j2" as cells %}
* active subtraction through the drawn loop at Vi = {{ vi|g(6) }} V, Vr = {{ vr|g(6) }} V, code {{ code }}
* ==============================================================================
* discharge_loop    comparator, delay line and S6 driver until the stop
* ==============================================================================
.include {{ header }}
{% for netlist in netlists %}
.include {{ netlist }}
{% endfor %}

{{ cells.subtraction() -}}
{{ cells.sources({"vra": vr, "avdd": vdd, "avss": 0.0}) -}}
* the loop cells on a supply of their own, for the energy of a cycle
vloop  lvdd  0  dc {{ vdd|g }}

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
* The comparator, driver and delay line form a loop whose operating point ngspice
* does not find at ff and ss at -40 C, so the run starts from these levels and
* the rest at ground; the comparator's bias settles while the boosters toggle.
.ic{% for node, level in plates.items() %} v({{ node }})={{ level|g(6) }}{% endfor %} v(quiet)=0 v(en_b)={{ vdd|g }} v(vcom)=0 v(out)={{ vdd|g }}


* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------
* inp on Cin and inn on the top of Crb, so that out falls while Crb holds charge
xcomp   vcin vrbt en_b out {{ trim_ports }} search enable lvdd avss  dlsar_comparator
xline   phi1_late phi2_late vcom en_b lvdd avss  dlsar_delay_line
xdriver out en_b phi2 accelerate vcix vcom lvdd avss  dlsar_discharge_driver
venable  enable  0  dc {{ vdd|g }}
vsearch  search  0  dc 0
{% for bit in bits %}
vtrim{{ bit }}   trim{{ bit }}   0  dc {{ (vdd if code // 2 ** bit % 2 else 0)|g }}
{% endfor %}
vphi1l  phi1_late  0  dc 0
{{ cells.pwl("phi2", phase_two) -}}
{{ cells.pwl("phi2_late", phase_two_late) -}}

* ------------------------------------------------------------------------------
* Sequencer stand-in
* ------------------------------------------------------------------------------
* A ripple counter of S6's pulses raises accelerate at pulse {{ threshold }} and ends the
* run at pulse {{ timeout }}, the step's time-out. A count first holds every set bit of
* a number when it reaches that number.
.model tobits   adc_bridge(in_low={{ (vdd / 2)|g }} in_high={{ (vdd / 2)|g }} rise_delay=1e-12 fall_delay=1e-12)
.model toggle   d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model every    d_and(rise_delay=1e-12 fall_delay=1e-12)
.model keep     d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model toanalog dac_bridge(out_low=0 out_high={{ vdd|g }} t_rise={{ edge_ps|g }}p t_fall={{ edge_ps|g }}p)
abits  [vcom]  [count_clock]  tobits
{% for bit in range(counter_bits) %}
acount{{ bit }}  count{{ bit }}_b {{ "count_clock" if bit == 0 else "count%d_b" % (bit - 1) }} NULL NULL count{{ bit }} count{{ bit }}_b  toggle
{% endfor %}
{% for name, set_bits in (("accelerate", threshold_bits), ("timeout", timeout_bits)) %}
a{{ name }}_and  [{% for bit in set_bits %}count{{ bit }} {% endfor %}low_b]  {{ name }}_reached  every
a{{ name }}_keep  low low {{ name }}_reached NULL {{ name }}_d {{ name }}_n  keep
{% endfor %}
.model tied     d_pulldown(load=1e-12)
.model lifted   d_pullup(load=1e-12)
alow   low  tied
ahigh  low_b  lifted
aout   [accelerate_d timeout_d]  [{{ "accelerate" if accelerate else "accelerate_counted" }} timeout]  toanalog
{% if not accelerate %}
vaccelerate  accelerate  0  dc 0
{% endif %}

* the stop: vcom low for {{ quiet_ns|g }} ns in phase two, timed on a bench capacitor that
* each pulse empties
cquiet  quiet  0  1p
bquiet  0  quiet  i = (v(vcom) < {{ (vdd / 2)|g }} && v(phi2_late) > {{ (vdd / 2)|g }}) ? {{ (1e-12 / (quiet_ns * 1e-9))|e }} : -v(quiet) * 0.1

.control
save v(vcin) v(vrbb) v(vrbt) v(vcix) v(vcom) v(en_b) v(out) v(accelerate) v(phi2_late) i(vloop) v(quiet) v(timeout)
stop when v(quiet) > 1
stop when v(timeout) > {{ (vdd / 2)|g }}
tran {{ step_ps|g }}p {{ stop_ns|g(9) }}n 0 {{ max_step_ps|g }}p uic
let vcrb = v(vrbt) - v(vrbb)
let supply = -i(vloop)
wrdata loop.txt v(vcin) vcrb v(vcom) v(en_b) v(out) v(accelerate) supply v(quiet) v(timeout)
let end_ns = time[length(time) - 1] * 1e9
echo "tarn end_ns = $&end_ns"
.endc
.end
