* comparator at rest at {{ level|g }} V, trim code {{ code }}
* ==============================================================================
* comparator_bias    operating point of the extracted comparator
* ==============================================================================
* Both inputs at the level at which the sizer states the bias, tail and pair
* gm, enable high, en_b high (the first stage held), the search unit off. The
* setter, the pair fingers of each side and the supply current are read from
* one operating point.
.include {{ header }}
.include {{ netlist }}

* direct iteration never finds the reset operating point, so gmin stepping starts at once
.option noopiter

xcomp  inp inn en_b out {{ trim_ports }} search enable avdd avss  dlsar_comparator

* supply, enable, reset and a fixed trim code
vavdd    avdd    0  dc {{ vdd|g }}
vavss    avss    0  dc 0
venable  enable  0  dc {{ vdd|g }}
ven      en_b    0  dc {{ vdd|g }}
vsearch  search  0  dc 0
{% for bit in bits %}
vtrim{{ bit }}   trim{{ bit }}   0  dc {{ (vdd if code // 2 ** bit % 2 else 0)|g }}
{% endfor %}

* both inputs at the level
vinp  inp  0  dc {{ level|g }}
vinn  inn  0  dc {{ level|g }}

.control
op
echo "tarn supply_a = $&i(vavdd)"
{% for name, device, model in probes %}
echo "tarn {{ name }}_id_a = $&@n.xcomp.{{ device }}.n{{ model }}[ids]"
echo "tarn {{ name }}_gm_s = $&@n.xcomp.{{ device }}.n{{ model }}[gm]"
{% endfor %}
.endc
.end
