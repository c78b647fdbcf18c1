* ==============================================================================
* comparator_extracted.spice    a shortened comparator in the extractor's form
* ==============================================================================
* Hand-written in the form of the netlists that Magic extracts: devices named
* X0 on, drain and source in either order, one line continued. The pair has four
* fingers a side, as the sizing case draws it, and one finger on inp lies in
* another subckt that the reader must leave out.
.subckt dlsar_switch vin vcin inp avdd avss
X0 vcin inp vin avss sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
.ends

.subckt dlsar_comparator inp inn en_b out trim6 trim5 trim4 trim3 trim2 trim1 trim0 search enable avdd avss
X0 avdd trim0 ga0 avdd sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
X1 da inn tail tail sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X2 tail inn da tail sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X3 tail vbp avdd avdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u
X4 db inp tail tail sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X5 avss enable vbp avss sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.15u l=16u
X6 da inn tail tail sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X7 tail inp db tail sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u
+ l=0.13u
X8 db inp tail tail sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X9 vbp vbp avdd avdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u
X10 tail inn da tail sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X11 tail inp db tail sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X12 vbn enable avss avss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u
C0 da avss 0.5f
.ends
