* comparator trim search at {{ search_level|g }} V, then offset, delay and energy against level
* ==============================================================================
* comparator_search    trim search and residual offset of dlsar_comparator
* ==============================================================================
.include {{ header }}
.include {{ netlist }}
.param noise_rms={{ noise_rms|e }}

xcomp  inp inn en_b out {{ trim_ports }} search enable avdd avss  dlsar_comparator

* supply, trim code and search flag
vavdd    avdd    0  dc {{ vdd|g }}
vavss    avss    0  dc 0
venable  enable  0  dc {{ vdd|g }}
vsearch  search  0  dc 0
{% for bit in bits %}
vtrim{{ bit }}   trim{{ bit }}   0  dc 0
{% endfor %}

* both inputs on one level; the comparator's noise rides on inp, drawn from the
* header's seed so that a run repeats
vlevel  level  0  dc {{ search_level|g }}
vnoise  inp  level  dc 0 trrandom(2 {{ noise_step_ps|g }}p 0 {noise_rms} 0)
vinn    inn  0  dc {{ search_level|g }}

* one comparison a cycle: reset, then enabled until the sample
ven    en_b  0  pulse({{ vdd|g }} 0 {{ reset_ns|g }}n {{ edge_ps|g }}p {{ edge_ps|g }}p {{ enable_ns|g }}n {{ cycle_ns|g }}n)
cload  out  0  {{ load_ff|g }}f

.control
* every loop state is a shell variable, because vectors die with their plot

{% if code is not none %}
* no search: the code is given
set code = {{ code }}
{% else %}
* search: majority of {{ majority }} comparisons a bit after {{ warm }} not counted, one
* unit on da
alter vsearch dc = {{ vdd|g }}
set code = 0
{% for bit in bits|reverse %}
let trial = $code + {{ 2 ** bit }}
{% for each in bits %}
alter vtrim{{ each }} dc = {{ vdd|g }} * (floor(trial / {{ 2 ** each }}) - 2 * floor(trial / {{ 2 ** (each + 1) }}))
{% endfor %}
tran {{ step_ps|g }}p {{ ((majority + warm) * cycle_ns)|g(9) }}n 0 {{ max_step_ps|g }}p
{% for sample in range(majority) %}
meas tran high{{ sample }} find v(out) at={{ ((sample + warm) * cycle_ns + sample_ns)|g(9) }}n
{% endfor %}
let ones = {% for sample in range(majority) %}(high{{ sample }} gt {{ (vdd / 2)|g }}){{ " + " if not loop.last }}{% endfor %}

if ones lt {{ (majority + 1) // 2 }}
  set code = "$&trial"
end
destroy all
{% endfor %}
{% endif %}
echo "tarn code = $code"

{% if skip_at_ends %}
* a code at either end of the range is no code, and nothing after it is measured
if $code gt 0
if $code lt {{ 2 ** (bits|length) - 1 }}
{% endif %}
* measurement: noise and search off, the code kept
alterparam noise_rms = 0
reset
alter vsearch dc = 0
{% for each in bits %}
alter vtrim{{ each }} dc = {{ vdd|g }} * (floor($code / {{ 2 ** each }}) - 2 * floor($code / {{ 2 ** (each + 1) }}))
{% endfor %}
{% for level in levels %}

* level {{ loop.index0 }}: {{ level|g }} V, balance point by bisection of inp - inn; each
* trial decides after {{ warm }} cycle{{ 's' if warm != 1 }} of its own, as the comparator does when it runs
set lower = {{ -span_mv|g }}e-3
set upper = {{ span_mv|g }}e-3
repeat {{ halvings }}
  let middle = ($lower + $upper) / 2
  set middle = "$&middle"
  alter vlevel dc = {{ level|g }} + $middle / 2
  alter vinn dc = {{ level|g }} - $middle / 2
  tran {{ step_ps|g }}p {{ ((warm + 1) * cycle_ns)|g(9) }}n 0 {{ max_step_ps|g }}p
  meas tran decided find v(out) at={{ (warm * cycle_ns + sample_ns)|g(9) }}n
  if decided gt {{ (vdd / 2)|g }}
    set upper = "$middle"
  else
    set lower = "$middle"
  end
  destroy all
end
let residual = ($lower + $upper) / 2
echo "tarn residual{{ loop.index0 }}_v = $&residual"
echo "tarn lower{{ loop.index0 }}_v = $lower"
echo "tarn upper{{ loop.index0 }}_v = $upper"
{% if delay %}

* decision time at {{ overdrive_mv|g }} mV past the balance point, inn above inp
alter vlevel dc = {{ level|g }} + (residual - {{ overdrive_mv|g }}e-3) / 2
alter vinn dc = {{ level|g }} - (residual - {{ overdrive_mv|g }}e-3) / 2
tran {{ step_ps|g }}p {{ ((warm + 1) * cycle_ns)|g(9) }}n 0 {{ max_step_ps|g }}p
linearize v(out)
wrdata decision{{ loop.index0 }}.txt v(out)
destroy all
{% endif %}
{% endfor %}
{% if carried_temp is not none %}

* the code carried to {{ carried_temp|g }} C, balance point at {{ search_level|g }} V
option temp = {{ carried_temp|g }}
reset
alter vsearch dc = 0
{% for each in bits %}
alter vtrim{{ each }} dc = {{ vdd|g }} * (floor($code / {{ 2 ** each }}) - 2 * floor($code / {{ 2 ** (each + 1) }}))
{% endfor %}
set lower = {{ -span_mv|g }}e-3
set upper = {{ span_mv|g }}e-3
repeat {{ halvings }}
  let middle = ($lower + $upper) / 2
  set middle = "$&middle"
  alter vlevel dc = {{ search_level|g }} + $middle / 2
  alter vinn dc = {{ search_level|g }} - $middle / 2
  tran {{ step_ps|g }}p {{ ((warm + 1) * cycle_ns)|g(9) }}n 0 {{ max_step_ps|g }}p
  meas tran decided find v(out) at={{ (warm * cycle_ns + sample_ns)|g(9) }}n
  if decided gt {{ (vdd / 2)|g }}
    set upper = "$middle"
  else
    set lower = "$middle"
  end
  destroy all
end
let carried = ($lower + $upper) / 2
echo "tarn carried_v = $&carried"
echo "tarn carried_lower_v = $lower"
echo "tarn carried_upper_v = $upper"
{% endif %}
{% if skip_at_ends %}
end
end
{% endif %}
{% if energy %}

* energy of one loop cycle at {{ energy_level|g }} V, {{ energy_overdrive_mv|g }} mV overdrive
alter vlevel dc = {{ energy_level|g }} - {{ (energy_overdrive_mv / 2)|g }}e-3
alter vinn dc = {{ energy_level|g }} + {{ (energy_overdrive_mv / 2)|g }}e-3
alter @ven[pulse] = [ {{ vdd|g }} 0 {{ loop_half_ns|g }}n {{ edge_ps|g }}p {{ edge_ps|g }}p {{ (loop_half_ns - edge_ps / 1000)|g(9) }}n {{ (2 * loop_half_ns)|g(9) }}n ]
tran {{ step_ps|g }}p {{ (6 * loop_half_ns)|g(9) }}n 0 {{ max_step_ps|g }}p
meas tran charge integ i(vavdd) from={{ (2 * loop_half_ns)|g(9) }}n to={{ (4 * loop_half_ns)|g(9) }}n
let energy = -charge * {{ vdd|g }}
echo "tarn energy_j = $&energy"
{% endif %}
.endc
.end
