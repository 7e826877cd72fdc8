* sahclk top level, joining the blocks
.subckt pll ref pfd_en bias_en vco_en inj_en hold b0 b1 b2 t0 t1 t2 t3 t4 t5 clkp clkn fb phase_ok pump_out vctrl vdd vss

* Bias
Xbias bias_en iref_cp iref_vco iref_ilfd iref_buf vdd vss bias

* Detector, pump and filter
Xpfd ref fb pfd_en up upb dn dnb phase_ok vdd vss pfd
Xpump up upb dn dnb iref_cp hold vmid pump_out vdd vss chargepump
Xfilter pump_out vctrl vss loopfilter

* Oscillator and coil
Xvco tankp tankn vctrl b0 b1 b2 vco_en bias_en iref_vco vdd vss vco
Xcoil tankp tankn vdd coil

* Dividers
Xilfd tankp tankn inj_en t0 t1 t2 t3 t4 t5 iref_ilfd divp divn vdd vss ilfd
Xtspc divp divn fb vdd vss tspc16

* Converter clock
Xbuffer tankp tankn iref_buf clkp clkn vdd vss outbuf

* Routes between blocks, 0.2 fF/um
Cw_tankp tankp vss 20f
Cw_tankn tankn vss 20f
Cw_divp divp vss 10f
Cw_divn divn vss 10f
Cw_fb fb vss 20f
Cw_up up vss 6f
Cw_upb upb vss 6f
Cw_dn dn vss 6f
Cw_dnb dnb vss 6f
Cw_pump_out pump_out vss 10f
Cw_vctrl vctrl vss 20f
Cw_iref_cp iref_cp vss 20f
Cw_iref_vco iref_vco vss 20f
Cw_iref_ilfd iref_ilfd vss 20f
Cw_iref_buf iref_buf vss 20f
.ends pll
