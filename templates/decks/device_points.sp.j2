* single devices off the table grid
* ==============================================================================
* device_points    drain current at each bias and one gate step either side
* ==============================================================================
.include {{ header }}

{% for point in points %}
xm{{ loop.index0 }}  d{{ loop.index0 }} g{{ loop.index0 }} s{{ loop.index0 }} b{{ loop.index0 }}  {{ point.device }} w={{ point.w|g }}u l={{ point.l|g }}u ng=1
vd{{ loop.index0 }}  d{{ loop.index0 }}  0  {{ point.drain|g(6) }}
vg{{ loop.index0 }}  g{{ loop.index0 }}  0  {{ point.gate|g(6) }}
vs{{ loop.index0 }}  s{{ loop.index0 }}  0  {{ point.source|g(6) }}
vb{{ loop.index0 }}  b{{ loop.index0 }}  0  {{ point.bulk|g(6) }}
{% endfor %}

.control
{% for run in runs %}
{% for point in points %}
alter vg{{ loop.index0 }} dc = {{ point.gates[run]|g(9) }}
{% endfor %}
op
{% for point in points %}
echo "tarn {{ run }}{{ loop.index0 }} = $&i(vd{{ loop.index0 }})"
{% endfor %}
{% endfor %}
.endc
.end
