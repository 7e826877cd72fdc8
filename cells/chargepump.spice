* Current-steering charge pump, 400 uA, dummy leg held at the output by a follower
.subckt chargepump up upb dn dnb ibias hold vmid out vdd vss

* Reference input, 20 uA
* The small device on top copies the switch that cascodes each pump source, so the
* reference sees the same drain voltage as the sources (about 0.3 V).
XMref_cascode ibias cascode_n ref_n_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref ref_n_drain ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* Up reference, copied from the down side
XMcopy copy_drain ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMcopy_cascode vbias_p_ref cascode_n copy_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMref_p ref_p_drain vbias_p_ref vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32
XMref_p_cascode vbias_p_ref cascode_p ref_p_drain vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Source gate filters
* About 60 kohm against the source gates (near 30 pF each side) puts the corner near
* 100 kHz, so reference-side noise, mirrored twentyfold, stays out of the loop band.
XRfilter_n ibias vbias_n vss sky130_fd_pr__res_xhigh_po w=1.41 l=40
XRfilter_p vbias_p_ref vbias_p vss sky130_fd_pr__res_xhigh_po w=1.41 l=40

* Pump sources, twenty units each
XMdown down_source vbias_n vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 m=20 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMup up_source vbias_p vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=4 m=20 ad=23.2 as=23.2 pd=162.32 ps=162.32

* Steering switches
* The on level of each switch gate is a cascode rail, not the supply, so the switches
* act as cascodes and hold the source drains near 0.3 V over most of the output range.
XMdown_out out gate_down_out down_source vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMdown_dummy dummy gate_down_dummy down_source vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMup_out out gate_up_out up_source vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMup_dummy dummy gate_up_dummy up_source vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64

* Cascode rails
* Each rail is a diode-connected copy of its switch at one twentieth of the width and
* current, standing on 15 kohm, which sets 0.3 V across the pump source.
XMrail_n_source cascode_n vbias_p_ref vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32
XMrail_n cascode_n cascode_n rail_n_foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRrail_n rail_n_foot vss vss sky130_fd_pr__res_high_po w=1 l=45
XCrail_n cascode_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
* Start-up. The reference and this rail hold each other up, so with no current in either
* they can rest off. A 0.42/20 um pull-up gives under 1 uA, enough to lift the rail to
* a threshold, and shifts the running rail by a few mV.
XMstart_n cascode_n vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrail_p_source cascode_p ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMrail_p cascode_p cascode_p rail_p_head vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRrail_p vdd rail_p_head vss sky130_fd_pr__res_high_po w=1 l=55
XCrail_p vdd cascode_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3

* Hold inverter
XMhold_inv_n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhold_inv_p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Switch drivers
* Each PFD pin drives one small gate that also folds in hold, then one inverter run
* from a cascode rail, so every path has the same two stages. Both stages are skewed
* so a switch turns on faster than its partner turns off, which keeps the source
* drain from collapsing at each edge. The skew was set for zero net charge at a
* 250 ps overlap, out at 0.85 V.
XMdno_p1 pre_down_out dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMdno_p2 pre_down_out holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMdno_n1 pre_down_out dn dno_mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdno_n2 dno_mid holdb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdnd_p1 dnd_mid dnb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdnd_p2 pre_down_dummy hold dnd_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdnd_n1 pre_down_dummy dnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdnd_n2 pre_down_dummy hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMupo_p1 upo_mid upb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMupo_p2 pre_up_out hold upo_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMupo_n1 pre_up_out upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupo_n2 pre_up_out hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMupd_p1 pre_up_dummy up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMupd_p2 pre_up_dummy holdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMupd_n1 pre_up_dummy up upd_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMupd_n2 upd_mid holdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Down switch gates, vss to cascode_n
XMdrv_do_p gate_down_out pre_down_out cascode_n vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMdrv_do_n gate_down_out pre_down_out vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdrv_dd_p gate_down_dummy pre_down_dummy cascode_n vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMdrv_dd_n gate_down_dummy pre_down_dummy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Up switch gates, cascode_p to vdd
XMdrv_uo_p gate_up_out pre_up_out vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdrv_uo_n gate_up_out pre_up_out cascode_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMdrv_ud_p gate_up_dummy pre_up_dummy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdrv_ud_n gate_up_dummy pre_up_dummy cascode_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* Hold level and gate
XRvmid_top vdd vmid vss sky130_fd_pr__res_high_po w=1 l=64
XRvmid_bottom vmid vss vss sky130_fd_pr__res_high_po w=1 l=57
XMhold_n out hold vmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhold_p out holdb vmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Follower input pairs
XMamp_n1 fold_a dummy tail_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMamp_n2 fold_b out tail_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMamp_tail_n tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMamp_p1 sink_a dummy tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMamp_p2 sink_b out tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMamp_tail_p tail_p vbias_p_ref vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32

* Follower folded cascode
XMamp_fold_a fold_a vbias_p_ref vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=6 ad=34.8 as=34.8 pd=243.48 ps=243.48
XMamp_fold_b fold_b vbias_p_ref vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=6 ad=34.8 as=34.8 pd=243.48 ps=243.48
XMamp_pcas_a amp_mirror cascode_p fold_a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMamp_pcas_b amp_first cascode_p fold_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMamp_ncas_a amp_mirror cascode_n sink_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMamp_ncas_b amp_first cascode_n sink_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMamp_mirror_a sink_a amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMamp_mirror_b sink_b amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Follower output stage
* The sink carries about 400 uA so the dummy leg can take the full pump current
* in either direction during long acquisition pulses.
XMamp_drive dummy amp_first vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.3 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMamp_sink dummy ibias vss vss sky130_fd_pr__nfet_01v8 w=420 l=1 nf=14 ad=121.8 as=121.8 pd=848.12 ps=848.12
XCamp_miller amp_first amp_zero sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRamp_zero amp_zero dummy vss sky130_fd_pr__res_high_po w=2 l=4

* Wire load
Cw_out out vss 8f
Cw_dummy dummy vss 8f
Cw_up_source up_source vss 6f
Cw_down_source down_source vss 6f
Cw_gate_up_out gate_up_out vss 2f
Cw_gate_up_dummy gate_up_dummy vss 2f
Cw_gate_down_out gate_down_out vss 2f
Cw_gate_down_dummy gate_down_dummy vss 2f
Cw_pre_up_out pre_up_out vss 1f
Cw_pre_up_dummy pre_up_dummy vss 1f
Cw_pre_down_out pre_down_out vss 1f
Cw_pre_down_dummy pre_down_dummy vss 1f
Cw_vbias_n vbias_n vss 10f
Cw_vbias_p vbias_p vss 10f
Cw_vbias_p_ref vbias_p_ref vss 6f
Cw_ibias ibias vss 6f
Cw_cascode_n cascode_n vss 6f
Cw_cascode_p cascode_p vss 6f
Cw_holdb holdb vss 3f
Cw_vmid vmid vss 4f
Cw_amp_first amp_first vss 2f
Cw_amp_mirror amp_mirror vss 2f
.ends chargepump
