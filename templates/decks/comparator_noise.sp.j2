* first stage of dlsar_comparator at its decision point, input-referred noise
* ==============================================================================
* comparator_noise    .noise of the pair and its tail source
* ==============================================================================
* The pair's drains are held at the first-stage level where the second stage
* decides; h1 and h2 turn the difference of their currents into the output
* voltage, one volt an ampere.
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp|g }}

vavdd  avdd  0  dc {{ vdd|g }}
vbias  vbp   0  dc {{ (vdd - vsg_bias)|g(6) }}
vinp   inp   0  dc {{ level|g }} ac 1
vinn   inn   0  dc {{ level|g }}
{% for i in range(tail_fingers) %}
xmtn{{ i }}  tail vbp avdd avdd  sg13_lv_pmos w={{ tail_w }} l={{ tail_l }} ng=1
{% endfor %}
{% for i in range(pair_fingers) %}
xm1an{{ i }}  xa inn tail tail  sg13_lv_pmos w={{ pair_w }} l={{ pair_l }} ng=1
xm1bn{{ i }}  xb inp tail tail  sg13_lv_pmos w={{ pair_w }} l={{ pair_l }} ng=1
{% endfor %}
vda  xa  0  dc {{ decision|g }}
vdb  xb  0  dc {{ decision|g }}
h1   out  mid  vda  1
h2   mid  0    vdb  -1
.control
op
noise v(out) vinp dec 20 {{ start_hz|g }} {{ stop_hz|g }}
setplot noise1
wrdata noise.txt inoise_spectrum
setplot noise2
echo "tarn inoise_total_v = $&inoise_total"
.endc
.end
