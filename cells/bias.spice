* Bias generator: PTAT and Vgs/R cores for the pump, oscillator and buffer, a resistorless core for the divide-by-2
.subckt bias en iref_cp iref_vco iref_ilfd iref_buf vdd vss

* Enable inverter
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PTAT core
XMP1 ptat_ngate ptat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2 ptat_pgate ptat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* W/L = 40 holds the pair near weak inversion at 5 uA, so the resistor sees mostly n*Vt*ln(8) and little mobility
XMN1 ptat_ngate ptat_ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2 ptat_pgate ptat_ngate ptat_res vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 m=128 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRP ptat_res vss vss sky130_fd_pr__res_high_po w=1 l=42.2

* Vgs over R core
* Low-threshold devices leave room for the follower and the PMOS diode at 1.71 V
XMP3 ctat_follow ctat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4 ctat_pgate ctat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMC1 ctat_follow ctat_ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC2 ctat_pgate ctat_follow ctat_ngate vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRC ctat_ngate vss vss sky130_fd_pr__res_high_po w=1 l=283.2
* The follower loop has two poles, so this node is loaded to make its pole dominant
XCC ctat_follow vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Outputs, PTAT and Vgs/R fingers in parallel
* The 2:10 finger split per 20 uA sets the PTAT share that cancels the Vgs slope and the poly temperature coefficient
XMOPCP iref_cp ptat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMOCCP iref_cp ctat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=10 ad=0.87 as=0.87 pd=6.58 ps=6.58
* The oscillator's output is PTAT alone, 49 uA at tt. With the Vgs/R share it fell 15 % at ss_hot and
* rose 18 % at ff_cold, which spread the tank swing past 0.9 to 1.5 V
XMOPVCO iref_vco ptat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=19 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMOILFD iref_ilfd ilfd_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMOPBUF iref_buf ptat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMOCBUF iref_buf ctat_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=10 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Divider core, no resistor
* The divider output comes from its own beta multiplier, in which a triode NMOS takes the place
* of the poly resistor. Its gate is a diode of the same type at the core current, so the current
* goes as mobility times Vt squared and does not follow the poly. Cold and fast, this falls while
* the ring speeds up, and hot and slow it rises.
XMIP1 ilfd_ngate ilfd_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIP2 ilfd_pgate ilfd_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIP3 ilfd_rgate ilfd_pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 nf=1 m=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMIN1 ilfd_ngate ilfd_ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIN2 ilfd_pgate ilfd_ngate ilfd_res vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 m=128 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The current goes as the fourth power of this width, so it is trimmed here
XMIR ilfd_res ilfd_rgate vss vss sky130_fd_pr__nfet_01v8 w=11.5 l=4 nf=1 ad=3.34 as=3.34 pd=24.0 ps=24.0
XMID ilfd_rgate ilfd_rgate vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=17.0 ps=17.0

* Start-up, PTAT core
* The pull-up is poly, not a long PMOS, because on a fast supply ramp the long device's
* channel charge pulled its drain to -2 V as it turned on. The enb switch sits next to the start node
XRS1 vdd ptat_pullup vss sky130_fd_pr__res_xhigh_po w=0.35 l=175
XMS2 ptat_start enb ptat_pullup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3 ptat_start ptat_ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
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
XRIS1 vdd ilfd_pullup vss sky130_fd_pr__res_xhigh_po w=0.35 l=175
XMIS2 ilfd_start enb ilfd_pullup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIS3 ilfd_start ilfd_ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIS4 ilfd_pgate ilfd_start ilfd_ngate vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
