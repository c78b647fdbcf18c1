* S0 off current with {{ held|g }} V held and the input at {{ vin|g }} V
* ==============================================================================
* s0_leakage    off current of S0 at two held levels
* ==============================================================================
{% for line in models %}
{{ line }}
{% endfor %}
.include {{ netlist }}
.temp {{ temp|g }}

xswitch  vin vcin vra vrbt phi0 phi0_b phi1 phi1_b avdd 0 dlsar_switch
vavdd    avdd    0  {{ vdd|g }}
vphi0    phi0    0  0
vphi0_b  phi0_b  0  {{ vdd|g }}
vphi1    phi1    0  0
vphi1_b  phi1_b  0  {{ vdd|g }}
vvra     vra     0  0.6
vvrbt    vrbt    0  0.3
vvin     vin     0  {{ vin|g }}
vvcin    vcin    0  {{ held|g }}

.control
op
echo "tarn leakage = $&i(vvcin)"
alter vvcin dc = {{ (held - probe)|g }}
op
echo "tarn leakage_low = $&i(vvcin)"
.endc
.end
