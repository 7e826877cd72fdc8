* Injection-locked divide-by-2, two-stage differential ring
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

* Bias reference, one finger as wide as a fixed tail finger
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18

* Stage 1, driven crosswise by stage 2
* Low-threshold pair and loads keep the tail node near 0.3 V at 1.71 V, 125 C
XMpair1a stage1n outn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.3 nf=16 ad=27.8 as=27.8 pd=201 ps=201
XMpair1b stage1p outp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.3 nf=16 ad=27.8 as=27.8 pd=201 ps=201
* Cross-coupled loads four times the diodes make each stage a latch, so the ring
* runs at full swing. With equal sizes the ring can settle in a small-swing mode.
* Every load finger is 3 um, so the four loads of a stage share one row.
XMdiode1a stage1p stage1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=13.2 ps=13.2
XMdiode1b stage1n stage1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=13.2 ps=13.2
XMcross1a stage1p stage1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=3.92 as=4.82 pd=31.9 ps=39.2
XMcross1b stage1n stage1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=3.92 as=4.82 pd=31.9 ps=39.2

* Stage 1 tail, fixed part and trim
* 40 fixed fingers of 2.8 um against 1.2 um a trim step (bit 0 two 0.6 um fingers,
* one in each sub-row of the layout). With 24 fixed fingers and a 1.8 um step the
* injector stopped the ring under the largest swing at ff_cold, so the fixed part
* stays at 40. Extracted, the steps near the channel run 0.3 % to 1.9 %, widest
* where bit 3 turns on. The injector, biased into conduction, shortens each latch's
* hold more at high codes, which widens the steps at ss_hot.
XMfixed1 tail1_fixed ibias vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 m=40 mult=40 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMfixedsw1 tail1 vdd tail1_fixed vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=40 mult=40 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdac1_0 tail1_bit0 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 nf=1 m=2 mult=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMdacsw1_0 tail1 trim0 tail1_bit0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac1_1 tail1_bit1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 nf=1 m=2 mult=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMdacsw1_1 tail1 trim1 tail1_bit1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac1_2 tail1_bit2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 nf=1 m=4 mult=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMdacsw1_2 tail1 trim2 tail1_bit2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac1_3 tail1_bit3 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 nf=1 m=8 mult=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMdacsw1_3 tail1 trim3 tail1_bit3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac1_4 tail1_bit4 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 nf=1 m=16 mult=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMdacsw1_4 tail1 trim4 tail1_bit4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac1_5 tail1_bit5 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 nf=1 m=32 mult=32 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMdacsw1_5 tail1 trim5 tail1_bit5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
XMpair2a outn stage1p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.3 nf=16 ad=27.8 as=27.8 pd=201 ps=201
XMpair2b outp stage1n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.3 nf=16 ad=27.8 as=27.8 pd=201 ps=201
XMdiode2a outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=13.2 ps=13.2
XMdiode2b outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=13.2 ps=13.2
XMcross2a outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=3.92 as=4.82 pd=31.9 ps=39.2
XMcross2b outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=8 ad=3.92 as=4.82 pd=31.9 ps=39.2

* Stage 2 tail, fixed part and trim
XMfixed2 tail2_fixed ibias vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 m=40 mult=40 ad=0.812 as=0.812 pd=6.18 ps=6.18
XMfixedsw2 tail2 vdd tail2_fixed vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=40 mult=40 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdac2_0 tail2_bit0 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 nf=1 m=2 mult=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMdacsw2_0 tail2 trim0 tail2_bit0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac2_1 tail2_bit1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 nf=1 m=2 mult=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMdacsw2_1 tail2 trim1 tail2_bit1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac2_2 tail2_bit2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 nf=1 m=4 mult=4 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMdacsw2_2 tail2 trim2 tail2_bit2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac2_3 tail2_bit3 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 nf=1 m=8 mult=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMdacsw2_3 tail2 trim3 tail2_bit3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac2_4 tail2_bit4 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 nf=1 m=16 mult=16 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMdacsw2_4 tail2 trim4 tail2_bit4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac2_5 tail2_bit5 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 nf=1 m=32 mult=32 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMdacsw2_5 tail2 trim5 tail2_bit5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* Injector gate bias
* Two narrow diodes at 10 uA put the gate about 0.45 V over the ring common mode, so
* the injector conducts over most of the cycle and its average conductance moves little
* with the tank's swing. Biased just below conduction, the ring centred higher under
* injection than in the search. The bias comes from ibias alone and holds with the
* oscillator off.
XMinjref inj_mirror ibias vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.5 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMinjmirror inj_mirror inj_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinjsource inj_bias inj_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinjdiode1 inj_bias inj_bias inj_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMinjdiode2 inj_mid inj_mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* Parking the bias node, not the gates, keeps the tank swing off the switch. Each gate
* follows it through its bias resistor to ground.
XMpark inj_bias inj_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Injection enable
XMenablen inj_off inj_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMenablep inj_off inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Injector across stage 1
* The coupling capacitor stays under 60 fF so the tank load stays in budget with the
* gate parked. Stage 2 takes the opposite tank side, being half an input cycle later.
XCinj1 injp inj_gate1 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
XRinj1 inj_bias inj_gate1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=18
XMinj1 stage1p inj_gate1 stage1n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.3 ps=26.3

* Injector across stage 2
XCinj2 injn inj_gate2 sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.4
XRinj2 inj_bias inj_gate2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=18
XMinj2 outp inj_gate2 outn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.3 ps=26.3

.ends ilfd
