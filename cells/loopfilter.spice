* Third-order passive loop filter
.subckt loopfilter in vctrl vss

* Shunt capacitor
* Kept at 0.3 pF because the pump output adds 0.08 pF and the oscillator's control input
* 3 to 6 pF, all of which sits across C1 at crossover.
XC1 in vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* Zero, 5.5 kohm and 200 pF
* R2 is lower than a plain second-order design gives, so the pole that R2 makes with the
* oscillator's load stays near five times the crossover
XR2 in zero vss sky130_fd_pr__res_high_po w=1 l=15.8
XC2 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=110

* Third pole
* The oscillator's own control capacitance is most of C3, so the filter adds little
XR3 in vctrl vss sky130_fd_pr__res_high_po w=2 l=1.6
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Wire load
Cw_in in vss 4f
Cw_zero zero vss 30f
Cw_vctrl vctrl vss 4f
.ends loopfilter
