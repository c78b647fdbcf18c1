* hold window of S0, {{ held|g }} V held, input at {{ vin|g }} V
* ==============================================================================
* hold_window    Cin held by S0 for the conversion, input moved away
* ==============================================================================
{% for line in models %}
{{ line }}
{% endfor %}
{% for netlist in netlists %}
.include {{ netlist }}
{% endfor %}
.temp {{ temp|g }}

xcaps    vcin vra vrbt vrbb vcix 0 dlsar_capacitors
xswitch  vin vcin vra vrbt phi0 phi0_b phi1 phi1_b avdd 0 dlsar_switch

* supply, gates off, reference nodes held
vavdd    avdd    0  {{ vdd|g }}
vphi0    phi0    0  0
vphi0_b  phi0_b  0  {{ vdd|g }}
vphi1    phi1    0  0
vphi1_b  phi1_b  0  {{ vdd|g }}
vvra     vra     0  0.6
vvrbt    vrbt    0  0.3
vvrbb    vrbb    0  0
vvcix    vcix    0  0

* input steps away from the held level after 1 ns
vvin     vin     0  pwl(0 {{ held|g }} 1n {{ held|g }} 2n {{ vin|g }})
.ic v(vcin)={{ held|g }}

.control
tran 1n {{ (hold_ns + 2)|g }}n 0 1n
meas tran start find v(vcin) at=2n
meas tran end find v(vcin) at={{ (hold_ns + 2)|g }}n
let droop = (end - start) / {{ lsb|g(9) }}
echo "tarn droop_lsb = $&droop"
.endc
.end
