* Current-steering charge pump, 0.9 mA, dummy leg held at the output by a class-AB follower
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
* About 13 kohm against the source gates (near 65 pF each side) puts the corner near
* 200 kHz, so reference-side noise, mirrored 45-fold, stays out of the loop band.
XRfilter_n ibias vbias_n vss sky130_fd_pr__res_xhigh_po w=1.41 l=9
XRfilter_p vbias_p_ref vbias_p vss sky130_fd_pr__res_xhigh_po w=1.41 l=9

* Pump sources, 45 units each
* The switches stay sized for 90 units. Near lock the net charge rises 1.3 to 1.6 times as
* fast as the DC current (switching charge of the source drains that grows with the
* pulse width), so the unit count is halved to put the loop's crossover back in range.
XMdown down_source vbias_n vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 m=45 mult=45 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMup up_source vbias_p vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=4 m=45 mult=45 ad=23.2 as=23.2 pd=162.32 ps=162.32

* Steering switches
* The on level of each switch gate is a cascode rail, not the supply, so the switches
* act as cascodes and hold the source drains near 0.3 V over most of the output range.
XMdown_out out gate_down_out down_source vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18 ad=26.1 as=26.1 pd=190.44 ps=190.44
XMdown_dummy dummy gate_down_dummy down_source vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=18 ad=26.1 as=26.1 pd=190.44 ps=190.44
XMup_out out gate_up_out up_source vdd sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=36 ad=52.2 as=52.2 pd=380.88 ps=380.88
XMup_dummy dummy gate_up_dummy up_source vdd sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=36 ad=52.2 as=52.2 pd=380.88 ps=380.88

* Cascode rails
* Each rail is a diode-connected copy of its switch standing on a resistor, which sets
* 0.3 V across the pump source. The switch drivers charge their gates from the rails
* every cycle (near 50 uA on cascode_p at 47 MHz), and a rail can only sink or only
* source that with its bias, so a 20 uA rail drifted 0.3 V and starved the sources
* under a sustained offset. The rails run at 120 uA (cascode_n) and 240 uA
* (cascode_p), which holds each within 30 mV of its idle level.
XMrail_n_source cascode_n vbias_p_ref vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=4 m=6 mult=6 ad=23.2 as=23.2 pd=162.32 ps=162.32
XMrail_n cascode_n cascode_n rail_n_foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRrail_n rail_n_foot vss vss sky130_fd_pr__res_high_po w=1 l=45 m=6 mult=6
* 16 pF holds the rail within about 10 mV while a switch gate charges from it
XCrail_n cascode_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9 mult=9
* Start-up
* The reference leg and this rail hold each other up, and after a supply ramp the pump
* could rest off for 35 us or more. The kick lifts the rail while ibias is present and
* vbias_p_ref is still at vdd. In operation the sense device, a quarter of the up
* reference, outweighs the hold device, an eighth of the down one, so start_gate sits
* near vdd and the kick is off.
XMstart_sense start_gate vbias_p_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMstart_hold start_gate ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMstart_kick cascode_n start_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrail_p_source cascode_p ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 m=12 mult=12 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMrail_p cascode_p cascode_p rail_p_head vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRrail_p vdd rail_p_head vss sky130_fd_pr__res_high_po w=1 l=55 m=12 mult=12
XCrail_p vdd cascode_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9 mult=9

* Hold inverter
XMhold_inv_n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhold_inv_p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Switch drivers
* Each PFD pin drives one small gate that also folds in hold, then one inverter run
* from a cascode rail, so every path has the same two stages. Both stages are skewed
* so a switch turns on faster than its partner turns off, which keeps the source
* drain from collapsing at each edge. The skew was set for zero net charge at a
* 250 ps overlap, out at 0.85 V.
* At 3 um this pull-up turned the down output switch off 130 ps after the up one with ss
* devices at 1.71 V and -40 C. At 0.4 V out the down switches are in triode and the dummy sits
* 80 mV low at that edge, so the late turn-off drew charge from out into the dummy leg (54 ps).
* While hold is asserted up and dn rest low and the stack nodes under them float, so holdb's
* fall kicked them 0.15 V under ground. A narrow restore lifts each to vdd while holdb is low.
XMdno_p1 pre_down_out dn vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMdno_p2 pre_down_out holdb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMdno_n1 pre_down_out dn dno_mid vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XMdno_n2 dno_mid holdb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XMdno_restore dno_mid holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnd_p1 dnd_mid dnb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMdnd_p2 pre_down_dummy hold dnd_mid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMdnd_n1 pre_down_dummy dnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdnd_n2 pre_down_dummy hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMupo_p1 upo_mid upb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMupo_p2 pre_up_out hold upo_mid vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* The narrow pull-downs here time the up output switch's turn-off against the dummy's
* turn-on. At 2 um the up source drain rose in the gap and added 80 fC a cycle.
XMupo_n1 pre_up_out upb vss vss sky130_fd_pr__nfet_01v8 w=1.45 l=0.15 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMupo_n2 pre_up_out hold vss vss sky130_fd_pr__nfet_01v8 w=1.45 l=0.15 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
XMupd_p1 pre_up_dummy up vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMupd_p2 pre_up_dummy holdb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMupd_n1 pre_up_dummy up upd_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMupd_n2 upd_mid holdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMupd_restore upd_mid holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Down switch gates, vss to cascode_n
XMdrv_do_p gate_down_out pre_down_out cascode_n vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=16 ad=20.88 as=20.88 pd=153.3 ps=153.3
XMdrv_do_n gate_down_out pre_down_out vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=2.61 as=2.61 pd=19.16 ps=19.16
XMdrv_dd_p gate_down_dummy pre_down_dummy cascode_n vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=16 ad=20.88 as=20.88 pd=153.3 ps=153.3
XMdrv_dd_n gate_down_dummy pre_down_dummy vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=2.61 as=2.61 pd=19.16 ps=19.16

* Up switch gates, cascode_p to vdd
XMdrv_uo_p gate_up_out pre_up_out vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=5.22 as=5.22 pd=38.32 ps=38.32
XMdrv_uo_n gate_up_out pre_up_out cascode_p vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=10 ad=13.05 as=13.05 pd=95.8 ps=95.8
XMdrv_ud_p gate_up_dummy pre_up_dummy vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=5.22 as=5.22 pd=38.32 ps=38.32
XMdrv_ud_n gate_up_dummy pre_up_dummy cascode_p vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=10 ad=13.05 as=13.05 pd=95.8 ps=95.8

* Hold level and gate
* The divider is five of the first cut's 9.6 kohm units in parallel, about 1.9 kohm, so that with
* the switch and R2 the line comes back from a rail against C2 with about 1 us (the first cut
* took 4 us at ss_hot). It draws about 230 uA, so it runs only while hold is asserted, and vmid
* floats otherwise, which leaves the open switch nothing to leak into.
* Header and footer are wide enough, and in about the ratio of the two resistors, to keep the
* level within 1 mV of the first cut's 0.4716 of vdd at every corner and crossing.
XMvmid_head vmid_top holdb vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=0.15 nf=32 ad=55.68 as=55.68 pd=402.56 ps=402.56
XRvmid_top vmid_top vmid vss sky130_fd_pr__res_high_po w=1 l=64 m=5 mult=5
XRvmid_bottom vmid vmid_foot vss sky130_fd_pr__res_high_po w=1 l=57 m=5 mult=5
XMvmid_foot vmid_foot hold vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=14.5 as=14.5 pd=105.8 ps=105.8
* Near 0.85 V at 1.71 V and -40 C a regular-Vt pair hardly conducts (the line stayed 210 mV high
* at ss_cold), so the NMOS is low-Vt
XMhold_n out hold vmid vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMhold_p out holdb vmid vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* Follower input pairs
* Near 0.4 V the PMOS pair alone sets the dummy's offset from out, which the triode down switches
* turn into charge, so it is 40 by 1 um. At 20 by 0.5 um one mismatch sample read 50.9 ps there.
XMamp_n1 fold_a dummy tail_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMamp_n2 fold_b out tail_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMamp_tail_n tail_n ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMamp_p1 sink_a dummy tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMamp_p2 sink_b out tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
* The PMOS pair alone works near 0.4 V, and its tail is all the current that pulls the drive
* nodes back after the dummy leg has carried a long pulse, so it runs at 40 uA
XMamp_tail_p tail_p vbias_p_ref vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=4 m=2 mult=2 ad=23.2 as=23.2 pd=162.32 ps=162.32

* Follower folded cascode
XMamp_fold_a fold_a vbias_p_ref vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=6 ad=34.8 as=34.8 pd=243.48 ps=243.48
XMamp_fold_b fold_b vbias_p_ref vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=6 ad=34.8 as=34.8 pd=243.48 ps=243.48
XMamp_pcas_a mirror_top cascode_p fold_a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMamp_pcas_b drive_p cascode_p fold_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMamp_ncas_a amp_mirror cascode_n sink_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMamp_ncas_b drive_n cascode_n sink_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMamp_mirror_a sink_a amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMamp_mirror_b sink_b amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Class-AB control
* A floating pair splits each output branch into two gate nodes. The mirror branch gets the
* same pair so both branches sit at the same voltages.
XMfloat_pa amp_mirror class_p mirror_top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfloat_na mirror_top class_n amp_mirror vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfloat_pb drive_n class_p drive_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfloat_nb drive_p class_n drive_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Floating gate levels, two diodes each at 10 uA
* The outer diode is one fifth of an output device, which sets the output stage's idle current.
XMlevel_n_source class_n vbias_p_ref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMlevel_n_upper class_n class_n level_n_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlevel_n_lower level_n_mid level_n_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlevel_p_upper level_p_mid level_p_mid vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMlevel_p_lower class_p class_p level_p_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlevel_p_source class_p ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* Follower output stage
* Each side carries the whole pump current into or out of the dummy leg during a long
* acquisition pulse. At 25/10 um, after carrying 0.9 mA at 0.4 V, drive_p took 25 ns to
* come back from 1.50 V and the dummy leg sat 60 to 170 mV under the output meanwhile, so
* the devices are four times that.
XMamp_drive dummy drive_p vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=5 m=4 mult=4 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMamp_sink dummy drive_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 m=4 mult=4 ad=2.9 as=2.9 pd=22.9 ps=22.9
XCamp_miller_p drive_p zero_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRamp_zero_p zero_p dummy vss sky130_fd_pr__res_high_po w=2 l=4
XCamp_miller_n drive_n zero_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRamp_zero_n zero_n dummy vss sky130_fd_pr__res_high_po w=2 l=4

* Wire load
Cw_out out vss 20f
Cw_dummy dummy vss 20f
Cw_up_source up_source vss 20f
Cw_down_source down_source vss 20f
Cw_gate_up_out gate_up_out vss 6f
Cw_gate_up_dummy gate_up_dummy vss 6f
Cw_gate_down_out gate_down_out vss 6f
Cw_gate_down_dummy gate_down_dummy vss 6f
Cw_pre_up_out pre_up_out vss 1f
Cw_pre_up_dummy pre_up_dummy vss 1f
Cw_pre_down_out pre_down_out vss 1f
Cw_pre_down_dummy pre_down_dummy vss 1f
Cw_vbias_n vbias_n vss 30f
Cw_vbias_p vbias_p vss 30f
Cw_vbias_p_ref vbias_p_ref vss 6f
Cw_ibias ibias vss 6f
Cw_cascode_n cascode_n vss 6f
Cw_cascode_p cascode_p vss 6f
Cw_start_gate start_gate vss 2f
Cw_holdb holdb vss 6f
Cw_upd_mid upd_mid vss 1f
Cw_dno_mid dno_mid vss 1f
Cw_vmid vmid vss 4f
Cw_vmid_top vmid_top vss 2f
Cw_vmid_foot vmid_foot vss 2f
Cw_drive_p drive_p vss 2f
Cw_drive_n drive_n vss 2f
Cw_mirror_top mirror_top vss 1f
Cw_class_p class_p vss 2f
Cw_class_n class_n vss 2f
Cw_level_n_mid level_n_mid vss 1f
Cw_level_p_mid level_p_mid vss 1f
Cw_amp_mirror amp_mirror vss 2f
.ends chargepump
