* ==============================================================================
* switch_extracted.spice    a shortened switch in the extractor's form
* ==============================================================================
* Hand-written in the form of the netlists that Magic extracts with wire
* resistance: a net's pieces named NET__PIECE, capacitors between pieces. S1's
* top plate has 1.0 fF to avss, 0.5 fF to avdd, 0.7 fF to its bottom plate and
* 0.4 fF to its gate; its gate has 0.9 fF to avss and 0.2 fF to vra. A
* capacitor in another subckt must be left out.
.subckt dlsar_capacitors vra avss
C0 s1_ta avss 9f
.ends

.subckt dlsar_switch vin vcin vra vrbt phi0 phi0_b phi1 phi1_b avdd avss
X58 s1_ta s1_ba__a_8710_1156t2 cap_cmim l=4.3u w=4.3u
Rw1 s1_ta s1_ta__w_9200_1490t0 4.3
Cw1 avss s1_ta__w_9200_1490t0 6e-16
Cw2 s1_ta avss__label9xt3 4e-16
Cw3 avdd__label8xt2 s1_ta__w_9200_1490n15 5e-16
Cw4 s1_ta__w_9200_1490t0 s1_ba__a_8710_1156t2 7e-16
Cw5 s1_g__a_9482_1156t0 s1_ta 4e-16
Cw6 avss s1_g__a_9482_1156n1 9e-16
Cw7 vra__label4xt3 s1_g 2e-16
Cw8 s1_ta__w_9200_1490t0 s1_ta__w_9200_1490t1 3e-16
.ends
