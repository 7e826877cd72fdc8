* Bias generator: PTAT and Vgs/R cores for the pump, oscillator and buffer, a resistorless core for the divide-by-2
.subckt bias en iref_cp iref_vco iref_ilfd iref_buf vdd vss

* Enable inverter
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* At half this width enb fell 71 mV below ground after en rose, with ff devices at 1.89 V, -40 C
* and slow passives, which put 1.96 V across XMEP
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PTAT core
XMP1 ptat_ngate ptat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2 ptat_pgate ptat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* W/L = 40 holds the pair near weak inversion at 5 uA, so the resistor sees mostly n*Vt*ln(8) and little mobility
XMN1 ptat_ngate ptat_ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2 ptat_pgate ptat_ngate ptat_res vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 m=128 mult=128 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRP ptat_res vss vss sky130_fd_pr__res_high_po w=1 l=42.2

* Vgs over R core
* Low-threshold devices leave room for the follower and the PMOS diode at 1.71 V
XMP3 ctat_follow ctat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=4 mult=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4 ctat_pgate ctat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=4 mult=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMC1 ctat_follow ctat_ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC2 ctat_pgate ctat_follow ctat_ngate vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRC ctat_ngate vss vss sky130_fd_pr__res_high_po w=1 l=283.2
* The follower loop has two poles, so this node is loaded to make its pole dominant
XCC ctat_follow vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Outputs, PTAT and Vgs/R fingers in parallel
* The 2:10 finger split per 20 uA sets the PTAT share that cancels the Vgs slope and the poly temperature coefficient
XMOPCP iref_cp ptat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMOCCP iref_cp ctat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=10 mult=10 ad=0.87 as=0.87 pd=6.58 ps=6.58
* The oscillator's output is PTAT alone, 49 uA at tt. With the Vgs/R share it fell 15 % at ss_hot and
* rose 18 % at ff_cold, which spread the tank swing past 0.9 to 1.5 V
XMOPVCO iref_vco ptat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=19 mult=19 ad=0.87 as=0.87 pd=6.58 ps=6.58
* The divider's output takes no Vgs/R share, which follows the poly's spread. Its width puts the
* extracted divider's code 0 at 0.714 GHz with ff devices at 125 C and 1.71 V, 2.7 % under the
* 0.733 GHz that 45.8 MHz needs, and code 63 at 0.783 GHz at ss_hot, 1.9 % over the 0.768 GHz
* that 48.0 MHz needs. The trim spans no more than that between the two
XMOILFD iref_ilfd ilfd_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=2 nf=1 m=6 mult=6 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMOPBUF iref_buf ptat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMOCBUF iref_buf ctat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=10 mult=10 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Divider core, no resistor
* The divider output comes from its own beta multiplier, in which a triode NMOS takes the place
* of the poly resistor. Its gate is a diode of the same type at the core current, so the current
* goes as mobility times Vt squared and does not follow the poly. At these short lengths it is
* 4 to 8 % lower at 125 C than at -40 C, where the long devices it replaced rose 20 to 27 % and the
* ring at a fixed code rose with them. It rises about 9 % from 1.71 to 1.89 V, which offsets the ring's own
* fall with supply. The devices are small so that the core settles within the start-up step.
XMIP1 ilfd_ngate ilfd_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 nf=1 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMIP2 ilfd_pgate ilfd_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 nf=1 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMIP3 ilfd_rgate ilfd_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 nf=1 m=2 mult=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMIN1 ilfd_ngate ilfd_ngate vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 m=16 mult=16 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMIN2 ilfd_pgate ilfd_ngate ilfd_res vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 m=128 mult=128 ad=0.725 as=0.725 pd=5.58 ps=5.58
* The current goes as the fourth power of this width, so it is trimmed here
XMIR ilfd_res ilfd_rgate vss vss sky130_fd_pr__nfet_01v8 w=5.75 l=2 nf=1 ad=1.67 as=1.67 pd=12.5 ps=12.5
XMID ilfd_rgate ilfd_rgate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=9.0 ps=9.0

* Start-up, PTAT core
* The pull-up is poly, not a long PMOS, because on a fast supply ramp the long device's
* channel charge pulled its drain to -2 V as it turned on. The enb switch sits next to the start node
XRS1 vdd ptat_pullup vss sky130_fd_pr__res_xhigh_po w=0.35 l=175
XMS2 ptat_start enb ptat_pullup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3 ptat_start ptat_ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS4 ptat_pgate ptat_start ptat_ngate vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS5 ptat_start enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 50 fF keeps the falling enb edge from kicking the start node below vss
XCSP ptat_start vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Start-up, Vgs over R core
XRS6 vdd ctat_pullup vss sky130_fd_pr__res_xhigh_po w=0.35 l=175
XMS7 ctat_start enb ctat_pullup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS8 ctat_start ctat_ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The kick feeds the resistor node, not vss, because pulling the diode to vss starves the follower into a second stable point
XMS9 ctat_pgate ctat_start ctat_ngate vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS10 ctat_start enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCSC ctat_start vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Start-up, divider core
* The sense device is twice the diode's W/L, so the kick holds until the core carries about
* half the pull-up current. A 1 Mohm pull-up released it at a fifth of the final current,
* and the core crept the rest of the way for 2 us.
XRIS1 vdd ilfd_pullup vss sky130_fd_pr__res_xhigh_po w=0.35 l=60
XMIS2 ilfd_start enb ilfd_pullup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIS3 ilfd_start ilfd_ngate vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 m=16 mult=16 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMIS4 ilfd_pgate ilfd_start ilfd_ngate vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIS5 ilfd_start enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCIS ilfd_start vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Power down
XMD1 ptat_pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 ctat_pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Weak pull-down lets the large PTAT gate fall slowly, so the resistor node is not pulled below vss
XMD3 ptat_ngate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD4 ctat_follow enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMID1 ilfd_pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMID2 ilfd_ngate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMID3 ilfd_rgate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* With XMIR off the source node floated, and the falling gate kicked it to -0.23 V (2.12 V across XMIN2)
XMID4 ilfd_res enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire load
Cw_enb enb vss 4f
Cw_ptat_pgate ptat_pgate vss 30f
Cw_ptat_ngate ptat_ngate vss 15f
Cw_ptat_res ptat_res vss 20f
Cw_ctat_pgate ctat_pgate vss 30f
Cw_ctat_follow ctat_follow vss 5f
Cw_ctat_ngate ctat_ngate vss 15f
Cw_ptat_start ptat_start vss 2f
Cw_ctat_start ctat_start vss 2f
Cw_ptat_pullup ptat_pullup vss 1f
Cw_ctat_pullup ctat_pullup vss 1f
Cw_ilfd_pgate ilfd_pgate vss 20f
Cw_ilfd_ngate ilfd_ngate vss 15f
Cw_ilfd_res ilfd_res vss 10f
Cw_ilfd_rgate ilfd_rgate vss 5f
Cw_ilfd_start ilfd_start vss 2f
Cw_ilfd_pullup ilfd_pullup vss 1f
Cw_iref_cp iref_cp vss 40f
Cw_iref_vco iref_vco vss 40f
Cw_iref_ilfd iref_ilfd vss 40f
Cw_iref_buf iref_buf vss 40f
.ends bias
