* wiring of each booster read off the drawn cell, for the sizer's own benches
{% for name in switches %}
{% for node in ("ta", "tb") %}
cload_{{ name }}_{{ node }}  {{ name }}_{{ node }}  avss  {{ top|g }}f
{% endfor %}
{% for node in ("g", "gd") %}
cload_{{ name }}_{{ node }}  {{ name }}_{{ node }}  avss  {{ gate|g }}f
{% endfor %}
{% endfor %}
.ends dlsar_switch
