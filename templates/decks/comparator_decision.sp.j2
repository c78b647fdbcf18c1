* one comparator decision at code {{ code }}, inp - inn = {{ difference|g(9) }} V, seed {{ seed }}
* ==============================================================================
* comparator_decision    one first decision with the noise source on
* ==============================================================================
* trrandom draws from this seed. It is placed ahead of the includes because
* ngspice keeps the first .option seed it reads. A set rndseed in .control
* would not repeat a draw.
.option seed={{ seed }}
.include {{ header }}
.include {{ netlist }}

* direct iteration never finds the reset operating point, so gmin stepping starts at once
.option noopiter

xcomp  inp inn en_b out {{ trim_ports }} search enable avdd avss  dlsar_comparator

* supply and a fixed trim code
vavdd    avdd    0  dc {{ vdd|g }}
vavss    avss    0  dc 0
venable  enable  0  dc {{ vdd|g }}
vsearch  search  0  dc 0
{% for bit in bits %}
vtrim{{ bit }}   trim{{ bit }}   0  dc {{ (vdd if code // 2 ** bit % 2 else 0)|g }}
{% endfor %}

* the difference split about the level, as the balance search splits it; the
* comparator's noise rides on inp
vlevel  level  0  dc {{ (level + difference / 2)|g(9) }}
vnoise  inp  level  dc 0 trrandom(2 {{ noise_step_ps|g }}p 0 {{ noise_rms|e }} 0)
vinn    inn  0  dc {{ (level - difference / 2)|g(9) }}

* one cycle: reset from the operating point, then enabled until the sample
ven    en_b  0  pulse({{ vdd|g }} 0 {{ reset_ns|g }}n {{ edge_ps|g }}p {{ edge_ps|g }}p {{ enable_ns|g }}n {{ cycle_ns|g }}n)
cload  out  0  {{ load_ff|g }}f

.control
save v(out)
tran {{ step_ps|g }}p {{ cycle_ns|g(9) }}n 0 {{ max_step_ps|g }}p
meas tran decided find v(out) at={{ sample_ns|g(9) }}n
echo "tarn decision_v = $&decided"
.endc
.end
