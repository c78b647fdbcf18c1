{% import "decks/cells.j2" as cells %}
* halving of {{ vr|g }} V through S1, ss {{ temp|g }} C, cap_wcs
* ==============================================================================
* switch_halving    Cra at Vr joined to an empty Crb through S1
* ==============================================================================
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp|g }}

vvdd   vdd  0  {{ vdd|g }}
xcra   a    0  cap_cmim w={{ side_um|g }}u l={{ side_um|g }}u ic={{ vr|g }}
xcrb   b    0  cap_cmim w={{ side_um|g }}u l={{ side_um|g }}u ic=0
{{ cells.switch("a", "b", nmos, pmos, finger_um, l_um, true) -}}

.control
tran {{ step_ps|g }}p {{ stop_ns|g(6) }}n uic
linearize v(b)
wrdata settle.txt v(b)
echo "tarn done = 1"
.endc
.end
