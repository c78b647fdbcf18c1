* gate capacitance of one {{ device }} finger, {{ w|g }} um by {{ l|g }} um
* ==============================================================================
* finger_capacitance    one finger's gate by AC against the model's cgg
* ==============================================================================
* The gate carries 1 V of AC at its level, source, drain and bulk at AC ground;
* the operating point gives the cgg that the gm/ID tables record.
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp|g }}

xm  drain gate source bulk  {{ device }} w={{ w|g }}u l={{ l|g }}u ng=1
vgate    gate    0  dc {{ gate|g(6) }} ac 1
vdrain   drain   0  dc {{ source|g(6) }}
vsource  source  0  dc {{ source|g(6) }}
vbulk    bulk    0  dc 0

.control
ac lin 1 {{ frequency|g }} {{ frequency|g }}
let c_ac = imag(-i(vgate)) / (2 * pi * {{ frequency|g }})
echo "tarn ac_f = $&c_ac"
op
echo "tarn cgg_f = $&@n.xm.n{{ device }}[cgg]"
.endc
.end
