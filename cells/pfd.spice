* Phase-frequency detector with complementary pump drive and lock detector

* Logic gates
.subckt pfd_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends pfd_inv

* Pump drivers. Each output carries 12 to 17 um of pump gates and its 6 fF route. With the
* large inverter there the up pulse of each pair peaked at 1.44 V at ss_hot, and the pump's
* net charge rose at 3.7 mA near zero against 0.78 mA of pump current.
.subckt pfd_inv_out a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=2 ad=0.73 as=0.73 pd=6.2 ps=6.2
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=2 ad=1.46 as=1.46 pd=11.6 ps=11.6
.ends pfd_inv_out

.subckt pfd_inv_large a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends pfd_inv_large

.subckt pfd_nand2 a b y vdd vss
XN1 y   a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2 mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends pfd_nand2

.subckt pfd_nand3 a b c y vdd vss
XN1 y    a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XN2 mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XN3 mid2 c vss  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends pfd_nand3

* Flip-flop output gate, which drives the reset, both output pairs and the lock detector
.subckt pfd_nand2_strong a b y vdd vss
XN1 y   a mid vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.97 as=0.97 pd=7.88 ps=7.88
XN2 mid b vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.97 as=0.97 pd=7.88 ps=7.88
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=2 ad=0.73 as=0.73 pd=6.2 ps=6.2
XP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=2 ad=0.73 as=0.73 pd=6.2 ps=6.2
.ends pfd_nand2_strong

.subckt pfd_inv_driver a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.97 as=0.97 pd=7.88 ps=7.88
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends pfd_inv_driver

* Reset gates skewed towards the edge that ends the pump pulse
.subckt pfd_nand2_fall a b y vdd vss
XN1 y   a mid vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=2 ad=0.73 as=0.73 pd=6.2 ps=6.2
XN2 mid b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=2 ad=0.73 as=0.73 pd=6.2 ps=6.2
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends pfd_nand2_fall

.subckt pfd_nand2_rise a b y vdd vss
XN1 y   a mid vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XN2 mid b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=2 ad=0.73 as=0.73 pd=6.2 ps=6.2
XP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=2 ad=0.73 as=0.73 pd=6.2 ps=6.2
.ends pfd_nand2_rise

.subckt pfd_nand3_strong a b c y vdd vss
XN1 y    a mid1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XN2 mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XN3 mid2 c vss  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
* Wide pull-up on the clear input, which ends the pump pulse
XP3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.97 as=0.97 pd=7.88 ps=7.88
.ends pfd_nand3_strong

* Small on the q input to load the output gate lightly, wide on the clear pull-up
.subckt pfd_nand3_clear a b c y vdd vss
XN1 y    a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XN2 mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XN3 mid2 c vss  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.97 as=0.97 pd=7.88 ps=7.88
.ends pfd_nand3_clear

.subckt pfd_nor2 a b y vdd vss
XN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2 y   b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends pfd_nor2

* Slow inverter for the sampling delay
.subckt pfd_inv_slow a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.7 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends pfd_inv_slow

* Sampling delay, 1.46 ns at tt, 1.93 ns at ss and 1.10 ns at ff from the input pin
.subckt pfd_delay a y vdd vss
X1 a  n1 vdd vss pfd_inv
X2 n1 n2 vdd vss pfd_inv_slow
X3 n2 n3 vdd vss pfd_inv_slow
X4 n3 n4 vdd vss pfd_inv_slow
X5 n4 n5 vdd vss pfd_inv_slow
* Sharpen the slow edge before it clocks a flip-flop
X6 n5 y  vdd vss pfd_inv
Cw_n1 n1 vss 1f
Cw_n2 n2 vss 1f
Cw_n3 n3 vss 1f
Cw_n4 n4 vss 1f
Cw_n5 n5 vss 1f
.ends pfd_delay

* Edge-triggered D flip-flop with asynchronous clear
.subckt pfd_dff d clk clrb q qb vdd vss
* Input latches
X1 s4 s2 s1 vdd vss pfd_nand2
X2 s1 clk clrb s2 vdd vss pfd_nand3_strong
X3 s2 clk s4 s3 vdd vss pfd_nand3
X4 s3 d clrb s4 vdd vss pfd_nand3
* Output latch
X5 s2 qb q vdd vss pfd_nand2_strong
X6 s3 q clrb qb vdd vss pfd_nand3_clear
Cw_s1 s1 vss 1f
Cw_s2 s2 vss 1f
Cw_s3 s3 vss 1f
Cw_s4 s4 vss 1f
Cw_qb qb vss 1f
.ends pfd_dff

* Complementary output pair
.subckt pfd_outpair q out outb vdd vss
* True side, pass gate in place of an inverter
XA1 q a1 vdd vss pfd_inv_large
XTN a1 vdd a2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XTP a1 vss a2 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.97 as=0.97 pd=7.88 ps=7.88
XA3 a2 out vdd vss pfd_inv_out
* Complement side
XB1 q  b1 vdd vss pfd_inv
XB2 b1 b2 vdd vss pfd_inv_large
XB3 b2 outb vdd vss pfd_inv_out
* Weak cross-coupled pair pulls the two crossings together
XKN1 a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKP1 a2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKN2 b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKP2 b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_a1 a1 vss 1f
Cw_a2 a2 vss 1f
Cw_b1 b1 vss 1f
Cw_b2 b2 vss 1f
Cw_out out vss 4f
Cw_outb outb vss 4f
.ends pfd_outpair

.subckt pfd ref fb en up upb dn dnb phase_ok vdd vss
* Input buffers
XIR1 ref    ref_n   vdd vss pfd_inv
XIR2 ref_n  ref_buf vdd vss pfd_inv_large
XIF1 fb     fb_n    vdd vss pfd_inv
XIF2 fb_n   fb_buf  vdd vss pfd_inv_large
XIE1 en     en_n    vdd vss pfd_inv
XIE2 en_n   en_buf  vdd vss pfd_inv

* Detector flip-flops
XFU vdd ref_buf clear_b q_up q_up_b vdd vss pfd_dff
XFD vdd fb_buf  clear_b q_dn q_dn_b vdd vss pfd_dff

* Reset path
* The reset loop's own delay of five gates gives the pump a 235 ps on-time at tt,
* so no separate delay stage is fitted. Its gates are skewed to speed the edge that ends the pulse.
XR1 q_up q_dn both_b vdd vss pfd_nand2_fall
XR2 both_b en_buf reset vdd vss pfd_nand2_rise
XR3 reset clear_b vdd vss pfd_inv_driver

* Outputs to the pump switches
XOU q_up up upb vdd vss pfd_outpair
XOD q_dn dn dnb vdd vss pfd_outpair

* Lock detector
* The samples come from the flip-flop outputs, not from up and dn, to keep the pump loads equal.
XLN q_up q_dn idle vdd vss pfd_nor2
XLDR ref_buf ref_late vdd vss pfd_delay
XLDF fb_buf  fb_late  vdd vss pfd_delay
XLSR idle ref_late en_buf ok_ref ok_ref_b vdd vss pfd_dff
XLSF idle fb_late  en_buf ok_fb  ok_fb_b  vdd vss pfd_dff
XLA ok_ref ok_fb phase_ok_b vdd vss pfd_nand2
XLI phase_ok_b phase_ok vdd vss pfd_inv

* Wire load
Cw_ref_n ref_n vss 1f
Cw_fb_n fb_n vss 1f
Cw_ref_buf ref_buf vss 6f
Cw_fb_buf fb_buf vss 6f
Cw_en_n en_n vss 1f
Cw_en_buf en_buf vss 8f
Cw_q_up q_up vss 4f
Cw_q_dn q_dn vss 4f
Cw_both_b both_b vss 2f
Cw_reset reset vss 2f
Cw_clear_b clear_b vss 6f
Cw_idle idle vss 4f
Cw_ref_late ref_late vss 2f
Cw_fb_late fb_late vss 2f
Cw_ok_ref ok_ref vss 2f
Cw_ok_fb ok_fb vss 2f
Cw_phase_ok_b phase_ok_b vss 1f
Cw_phase_ok phase_ok vss 2f
.ends pfd
