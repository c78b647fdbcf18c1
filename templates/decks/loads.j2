* wiring that the sizer assumes on each booster, for its own bench only
{% for name in switches %}
{% for node in ("ta", "tb") %}
cload_{{ name }}_{{ node }}  {{ name }}_{{ node }}  avss  {{ top|g }}f
{% endfor %}
{% for node in ("g", "gd") %}
cload_{{ name }}_{{ node }}  {{ name }}_{{ node }}  avss  {{ gate|g }}f
{% endfor %}
{% endfor %}
.ends dlsar_switch
