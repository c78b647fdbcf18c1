* comparator decisions with its noise source on, at steps of inp - inn
* ==============================================================================
* comparator_ones    fraction of high decisions against input difference
* ==============================================================================
.include {{ header }}
.include {{ netlist }}

xcomp  inp inn en_b out {{ trim_ports }} search enable avdd avss  dlsar_comparator

* supply and a fixed trim code
vavdd    avdd    0  dc {{ vdd|g }}
vavss    avss    0  dc 0
venable  enable  0  dc {{ vdd|g }}
vsearch  search  0  dc 0
{% for bit in bits %}
vtrim{{ bit }}   trim{{ bit }}   0  dc {{ (vdd if code // 2 ** bit % 2 else 0)|g }}
{% endfor %}

* inn on the level; inp steps through the differences, {{ cycles }} cycles each,
* with noise drawn from the header's seed
vinn    inn    0  dc {{ level|g }}
vstep   level  0  pwl({% for time, volts in steps %}{{ time|g(9) }}n {{ volts|g(9) }}{{ " " if not loop.last }}{% endfor %})
vnoise  inp  level  dc 0 trrandom(2 {{ noise_step_ps|g }}p 0 {{ noise_rms|e }} 0)
ven     en_b  0  pulse({{ vdd|g }} 0 {{ reset_ns|g }}n {{ edge_ps|g }}p {{ edge_ps|g }}p {{ enable_ns|g }}n {{ cycle_ns|g }}n)
cload   out  0  {{ load_ff|g }}f

.control
tran {{ step_ps|g }}p {{ stop_ns|g(9) }}n 0 {{ max_step_ps|g }}p
{% for sample in samples %}
meas tran decision{{ loop.index0 }} find v(out) at={{ sample|g(9) }}n
{% endfor %}
{% for sample in samples %}
echo "tarn decision{{ loop.index0 }}_v = $&decision{{ loop.index0 }}"
{% endfor %}
.endc
.end
