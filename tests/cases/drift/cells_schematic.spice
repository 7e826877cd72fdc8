* The cells of bench ilfd_drift
.subckt ilfd injp injn inj_en t0 t1 t2 t3 t4 t5 ibias outp outn vdd vss
XMdac1_3 tail1_bit3 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 nf=1 m=8
XMcap_stage1n_5 trim5 stage1n trim5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 m=16
.ends ilfd

.subckt bias en iref_cp iref_vco iref_ilfd iref_buf vdd vss
XMP1 ptat_ngate ptat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=2
XMP2 ptat_pgate ptat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=2
.ends bias
