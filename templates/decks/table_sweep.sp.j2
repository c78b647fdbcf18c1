* {{ device }} {{ corner.process }} {{ temp|g }} C, VSB {{ vsb|g }} V
* ==============================================================================
* table_sweep    every L and W on shared nodes, VGS swept at each VDS
* ==============================================================================
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp|g }}

* devices
{% for length, width in sizes %}
xm{{ loop.index0 }} d g 0 b {{ device }} w={{ width|g }}u l={{ length|g }}u ng=1
{% endfor %}

* bias
vd d 0 0
vg g 0 0
vb b 0 {{ bulk|g }}

{% macro probes() %}{% for size in sizes %}{% set index = loop.index0 %}{% for quantity in quantities %} @n.xm{{ index }}.n{{ device }}[{{ quantity }}]{% endfor %}{% endfor %}{% endmacro %}
.control
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=8
save{{ probes() }}

* every saved vector in the order of the plot, each block headed by their names;
* naming them all again on the wrdata line costs a third of the run
foreach drain {{ drains|map("g")|join(" ") }}
  alter vd dc = $drain
  dc vg {{ gate_start|g }} {{ gate_stop|g }} {{ gate_step|g }}
  wrdata sweep.txt all
  destroy all
end
echo "tarn done = 1"
.endc
.end
