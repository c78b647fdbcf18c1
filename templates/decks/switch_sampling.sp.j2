{% import "decks/cells.j2" as cells %}
* sampling step {{ start|g }} V to {{ end|g }} V through S0, ss {{ temp|g }} C, cap_wcs
* ==============================================================================
* switch_sampling    Cin follows an input step through S0
* ==============================================================================
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp|g }}

vvdd   vdd  0  {{ vdd|g }}
vvin   in   0  {{ end|g }}
xcin   c    0  cap_cmim w={{ side_um|g }}u l={{ side_um|g }}u ic={{ start|g }}
{{ cells.switch("in", "c", nmos, pmos, finger_um, l_um, true) -}}

.control
tran {{ step_ps|g }}p {{ stop_ns|g(6) }}n uic
linearize v(c)
wrdata settle.txt v(c)
echo "tarn done = 1"
.endc
.end
