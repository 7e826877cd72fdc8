* Injection-locked divide-by-2, two-stage ring of CML latches with its swing held by common-mode feedback
.subckt ilfd injp injn inj_en t0 t1 t2 t3 t4 t5 ibias outp outn vdd vss

* Trim bit buffers
* The ring kicks the trim lines through the small imbalance of the capacitors on
* them, so the output stages are wide enough to hold a line within 20 mV of its rail.
XMbuf0n1 trim0_b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbuf0p1 trim0_b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbuf0n2 trim0 trim0_b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.731 pd=3.94 ps=5.9
XMbuf0p2 trim0 trim0_b vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=2 ad=0.974 as=1.46 pd=7.3 ps=10.9
XMbuf1n1 trim1_b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbuf1p1 trim1_b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbuf1n2 trim1 trim1_b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.731 pd=3.94 ps=5.9
XMbuf1p2 trim1 trim1_b vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=2 ad=0.974 as=1.46 pd=7.3 ps=10.9
XMbuf2n1 trim2_b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbuf2p1 trim2_b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbuf2n2 trim2 trim2_b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.731 pd=3.94 ps=5.9
XMbuf2p2 trim2 trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=2 ad=0.974 as=1.46 pd=7.3 ps=10.9
XMbuf3n1 trim3_b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbuf3p1 trim3_b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbuf3n2 trim3 trim3_b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.731 pd=3.94 ps=5.9
XMbuf3p2 trim3 trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=2 ad=0.974 as=1.46 pd=7.3 ps=10.9
XMbuf4n1 trim4_b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbuf4p1 trim4_b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbuf4n2 trim4 trim4_b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.731 pd=3.94 ps=5.9
XMbuf4p2 trim4 trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=2 ad=0.974 as=1.46 pd=7.3 ps=10.9
XMbuf5n1 trim5_b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbuf5p1 trim5_b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbuf5n2 trim5 trim5_b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.731 pd=3.94 ps=5.9
XMbuf5p2 trim5 trim5_b vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 nf=2 ad=0.974 as=1.46 pd=7.3 ps=10.9

* Bias reference, four fingers placed among the tail fingers
* One finger alone spread code 63 by 2.2 % in mismatch
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 m=4 mult=4 ad=0.812 as=0.812 pd=6.18 ps=6.18

* Stage 1, driven crosswise by stage 2
* Tracking and latch pairs share the tail. The latch is 1.5 times the tracking pair so
* the stage switches fully and the held common mode holds the peak swing too. At equal
* widths the ring at code 0 barely swung at ff and 125 C, 1.71 V, with the injectors on,
* and a latch 0.6 times the pair let the waveform round off and run 21 % faster when hot.
XMtrack1a stage1n outn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
XMtrack1b stage1p outp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
XMlatch1a stage1p stage1n tail1 vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=6 ad=5.22 as=5.22 pd=39.48 ps=39.48
XMlatch1b stage1n stage1p tail1 vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=6 ad=5.22 as=5.22 pd=39.48 ps=39.48
* Triode loads, their gate set by the common-mode loop so the swing is I R, not a threshold
XMload1a stage1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
XMload1b stage1n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32

* Stage 1 tail, fixed part and trim
* 28 fixed fingers of 2.8 um against 1.9 um a trim step, so the current spans 1.77
* and the capacitor trim the rest of about 2.9 from code 0 to 63
XMfixed1 tail1_fixed ibias vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 m=28 mult=28 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMfixedsw1 tail1 vdd tail1_fixed vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=7 mult=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdac1_0 tail1_bit0 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.5 nf=1 ad=0.276 as=0.276 pd=2.48 ps=2.48
XMdacsw1_0 tail1 trim0 tail1_bit0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac1_1 tail1_bit1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.5 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMdacsw1_1 tail1 trim1 tail1_bit1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac1_2 tail1_bit2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.5 nf=1 m=2 mult=2 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMdacsw1_2 tail1 trim2 tail1_bit2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac1_3 tail1_bit3 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.5 nf=1 m=4 mult=4 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMdacsw1_3 tail1 trim3 tail1_bit3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac1_4 tail1_bit4 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.5 nf=1 m=8 mult=8 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMdacsw1_4 tail1 trim4 tail1_bit4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac1_5 tail1_bit5 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.5 nf=1 m=16 mult=16 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMdacsw1_5 tail1 trim5 tail1_bit5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Stage 1 trim capacitors
* Gate on the ring, channel on the trim line. A set bit holds the channel at vdd,
* turns it off and so removes capacitance as the tail current rises.
XMcap_stage1p_0 trim0 stage1p trim0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcap_stage1p_1 trim1 stage1p trim1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcap_stage1p_2 trim2 stage1p trim2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcap_stage1p_3 trim3 stage1p trim3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcap_stage1p_4 trim4 stage1p trim4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcap_stage1p_5 trim5 stage1p trim5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcap_stage1n_0 trim0 stage1n trim0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcap_stage1n_1 trim1 stage1n trim1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcap_stage1n_2 trim2 stage1n trim2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcap_stage1n_3 trim3 stage1n trim3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcap_stage1n_4 trim4 stage1n trim4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcap_stage1n_5 trim5 stage1n trim5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Stage 2, its outputs are the cell outputs
XMtrack2a outn stage1p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
XMtrack2b outp stage1n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
XMlatch2a outp outn tail2 vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=6 ad=5.22 as=5.22 pd=39.48 ps=39.48
XMlatch2b outn outp tail2 vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=6 ad=5.22 as=5.22 pd=39.48 ps=39.48
XMload2a outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
XMload2b outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32

* Stage 2 tail, fixed part and trim
XMfixed2 tail2_fixed ibias vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 m=28 mult=28 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMfixedsw2 tail2 vdd tail2_fixed vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=7 mult=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdac2_0 tail2_bit0 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.5 nf=1 ad=0.276 as=0.276 pd=2.48 ps=2.48
XMdacsw2_0 tail2 trim0 tail2_bit0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac2_1 tail2_bit1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.5 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMdacsw2_1 tail2 trim1 tail2_bit1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac2_2 tail2_bit2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.5 nf=1 m=2 mult=2 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMdacsw2_2 tail2 trim2 tail2_bit2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac2_3 tail2_bit3 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.5 nf=1 m=4 mult=4 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMdacsw2_3 tail2 trim3 tail2_bit3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac2_4 tail2_bit4 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.5 nf=1 m=8 mult=8 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMdacsw2_4 tail2 trim4 tail2_bit4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac2_5 tail2_bit5 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.5 nf=1 m=16 mult=16 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMdacsw2_5 tail2 trim5 tail2_bit5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Stage 2 trim capacitors
XMcap_outp_0 trim0 outp trim0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcap_outp_1 trim1 outp trim1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcap_outp_2 trim2 outp trim2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcap_outp_3 trim3 outp trim3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcap_outp_4 trim4 outp trim4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcap_outp_5 trim5 outp trim5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcap_outn_0 trim0 outn trim0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcap_outn_1 trim1 outn trim1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcap_outn_2 trim2 outn trim2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcap_outn_3 trim3 outn trim3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcap_outn_4 trim4 outn trim4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcap_outn_5 trim5 outn trim5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.4 nf=1 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Common-mode feedback
* Equal 80 kohm units everywhere, so the held common mode is 10/12 of vdd by resistor
* ratios alone and the swing follows vdd. The sense takes about 10 uA from each ring node.
* High poly, not xhigh, because the xhigh model's voltage term overflowed during the solver's
* gmin stepping and allows false operating points at hundreds of volts.
XRsense_stage1p stage1p sense vss sky130_fd_pr__res_high_po w=0.35 l=78
XRsense_stage1n stage1n sense vss sky130_fd_pr__res_high_po w=0.35 l=78
XRsense_outp outp sense vss sky130_fd_pr__res_high_po w=0.35 l=78
XRsense_outn outn sense vss sky130_fd_pr__res_high_po w=0.35 l=78
XRsense_half sense vss vss sky130_fd_pr__res_high_po w=0.35 l=78 m=4 mult=4
XCsense sense vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* Reference at 5/12 of vdd
XRupper0 vdd upper1 vss sky130_fd_pr__res_high_po w=0.35 l=78
XRupper1 upper1 upper2 vss sky130_fd_pr__res_high_po w=0.35 l=78
XRupper2 upper2 upper3 vss sky130_fd_pr__res_high_po w=0.35 l=78
XRupper3 upper3 upper4 vss sky130_fd_pr__res_high_po w=0.35 l=78
XRupper4 upper4 upper5 vss sky130_fd_pr__res_high_po w=0.35 l=78
XRupper5 upper5 upper6 vss sky130_fd_pr__res_high_po w=0.35 l=78
XRupper6 upper6 vref vss sky130_fd_pr__res_high_po w=0.35 l=78
XRlower0 vref lower1 vss sky130_fd_pr__res_high_po w=0.35 l=78
XRlower1 lower1 lower2 vss sky130_fd_pr__res_high_po w=0.35 l=78
XRlower2 lower2 lower3 vss sky130_fd_pr__res_high_po w=0.35 l=78
XRlower3 lower3 lower4 vss sky130_fd_pr__res_high_po w=0.35 l=78
XRlower4 lower4 vss vss sky130_fd_pr__res_high_po w=0.35 l=78
XCref vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Amplifier, its output follows the sensed level
XMamp_sense amp_mirror sense amp_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMamp_ref vbp vref amp_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMamp_diode amp_mirror amp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMamp_out vbp amp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMamp_tail amp_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 m=2 mult=2 ad=0.812 as=0.812 pd=6.18 ps=6.18
* The load gates' own capacitance sets the loop's dominant pole with this one
XCvbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* Injector gate bias
* The injectors take the loads' gate, so each conducts like a quarter of a load while one side
* of its stage is high. Their conductance then follows the current and threshold that the
* common-mode loop sets, and moves nearly linearly with the tank, so its average under the
* swing stays what the search saw. NMOS injectors biased off made the ring run 3 to 16 % above
* its searched frequency in lock, and a fixed 0.75 V under the common mode stopped the ring at
* ff and 125 C, where the low-threshold PMOS threshold is lowest.
XMbias_invn inj_enb inj_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbias_invp inj_enb inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbias_passn vbp inj_en inj_bias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbias_passp vbp inj_enb inj_bias vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbias_park inj_bias inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Injector across stage 1
* At 3 um the lock range reaches 11 % past the channel's ends at ss_hot's least swing, against 5 %
* at 2 um. Stage 2 takes the opposite tank side, being half an input cycle later.
XCinj1 injp inj_gate1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRinj1 inj_bias inj_gate1 vss sky130_fd_pr__res_high_po w=0.35 l=78
XMinj1 stage1p inj_gate1 stage1n vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Injector across stage 2
XCinj2 injn inj_gate2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRinj2 inj_bias inj_gate2 vss sky130_fd_pr__res_high_po w=0.35 l=78
XMinj2 outp inj_gate2 outn vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends ilfd
