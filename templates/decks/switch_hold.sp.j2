{% import "decks/cells.j2" as cells %}
* hold of {{ held|g }} V against {{ far|g }} V, ff {{ temp|g }} C, cap_bcs
* ==============================================================================
* switch_hold    a held node leaks through the open switch
* ==============================================================================
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp|g }}

vvdd    vdd  0  {{ vdd|g }}
vvfar   far  0  {{ far|g }}
xchold  c    0  cap_cmim w={{ side_um|g }}u l={{ side_um|g }}u
{{ cells.switch("c", "far", nmos, pmos, finger_um, l_um, false) -}}
.ic v(c)={{ held|g }}

.control
tran 1n {{ hold_ns|g }}n
meas tran end find v(c) at={{ hold_ns|g }}n
let droop = (v(c)[0] - end) / {{ lsb|g(9) }}
echo "tarn droop_lsb = $&droop"
.endc
.end
