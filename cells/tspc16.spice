* Divide-by-16, self-biased input stage and four TSPC toggle stages
.subckt tspc16 inp inn out vdd vss

* Local supply
* Every stage up to the last toggle runs from vlocal, because clock feedthrough kicks the
* floating TSPC nodes 0.2 to 0.35 V past their rails and that overshoot must fit under the 1.95 V
* device limit. A two-diode NMOS clamp sets vlocal, so the rail follows the thresholds and stays
* higher at ss_cold, where the stages are slowest, than a fixed share of vdd would.
* About 900 ohm by the kit's model (300 ohm of head, 600 of body), 1.05 kohm at ss_hot, so the
* load drops 0.2 to 0.3 V at the slow corners
XRfeed vdd vlocal vss sky130_fd_pr__res_high_po w=1 l=1.6
* W/L of 160 a device holds vlocal near 1.6 V at ff_cold and 1.5 V at tt
XDtop vlocal vlocal vclamp vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
XDbottom vclamp vclamp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
* About 1 pF of gate, so a stage 1 edge moves vlocal by about 30 mV
XCdecap vss vlocal vss vss sky130_fd_pr__nfet_01v8 w=12 l=5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=2 mult=2

* Input coupling
XCp inp gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCn inn gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Self-biased gain inverters
* Low-threshold devices. With ss devices at -40 C the standard pair's thresholds sum to nearly the
* 1.56 V local rail, and the free-running divider's 0.42 V differential peak then gave only about
* 0.6 V peak to peak at ap.
* The PMOS is 1.2 um wide so the input still loads the divider with 5.4 fF at tt.
XN1p ap gp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1p ap gp vlocal vlocal sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XR1p ap gp vss sky130_fd_pr__res_xhigh_po w=0.35 l=50
XN1n an gn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1n an gn vlocal vlocal sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XR1n an gn vss sky130_fd_pr__res_xhigh_po w=0.35 l=50

* Second gain inverters
* Low-threshold too, so that a small swing at ap overturns the cross-coupled pair
XN2p bp ap vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2p bp ap vlocal vlocal sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2n bn an vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2n bn an vlocal vlocal sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cross-coupled pair
* At twice the minimum length, because its hysteresis held bp and bn against the smallest inputs
XN3p bn bp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3p bn bp vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN3n bp bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3n bp bn vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Pre-inverters
* Small, so the clock buffer's Miller kick stays off bp and bn; the dummy balances their loads.
* clkb is taken from bn, so clk still rises on the falling input as before.
XN7p clkb bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP7p clkb bn vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN7n clkdummy bp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP7n clkdummy bp vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Clock buffer
XN4p clk clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4p clk clkb vlocal vlocal sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Toggle stage 1, clocked by clk
XS1P1 u1 q1 vlocal vlocal sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XS1P2 x1 clk u1 vlocal sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XS1N1 x1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS1P3 y1 clk vlocal vlocal sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XS1N2 y1 x1 v1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS1N3 v1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS1P4 q1 y1 vlocal vlocal sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XS1N4 q1 clk w1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS1N5 w1 y1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Toggle stage 2, clocked by q1
XS2P1 u2 q2 vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS2P2 x2 q1 u2 vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS2N1 x2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2P3 y2 q1 vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS2N2 y2 x2 v2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2N3 v2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2P4 q2 y2 vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS2N4 q2 q1 w2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2N5 w2 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Toggle stage 3, clocked by q2
XS3P1 u3 q3 vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS3P2 x3 q2 u3 vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS3N1 x3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3P3 y3 q2 vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS3N2 y3 x3 v3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3N3 v3 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3P4 q3 y3 vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS3N4 q3 q2 w3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3N5 w3 y3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Toggle stage 4, clocked by q3
XS4P1 u4 q4 vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS4P2 x4 q3 u4 vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS4N1 x4 q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4P3 y4 q3 vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS4N2 y4 x4 v4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4N3 v4 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4P4 q4 y4 vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS4N4 q4 q3 w4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4N5 w4 y4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Output buffer
* On vdd for the detector's input. With q4 high at vlocal, XP5 sees 0.3 to 0.45 V of gate
* drive, under its threshold except with ff devices at 125 C, where it leaks 7 to 17 uA
XN5 outb q4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP5 outb q4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN6 out outb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.73 as=0.73 pd=6.16 ps=6.16
XP6 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16

* Wire load
Cw_vlocal vlocal vss 4f
Cw_vclamp vclamp vss 1f
Cw_inp inp vss 2f
Cw_inn inn vss 2f
Cw_gp gp vss 1f
Cw_gn gn vss 1f
Cw_ap ap vss 1f
Cw_an an vss 1f
Cw_bp bp vss 2f
Cw_bn bn vss 2f
Cw_clk clk vss 2f
Cw_clkb clkb vss 1f
Cw_clkdummy clkdummy vss 1f
Cw_x1 x1 vss 1f
Cw_y1 y1 vss 1f
Cw_q1 q1 vss 2f
Cw_x2 x2 vss 1f
Cw_y2 y2 vss 1f
Cw_q2 q2 vss 2f
Cw_x3 x3 vss 1f
Cw_y3 y3 vss 1f
Cw_q3 q3 vss 2f
Cw_x4 x4 vss 1f
Cw_y4 y4 vss 1f
Cw_q4 q4 vss 2f
Cw_outb outb vss 1f
Cw_out out vss 2f
.ends tspc16
