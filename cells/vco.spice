* NMOS cross-coupled LC oscillator core, split varactor and 3-bit capacitor bank
.subckt vco tankp tankn vctrl b0 b1 b2 en bias_en ibias vdd vss

* Enable inverter
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Tail mirror reference
* LVT keeps the ibias pin near 0.73 V, well under the 1.0 V the bias mirror needs
XMref ibias ibias ref_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Made wide so its drop stays near 1 mV. When off it lets ibias float up, so the bias current stops too
XMrefen ref_source en vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMgaten ibias en mirror vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgatep ibias enb mirror vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff mirror enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tail, 40 units always on
* The fixed part stays below what any corner needs, so the amplitude loop below always holds control
XMtail tail mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 m=40 mult=40 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Band-switched tail units, 5 a band step
* The tank's parallel resistance falls with frequency, so each lower band gets 5 more units, binary
* weighted like the bank
XMtail0 tail_unit0 mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtails0 tail bank_on0 tail_unit0 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMtail1 tail_unit1 mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtails1 tail bank_on1 tail_unit1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMtail2 tail_unit2 mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 m=20 mult=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtails2 tail bank_on2 tail_unit2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* Amplitude loop
* The PTAT reference follows the poly resistor, while the tank's loss rises with the varactor well
* resistance and the MIM capacitance, so no mix of the bias outputs holds the swing at every crossing.
* The loop measures the swing and takes back tail current above a threshold. It has no integrator:
* the tank's envelope is its only slow pole, so it settles within about 15 ns of start-up

* Peak detector, AC-coupled followers
* The gates sit at vvar2 and the replica's at vvar3, so the threshold is a fixed share of vdd
* and not a device voltage. The gates reach 1.89 V at ff_cold
XCdetp tankp det_gatep sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCdetn tankn det_gaten sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRdetp det_gatep vvar2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=15
XRdetn det_gaten vvar2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=15
XMdetp vdd det_gatep peak vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdetn vdd det_gaten peak vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Small hold capacitor. A larger one holds the start-up overshoot and the loop rings for 10 ns
XCpeak peak vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMpeaksink peak mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Replica follower
* Narrower than a detector device at the same current, which sets the threshold near 1.15 V at tt
XMrep vdd vvar3 level vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMrepsink level mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XClevel level vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Controlled current, one ibias
XMagcsrc agc_pgate mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMagcpd agc_pgate agc_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMagcpo agc_gate agc_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Comparator, two ibias
* Twice the controlled current, so a swing above the threshold can take all of it
XMcmptail cmp_tail mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcmpp agc_gate peak cmp_tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
XMcmpl vdd level cmp_tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64

* Controlled tail, 120 units at most
* Short devices keep the gate node fast. Their accuracy does not matter inside the loop
XMagcd agc_gate agc_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMagc tail agc_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 nf=1 m=120 mult=120 ad=0.348 as=0.348 pd=2.98 ps=2.98

* Cross-coupled pair
* Wide for full current steering at 0.9 V swing in the slow corner. Its capacitance replaces fixed MIM
XM1 tankp tankn tail vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96
XM2 tankn tankp tail vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96

* Bias ladder, about 11 uA
* Taps sit at 1.55, 1.10 and 0.65 V for the varactor gates and 0.55 V for the bank nodes.
* The ladder runs from bias_en, not en. The varactor gates and bank nodes settle over microseconds
* through their feed resistors, and they must sit at their taps before the first band count
XRL1 vdd vvar3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=7.2
XRL2 vvar3 vvar2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=13
XRL3 vvar2 vvar1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=13
XRL4 vvar1 vmid vss sky130_fd_pr__res_xhigh_po w=0.69 l=2.9
XRL5 vmid ladder_bottom vss sky130_fd_pr__res_xhigh_po w=0.69 l=15.9
XMlad ladder_bottom bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Varactor coupling
* About 5.4 pF each, four times the varactor, so most of the tank swing reaches the gate
XCp1 tankp varp1 sky130_fd_pr__cap_mim_m3_1 w=52 l=52
XCp2 tankp varp2 sky130_fd_pr__cap_mim_m3_1 w=52 l=52
XCp3 tankp varp3 sky130_fd_pr__cap_mim_m3_1 w=52 l=52
XCn1 tankn varn1 sky130_fd_pr__cap_mim_m3_1 w=52 l=52
XCn2 tankn varn2 sky130_fd_pr__cap_mim_m3_1 w=52 l=52
XCn3 tankn varn3 sky130_fd_pr__cap_mim_m3_1 w=52 l=52

* Varactors, three pieces a side
* Small HVT fingers (w = 4, l = 0.5) keep the varactor Q near 20. LVT of this size has Q near 5
* The nwell terminal takes the control voltage, so capacitance falls and frequency rises with it
XVp1 varp1 well vss sky130_fd_pr__cap_var_hvt w=4 l=0.5 m=78
XVp2 varp2 well vss sky130_fd_pr__cap_var_hvt w=4 l=0.5 m=78
XVp3 varp3 well vss sky130_fd_pr__cap_var_hvt w=4 l=0.5 m=78
XVn1 varn1 well vss sky130_fd_pr__cap_var_hvt w=4 l=0.5 m=78
XVn2 varn2 well vss sky130_fd_pr__cap_var_hvt w=4 l=0.5 m=78
XVn3 varn3 well vss sky130_fd_pr__cap_var_hvt w=4 l=0.5 m=78
XRp1 varp1 vvar1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=15
XRp2 varp2 vvar2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=15
XRp3 varp3 vvar3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=15
XRn1 varn1 vvar1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=15
XRn2 varn2 vvar2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=15
XRn3 varn3 vvar3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=15

* Well feed and control-pin decoupling
* The varactors' common-mode charge puts 40 to 85 mV at twice the tank frequency on the wells.
* 2 to 5 pF on the wells themselves raised that ripple in the lower bands, and 10 pF would cost
* about 15 degrees of margin, so the wells are fed through 500 ohm and the pin is decoupled. The
* control line keeps under a tenth of the ripple
XRwell vctrl well vss sky130_fd_pr__res_high_po w=2 l=1.85
* 1 pF. Each pF on the pin costs about 1.5 degrees of margin beside the wells' 2.5, so it stays
* at most 4 pF
XCpin vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Fixed tank capacitance
XCfix tankp tankn sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3

* Band switch drivers, a set bit turns its switch off
XMb0p bank_on0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb0n bank_on0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb1p bank_on1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1n bank_on1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMb2p bank_on2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2n bank_on2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Capacitor bank, binary weighted
* The 60 um switch per unit gives about 12 ohm, which keeps the bank Q above 60 at 1.3 GHz
XCb0p tankp bankp0 sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8 m=1 mult=1
XCb0n tankn bankn0 sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8 m=1 mult=1
XMs0 bankp0 bank_on0 bankn0 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 m=1 mult=1 ad=17.4 as=17.4 pd=126.96 ps=126.96
XCb1p tankp bankp1 sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8 m=2 mult=2
XCb1n tankn bankn1 sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8 m=2 mult=2
XMs1 bankp1 bank_on1 bankn1 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 m=2 mult=2 ad=17.4 as=17.4 pd=126.96 ps=126.96
XCb2p tankp bankp2 sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8 m=4 mult=4
XCb2n tankn bankn2 sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8 m=4 mult=4
XMs2 bankp2 bank_on2 bankn2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 m=4 mult=4 ad=17.4 as=17.4 pd=126.96 ps=126.96

* Bank node bias
* At 0.55 V an off node swinging about 0.7 V neither forward-biases its junction nor turns the
* switch on, and an on switch still gets 1.25 V of gate drive
XRb0p bankp0 vmid vss sky130_fd_pr__res_xhigh_po w=0.69 l=15
XRb0n bankn0 vmid vss sky130_fd_pr__res_xhigh_po w=0.69 l=15
XRb1p bankp1 vmid vss sky130_fd_pr__res_xhigh_po w=0.69 l=15
XRb1n bankn1 vmid vss sky130_fd_pr__res_xhigh_po w=0.69 l=15
XRb2p bankp2 vmid vss sky130_fd_pr__res_xhigh_po w=0.69 l=15
XRb2n bankn2 vmid vss sky130_fd_pr__res_xhigh_po w=0.69 l=15

* Wire load
Cw_tankp tankp vss 40f
Cw_tankn tankn vss 40f
Cw_tail tail vss 10f
Cw_tail_unit0 tail_unit0 vss 1f
Cw_tail_unit1 tail_unit1 vss 2f
Cw_tail_unit2 tail_unit2 vss 2f
Cw_mirror mirror vss 10f
Cw_ibias ibias vss 5f
Cw_ref_source ref_source vss 1f
Cw_det_gatep det_gatep vss 2f
Cw_det_gaten det_gaten vss 2f
Cw_peak peak vss 2f
Cw_level level vss 2f
Cw_agc_pgate agc_pgate vss 2f
Cw_agc_gate agc_gate vss 5f
Cw_cmp_tail cmp_tail vss 3f
Cw_enb enb vss 4f
Cw_vctrl vctrl vss 4f
Cw_well well vss 16f
Cw_varp1 varp1 vss 4f
Cw_varp2 varp2 vss 4f
Cw_varp3 varp3 vss 4f
Cw_varn1 varn1 vss 4f
Cw_varn2 varn2 vss 4f
Cw_varn3 varn3 vss 4f
Cw_vvar1 vvar1 vss 6f
Cw_vvar2 vvar2 vss 6f
Cw_vvar3 vvar3 vss 6f
Cw_vmid vmid vss 10f
Cw_ladder_bottom ladder_bottom vss 1f
Cw_bias_en bias_en vss 2f
Cw_bank_on0 bank_on0 vss 4f
Cw_bank_on1 bank_on1 vss 6f
Cw_bank_on2 bank_on2 vss 10f
Cw_bankp0 bankp0 vss 3f
Cw_bankn0 bankn0 vss 3f
Cw_bankp1 bankp1 vss 4f
Cw_bankn1 bankn1 vss 4f
Cw_bankp2 bankp2 vss 6f
Cw_bankn2 bankn2 vss 6f
.ends vco
