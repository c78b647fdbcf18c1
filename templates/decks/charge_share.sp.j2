* charge share of two cap_cmim {{ w_um|g }} um x {{ l_um|g }} um, seed {{ seed }}
* ==============================================================================
* charge_share    Ca charged, then joined to an empty Cb
* ==============================================================================
{% for line in models %}
{{ line }}
{% endfor %}
* agauss in the kit's subcircuit .param is drawn while the deck is parsed, before
* any .control line runs, so setseed there would change nothing
.option seed={{ seed }}
.temp {{ temp|g }}

xca    a  0  cap_cmim w={{ w_um|g }}u l={{ l_um|g }}u ic={{ volts|g }}
xcb    b  0  cap_cmim w={{ w_um|g }}u l={{ l_um|g }}u ic=0
rshare a  b  {{ ohms|g }}

.control
tran 10p 20n uic
let share = (v(b)[length(v(b)) - 1] / {{ volts|g }} - 0.5) * 1e6
let first = (@c.xca.c1[capacitance] / {{ nominal|e }} - 1) * 1e6
let second = (@c.xcb.c1[capacitance] / {{ nominal|e }} - 1) * 1e6
echo "tarn share_ppm = $&share"
echo "tarn ca_ppm = $&first"
echo "tarn cb_ppm = $&second"
.endc
.end
