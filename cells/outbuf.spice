* CML clock buffer from the tank to the converter clock input
.subckt outbuf inp inn ibias outp outn vdd vss

* Input coupling
* About 150 fF against some 40 fF of gate keeps the tank load near 25 fF a side
XCip inp gatep sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
XCin inn gaten sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6

* Gate bias near 1.1 V, about 20 uA
XRvt vdd vgate vss sky130_fd_pr__res_xhigh_po w=0.69 l=12
XRvb vgate vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=20
XRgp gatep vgate vss sky130_fd_pr__res_xhigh_po w=0.69 l=10
XRgn gaten vgate vss sky130_fd_pr__res_xhigh_po w=0.69 l=10

* Tail mirror, 20 uA in, 4 mA out
* LVT leaves the tail headroom under a 1.1 V gate bias and keeps ibias near 0.71 V
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 m=214 mult=214 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Differential pair
XM1 outn gatep tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XM2 outp gaten tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32

* Loads, about 150 ohm
XRlp vdd outp vss sky130_fd_pr__res_high_po w=6 l=1.5
XRln vdd outn vss sky130_fd_pr__res_high_po w=6 l=1.5

* Wire load
Cw_gatep gatep vss 2f
Cw_gaten gaten vss 2f
Cw_vgate vgate vss 4f
Cw_ibias ibias vss 5f
Cw_tail tail vss 5f
Cw_outp outp vss 5f
Cw_outn outn vss 5f
.ends outbuf
