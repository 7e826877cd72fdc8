* The cells of bench ilfd_drift
* ilfd, extracted by the project
.subckt ilfd injp injn inj_en t0 t1 t2 t3 t4 t5 ibias outp outn vdd vss
X0  vss ibias tail1_bit3 vss sky130_fd_pr__nfet_01v8 ad=0.36 pd=3 as=0.18 ps=1.5 w=1.2 l=0.5 m=8
X1 trim5 stage1n trim5 vss sky130_fd_pr__nfet_01v8 ad=0.318437 pd=2.44344 as=2.5815 ps=19.7975 w=2 l=0.4 m=16

Cw0 ibias inj_bias 9.5624e-15
.ends ilfd

.subckt bias en iref_cp iref_vco iref_ilfd iref_buf vdd vss
XMP1 ptat_ngate ptat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=2
XMP2 ptat_pgate ptat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=2
.ends bias
