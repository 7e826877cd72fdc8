* Behavioural stand-ins for the development loop, one per block, with the blocks' own ports

* Bias: ideal currents into each consumer's diode
.subckt bias_model en iref_cp iref_vco iref_ilfd iref_buf vdd vss
Bcp vdd iref_cp I = 20u * (v(en, vss) > 0.9 ? 1 : 0)
Bvco vdd iref_vco I = 50u * (v(en, vss) > 0.9 ? 1 : 0)
Bilfd vdd iref_ilfd I = 20u * (v(en, vss) > 0.9 ? 1 : 0)
Bbuf vdd iref_buf I = 20u * (v(en, vss) > 0.9 ? 1 : 0)
.ends bias_model

* Detector: two D flip-flops with a 250 ps reset delay
.subckt pfd_model ref fb en up upb dn dnb phase_ok vdd vss
Aref [ref fb en] [dref dfb den] adc_pfd
Ahigh high pullup_pfd
Alow low pulldown_pfd
Aup high dref low reset qup qupb dff_pfd
Adn high dfb low reset qdn qdnb dff_pfd
Aboth [qup qdn] both and_pfd
Aoff den off inv_pfd
Areset [both off] reset or_pfd
Aout [qup qupb qdn qdnb high] [up upb dn dnb phase_ok] dac_pfd
.model adc_pfd adc_bridge (in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model pullup_pfd d_pullup (load=0)
.model pulldown_pfd d_pulldown (load=0)
.model dff_pfd d_dff (clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=20p fall_delay=20p)
.model and_pfd d_and (rise_delay=230p fall_delay=20p)
.model or_pfd d_or (rise_delay=1p fall_delay=1p)
.model inv_pfd d_inverter (rise_delay=1p fall_delay=1p)
.model dac_pfd dac_bridge (out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends pfd_model

* Pump: 400 uA each way, hold ties the output to 0.85 V
.subckt chargepump_model up upb dn dnb ibias hold vmid out vdd vss
Rbias ibias vss 30k
Vmid vmid vss 0.85
Bup vss out I = 400u * (v(up, vss) > 0.9 ? 1 : 0) * (v(hold, vss) < 0.9 ? 1 : 0)
Bdn out vss I = 400u * (v(dn, vss) > 0.9 ? 1 : 0) * (v(hold, vss) < 0.9 ? 1 : 0)
Bhold out vmid I = (v(hold, vss) > 0.9 ? 1m : 1e-12) * v(out, vmid)
.ends chargepump_model

* Oscillator: phase integrator, frequency linear in control and geometric in band
.subckt vco_model tankp tankn vctrl b0 b1 b2 en bias_en ibias vdd vss
Rbias ibias vss 20k
Bband band vss V = (v(b0, vss) > 0.9 ? 1 : 0) + 2 * (v(b1, vss) > 0.9 ? 1 : 0) + 4 * (v(b2, vss) > 0.9 ? 1 : 0)
Bfrequency frequency vss V = (1.30e9 * pow(1.022, v(band, vss)) + 160e6 * (v(vctrl, vss) - 0.4)) * 1e-9
Cphase phase vss 1n
Bphase vss phase I = v(frequency, vss) * (v(en, vss) > 0.9 ? 1 : 0) * (time > 0 ? 1 : 0)
Rleak phase vss 1e15
Btankp tankp vss V = v(vdd, vss) + 0.5 * sin(6.283185307 * v(phase, vss))
Btankn tankn vss V = v(vdd, vss) - 0.5 * sin(6.283185307 * v(phase, vss))
Cvctrl vctrl vss 1p
.ends vco_model

* Divide-by-2: toggle on each rising tank crossing
.subckt ilfd_model injp injn inj_en t0 t1 t2 t3 t4 t5 ibias outp outn vdd vss
Rbias ibias vss 30k
Bdifference difference vss V = v(injp, injn) + 0.9
Ain [difference] [clock] adc_ilfd
Ahigh high pullup_ilfd
Alow low pulldown_ilfd
Atoggle high clock low low q qb tff_ilfd
Aout [q qb] [outp outn] dac_ilfd
.model adc_ilfd adc_bridge (in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model pullup_ilfd d_pullup (load=0)
.model pulldown_ilfd d_pulldown (load=0)
.model tff_ilfd d_tff (clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.model dac_ilfd dac_bridge (out_low=0.6 out_high=1.2 t_rise=80p t_fall=80p)
.ends ilfd_model

* Divide-by-16
.subckt tspc16_model inp inn out vdd vss
Bdifference difference vss V = v(inp, inn) + 0.9
Ain [difference] [clock] adc_tspc
Adivide clock divided divide_tspc
Aout [divided] [out] dac_tspc
.model adc_tspc adc_bridge (in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model divide_tspc d_fdiv (div_factor=16 high_cycles=8 i_count=0 rise_delay=100p fall_delay=100p)
.model dac_tspc dac_bridge (out_low=0 out_high=1.8 t_rise=60p t_fall=60p)
.ends tspc16_model

* Output buffer: input load and resistive outputs
.subckt outbuf_model inp inn ibias outp outn vdd vss
Rbias ibias vss 30k
Cinp inp vss 40f
Cinn inn vss 40f
Routp outp vdd 200
Routn outn vdd 200
.ends outbuf_model

* Filter: ideal parts of the first calculation
.subckt loopfilter_model in vctrl vss
C1 in vss 0.3p
R2 in zero 5.5k
C2 zero vss 200p
R3 in vctrl 460
C3 vctrl vss 0.5p
.ends loopfilter_model
