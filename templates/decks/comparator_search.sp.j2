* comparator trim search at {{ search_level|g }} V, then offset, delay and energy against level
* ==============================================================================
* comparator_search    trim search and residual offset of dlsar_comparator
* ==============================================================================
.include {{ header }}
.include {{ netlist }}
.param noise_rms={{ noise_rms|e }}

* every trial starts from the reset state, whose operating point direct iteration
* never finds; going straight to gmin stepping saves its hundred iterations
.option noopiter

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
{% set need = (majority + 1) // 2 %}
{% for bit in bits|reverse %}
let trial = $code + {{ 2 ** bit }}
{% for each in bits %}
alter vtrim{{ each }} dc = {{ vdd|g }} * (floor(trial / {{ 2 ** each }}) - 2 * floor(trial / {{ 2 ** (each + 1) }}))
{% endfor %}
* the transient pauses once {{ need }} comparisons are in and after each one past them,
* and is left once either side holds the majority; ngspice then warns that the
* next transient's stop lies in the past of the one left, and stops it all the same
delete all
stop when time > {{ ((need + warm) * cycle_ns)|g(9) }}n
tran {{ step_ps|g }}p {{ ((majority + warm) * cycle_ns)|g(9) }}n 0 {{ max_step_ps|g }}p
{% for sample in range(need) %}
meas tran high{{ sample }} find v(out) at={{ ((sample + warm) * cycle_ns + sample_ns)|g(9) }}n
{% endfor %}
let ones = {% for sample in range(need) %}(high{{ sample }} gt {{ (vdd / 2)|g }}){{ " + " if not loop.last }}{% endfor %}

set ones = "$&ones"
set count = {{ need }}
{% for sample in range(need, majority) %}
if $ones lt {{ need }}
if $count - $ones lt {{ need }}
delete all
{% if not loop.last %}
stop when time > {{ ((sample + 1 + warm) * cycle_ns)|g(9) }}n
{% endif %}
resume
meas tran high{{ sample }} find v(out) at={{ ((sample + warm) * cycle_ns + sample_ns)|g(9) }}n
let ones = $ones + (high{{ sample }} gt {{ (vdd / 2)|g }})
set ones = "$&ones"
set count = {{ sample + 1 }}
end
end
{% endfor %}
if $ones lt {{ need }}
  set code = "$&trial"
end
delete all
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
{% set bins = 2 ** halvings %}
{% set width_mv = 2 * span_mv / bins %}
{% for entry in levels %}
{% set index = entry.index %}

* level {{ index }}: {{ entry.level|g }} V, balance point of inp - inn to one of {{ bins }} bins over
* +-{{ span_mv|g }} mV; each trial decides after {{ warm }} cycle{{ 's' if warm != 1 }} of its own, as the comparator does
* when it runs
set lo = 0
set hi = {{ bins }}
set step = 1
{% if entry.guess is none %}
* by bisection
set below = 1
set above = 1
set cut = {{ bins // 2 }}
{% else %}
* from the balance at level {{ entry.guess }}, stepping out by doubling steps until the
* balance is bracketed, then by bisection; every trial starts afresh with the noise off,
* so the bin is the one that bisection alone would find
set below = 0
set above = 0
let cut = floor(($residual{{ entry.guess }} + {{ span_mv|g }}e-3) / {{ width_mv|g }}e-3 + 0.5)
let cut = cut * (cut gt 0) * (cut lt {{ bins }}) + {{ bins - 1 }} * (cut ge {{ bins }}) + (cut le 0)
set cut = "$&cut"
{% endif %}
repeat {{ 2 * halvings + 1 }}
  if $hi - $lo gt 1
    let middle = {{ -span_mv|g }}e-3 + $cut * {{ width_mv|g }}e-3
    set middle = "$&middle"
    alter vlevel dc = {{ entry.level|g }} + $middle / 2
    alter vinn dc = {{ entry.level|g }} - $middle / 2
    tran {{ step_ps|g }}p {{ ((warm + 1) * cycle_ns)|g(9) }}n 0 {{ max_step_ps|g }}p
    meas tran decided find v(out) at={{ (warm * cycle_ns + sample_ns)|g(9) }}n
    if decided gt {{ (vdd / 2)|g }}
      set hi = $cut
      set above = 1
    else
      set lo = $cut
      set below = 1
    end
    destroy all
    if $below eq 0
      let cut = $hi - $step
    else
      if $above eq 0
        let cut = $lo + $step
      else
        let cut = floor(($lo + $hi) / 2)
      end
    end
    let cut = cut * (cut gt $lo) * (cut lt $hi) + ($lo + 1) * (cut le $lo) + ($hi - 1) * (cut ge $hi)
    set cut = "$&cut"
    let step = 2 * $step
    set step = "$&step"
  end
end
let lower = {{ -span_mv|g }}e-3 + $lo * {{ width_mv|g }}e-3
let upper = {{ -span_mv|g }}e-3 + $hi * {{ width_mv|g }}e-3
let residual = (lower + upper) / 2
set residual{{ index }} = "$&residual"
echo "tarn residual{{ index }}_v = $&residual"
echo "tarn lower{{ index }}_v = $&lower"
echo "tarn upper{{ index }}_v = $&upper"
{% if delay %}

* decision time at {{ overdrive_mv|g }} mV past the balance point, inn above inp
alter vlevel dc = {{ entry.level|g }} + (residual - {{ overdrive_mv|g }}e-3) / 2
alter vinn dc = {{ entry.level|g }} - (residual - {{ overdrive_mv|g }}e-3) / 2
tran {{ step_ps|g }}p {{ ((warm + 1) * cycle_ns)|g(9) }}n 0 {{ max_step_ps|g }}p
linearize v(out)
wrdata decision{{ index }}.txt v(out)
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
