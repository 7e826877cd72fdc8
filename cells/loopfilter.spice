* Third-order passive loop filter
.subckt loopfilter in vctrl vss

* Shunt capacitor
* Only 0.2 pF, because the pump output adds about 0.25 pF and the oscillator's control input
* 5 to 6 pF (about 1 pF on its pin and the varactor wells behind 500 ohm), all of which sits
* across C1 at crossover.
XC1 in vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Zero, 1.75 kohm and 250 pF
* The zero sits near 360 kHz, seven to ten times below the 2.6 to 3.5 MHz crossover that the
* pump's gain near lock gives. R2 is kept low so the pole that it makes with the oscillator's
* load stays near 13 MHz at the largest load.
XR2 in zero vss sky130_fd_pr__res_high_po w=2 l=9.55
XC2 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=137 mult=137

* Third pole, 500 ohm and 0.5 pF
* The oscillator's own control capacitance is most of C3, so the pole falls from 86 MHz at
* the smallest load to 48 MHz at the largest.
XR3 in vctrl vss sky130_fd_pr__res_high_po w=2 l=1.85
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* Wire load
Cw_in in vss 4f
Cw_zero zero vss 40f
Cw_vctrl vctrl vss 4f
.ends loopfilter
