{{ banner }}
* ==============================================================================
* dlsar_capacitors    Cin, Cra, Crb, Cix with shields and edge dummies
* ==============================================================================
* Shield planes are wiring: Metal3 under Crb on vrbt, poly over NWell under it
* on vcix, and under Cra a Metal3 plate on its top plate over grounded poly.
* They carry no device and appear here only through extraction. Cin is drawn
* smaller by the loads that vcin carries beyond those of Crb with S2 closed.
.subckt dlsar_capacitors vcin vra vrbt vrbb vcix avss
* array
xcin   vcin  avss  cap_cmim w={{ cap.cin_w }} l={{ cap.cin_l }}
xcra   vra   avss  cap_cmim w={{ cap.w }} l={{ cap.l }}
xcrb   vrbt  vrbb  cap_cmim w={{ cap.w }} l={{ cap.l }}
xcix   vcix  avss  cap_cmim w={{ cap.w }} l={{ cap.l }}
* edge dummies
xdum0  avss  avss  cap_cmim w={{ cap.w }} l={{ cap.l }}
xdum1  avss  avss  cap_cmim w={{ cap.w }} l={{ cap.l }}
.ends dlsar_capacitors
