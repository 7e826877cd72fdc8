* sahclk oscillator bench: LC core, coil and output buffer over bands and control

* Supplies and bias
* The tail and buffer take their currents from the bias cell, so its spread over corners is in the swing
Vdd vdd 0 {vdd}
Vcore vdd vddcore 0
Vbuf vdd vddbuf 0
Xbias vdd iref_cp ibvco iref_ilfd ibbuf vdd 0 bias
XMcp_load iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 nf=1 m=4 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMilfd_load iref_ilfd iref_ilfd 0 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 nf=1 m=4 mult=4 ad=0.812 as=0.812 pd=6.18 ps=6.18

* Controls
* Enable is a wave so that the start from en low can alter it
Ven en 0 PWL(0 {vdd} 1 {vdd})
Vctrl source 0 0.85
* Forces the filter's input in the tuning runs, and stands for the idle pump in the ripple runs
Rsource source control 1m
Cpump control 0 0.25p
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0

* Oscillator, coil and loads
* The filter drives the control input, so the tank's second harmonic there is as in the loop
Xfilter control vctrl 0 loopfilter
xvco tankp tankn vctrl b0 b1 b2 en vdd ibvco vddcore 0 vco
xcoil tankp tankn vddcore coil
Cinjp tankp 0 60f
Cinjn tankn 0 60f
xbuf tankp tankn ibbuf outp outn vddbuf 0 outbuf
Cloadp outp 0 0.25p
Cloadn outn 0 0.25p

* Differential kick for start-up
.ic v(tankp)={vdd+0.01} v(tankn)={vdd-0.01}

.option method=trap

.control
set num_threads=1
op
setplot const
let vsup = op1.v(vdd)

* Every entry starts where no row can accept it, and a failed measure stops the deck
let freq = vector(24) * 0 - 1
let swing = vector(24) * 0 - 1
let bufpp = vector(24) * 0 - 1
let vdevmax = -1
let ivco = -1
let ibuf = -1
let run = 0

* 8 bands by 3 control points, 14 ns each with 50 steps a cycle
foreach band 0 1 2 3 4 5 6 7
  let bit0 = vsup * ($band % 2)
  let bit1 = vsup * (floor($band / 2) % 2)
  let bit2 = vsup * (floor($band / 4) % 2)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  foreach vc 0.4 0.85 1.3
    alter vctrl dc = $vc
    tran 13p 14n 0 13p

* Frequency over 10 cycles after start-up
    let vdiff = v(tankp) - v(tankn)
    let tcycles = -1
    meas tran tcycles trig vdiff val=0 rise=1 td=5n targ vdiff val=0 rise=11 td=5n
    if tcycles > 0
      let freq[run] = 10 / tcycles
    else
      echo "Error: no frequency in band $band at $vc V, the tank has no 11 rising crossings after 5 ns"
      quit
    end
    let vbuf = v(outp) - v(outn)
    let late = time ge 5n
    let swing[run] = vecmax(vdiff * late)
    let bufpp[run] = vecmax(vbuf * late) - vecmin(vbuf * late)

* Device voltages at the band and control extremes
    if ( ($band = 0) | ($band = 7) ) & ( ($vc = 0.4) | ($vc = 1.3) )
      let vpair = vecmax(abs(vdiff))
      let vpds = vecmax(abs(v(tankp) - v(xvco.tail)))
      let vnds = vecmax(abs(v(tankn) - v(xvco.tail)))
      let vtail = vecmax(abs(v(xvco.tail)))
      let vtailg = max(vecmax(abs(v(xvco.mirror) - v(xvco.tail))), vecmax(abs(v(xvco.mirror))))
      let vvar = vecmax(abs(v(xvco.varp1) - v(xvco.well)))
      let vvar = max(vvar, vecmax(abs(v(xvco.varp2) - v(xvco.well))))
      let vvar = max(vvar, vecmax(abs(v(xvco.varp3) - v(xvco.well))))
      let vvar = max(vvar, vecmax(abs(v(xvco.varn2) - v(xvco.well))))
      let vvar = max(vvar, vecmax(abs(v(xvco.varn1) - v(xvco.well))))
      let vvar = max(vvar, vecmax(abs(v(xvco.varn3) - v(xvco.well))))
      let vsw = vecmax(abs(v(xvco.bankp2) - v(xvco.bankn2)))
      let vsw = max(vsw, vecmax(abs(v(xvco.bank_on2) - v(xvco.bankp2))))
      let vsw = max(vsw, vecmax(abs(v(xvco.bank_on2) - v(xvco.bankn2))))
      let vsw = max(vsw, vecmax(abs(v(xvco.bankp0) - v(xvco.bankn0))))
      let vsw = max(vsw, vecmax(abs(v(xvco.bank_on0) - v(xvco.bankp0))))
      let vsw = max(vsw, vecmax(abs(v(xvco.bank_on0) - v(xvco.bankn0))))
      let vdet = max(vecmax(abs(v(vddcore) - v(xvco.det_gatep))), vecmax(abs(v(xvco.det_gatep) - v(xvco.peak))))
      let vdet = max(vdet, max(vecmax(abs(v(vddcore) - v(xvco.det_gaten))), vecmax(abs(v(xvco.det_gaten) - v(xvco.peak)))))
      let vdet = max(vdet, max(vecmax(abs(v(vddcore) - v(xvco.peak))), vecmax(abs(v(xvco.det_gatep)))))
      let vdet = max(vdet, vecmax(abs(v(xvco.det_gaten))))
      let vcmp = max(vecmax(abs(v(xvco.agc_gate) - v(xvco.peak))), vecmax(abs(v(xvco.peak) - v(xvco.cmp_tail))))
      let vcmp = max(vcmp, max(vecmax(abs(v(xvco.agc_gate) - v(xvco.cmp_tail))), vecmax(abs(v(vddcore) - v(xvco.cmp_tail)))))
      let vcmp = max(vcmp, max(vecmax(abs(v(xvco.level) - v(xvco.cmp_tail))), vecmax(abs(v(vddcore) - v(xvco.level)))))
      let vagc = max(vecmax(abs(v(xvco.tail) - v(xvco.agc_gate))), vecmax(abs(v(vddcore) - v(xvco.agc_gate))))
      let vagc = max(vagc, vecmax(abs(v(vddcore) - v(xvco.agc_pgate))))
      let vdevmax = max(vdevmax, max(max(vpair, max(vpds, vnds)), max(max(vtail, vtailg), max(vvar, vsw))))
      let vdevmax = max(vdevmax, max(vdet, max(vcmp, vagc)))
    end

* Supply currents at band 3, mid control
    if ( $band = 3 ) & ( $vc = 0.85 )
      let icore = -1
      let ibufavg = -1
      meas tran icore avg i(vcore) from=5n to=14n
      meas tran ibufavg avg i(vbuf) from=5n to=14n
      if ( icore <= 0 ) | ( ibufavg <= 0 )
        echo "Error: no supply current in band 3 at 0.85 V"
        quit
      end
      let ivco = icore * 1000
      let ibuf = ibufavg * 1000
    end

    let frun = freq[run] / 1e9
    let srun = swing[run]
    let brun = bufpp[run]
    echo "run $band $vc $&frun $&srun $&brun"
    let run = run + 1
    destroy all
  end
end

* Ripple at twice the tank frequency, the amplitude of its Fourier component over 10 tank cycles.
* The tuning runs force the filter's input, which would hold that node free of ripple, so here the
* source feeds it through 1 Mohm, as an idle pump would, and both ends of the filter float at 2f0
alter rsource = 1meg
let ripple_line = vector(9) * 0 - 1
let ripple_input = vector(9) * 0 - 1
let ripple_well = vector(9) * 0 - 1
let ripple_band = vector(9) * 0 - 1
let ripple_volts = vector(9) * 0 - 1
let run = 0
foreach band 0 3 7
  let bit0 = vsup * ($band % 2)
  let bit1 = vsup * (floor($band / 2) % 2)
  let bit2 = vsup * (floor($band / 4) % 2)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  foreach vc 0.4 0.85 1.3
    alter vctrl dc = $vc
    tran 13p 14n 0 13p
    let vdiff = v(tankp) - v(tankn)
    let tfirst = -1
    let tlast = -1
    meas tran tfirst when vdiff=0 rise=1 td=5n
    meas tran tlast when vdiff=0 rise=11 td=5n
    if ( tfirst <= 0 ) | ( tlast <= tfirst )
      echo "Error: no 11 rising crossings after 5 ns in the ripple run of band $band at $vc V"
      quit
    end
    let span = tlast - tfirst
    let omega = 4 * pi * 10 / span
    let amplitudes = vector(3) * 0 - 1
    let k = 0
    foreach node vctrl control xvco.well
      let level = 0
      let inphase = 0
      let quadrature = 0
      meas tran level avg v($node) from=$&tfirst to=$&tlast
      let cosine = (v($node) - level) * cos(omega * time)
      let sine = (v($node) - level) * sin(omega * time)
      meas tran inphase integ cosine from=$&tfirst to=$&tlast
      meas tran quadrature integ sine from=$&tfirst to=$&tlast
      let amplitudes[k] = 2 / span * sqrt(inphase * inphase + quadrature * quadrature) * 1000
      let k = k + 1
    end
    let ripple_line[run] = amplitudes[0]
    let ripple_input[run] = amplitudes[1]
    let ripple_well[run] = amplitudes[2]
    let ripple_band[run] = $band
    let ripple_volts[run] = $vc
    let line_mv = amplitudes[0]
    let input_mv = amplitudes[1]
    let well_mv = amplitudes[2]
    echo "ripple $band $vc $&line_mv $&input_mv $&well_mv"
    let run = run + 1
    destroy all
  end
end
alter rsource = 1m

* Start from en low, in band 4 with the control line at the hold level, as the first band count
* sees it. The varactor ladder stays on from the bias enable, so only the core starts when en rises
* at 1 ns. Settled is the frequency that the same band and control give when started from the
* operating point with en high
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = $&vsup
alter vctrl dc = 0.85
alter @ven[pwl] = [ 0 0 1n 0 1.1n $&vsup 1 $&vsup ]
tran 13p 1.5u 0 13p
let vdiff = v(tankp) - v(tankn)

* Frequency over the last 40 cycles, and the settled one from band 4 at 0.85 V above
let tfinal = -1
meas tran tfinal trig vdiff val=0 rise=1 td=1.46u targ vdiff val=0 rise=41 td=1.46u
if tfinal <= 0
  echo "Error: the oscillator is not running at the end of the start from en low"
  quit
end
let ffinal = freq[13]
let enable_error_end = (40 / tfinal / ffinal - 1) * 100

* Frequency over 10 cycles every 20 ns, the last window off by more than 0.2 % sets the time
let tlate = 1.05n
let window = 1.1n
while window < 1.44u
  let tfirst = -1
  let tlast = -1
  meas tran tfirst when vdiff=0 rise=1 td=$&window
  meas tran tlast when vdiff=0 rise=11 td=$&window
  if ( tfirst <= 0 ) | ( tlast <= tfirst )
    echo "Error: no 11 rising crossings after $&window s in the start from en low"
    quit
  end
  if abs(10 / (tlast - tfirst) / ffinal - 1) > 0.002
    let tlate = tlast
  end
  let window = window + 20n
end
* A frequency still moving near the end of the run gives the run's length and a 0 flag, never a short time
let enable_settled = 1
if tlate > 1.42u
  let enable_settled = 0
  let tlate = 1.5u
end
let enable_settle = (tlate - 1.05n) * 1e9

* Figures over bands
let fl = vector(8)
let fm = vector(8)
let fh = vector(8)
let k = 0
while k < 8
  let fl[k] = freq[3 * k]
  let fm[k] = freq[3 * k + 1]
  let fh[k] = freq[3 * k + 2]
  let k = k + 1
end
let f_low = vecmin(fl) / 1e9
let f_high = vecmax(fh) / 1e9
let overlap = vector(7)
let step = vector(7)
let k = 0
while k < 7
  let overlap[k] = (fh[k] - fl[k + 1]) / fl[k + 1] * 100
  let step[k] = (fm[k + 1] - fm[k]) / fm[k] * 100
  let k = k + 1
end
let span = (fh - fl) / fm * 100
let kvlow = (fm - fl) / 0.45 / 1e6
let kvhigh = (fh - fm) / 0.45 / 1e6
let kvmin = min(vecmin(kvlow), vecmin(kvhigh))
let kvmax = max(vecmax(kvlow), vecmax(kvhigh))
let overlap_min = vecmin(overlap)
let span_min = vecmin(span)
let step_max = vecmax(step)
let swing_min = vecmin(swing)
let swing_max = vecmax(swing)
let bufpp_min = vecmin(bufpp)
let line_max = vecmax(ripple_line)
let input_max = vecmax(ripple_input)
let well_max = vecmax(ripple_well)
let k = 0
while k < 9
  if ripple_line[k] = line_max
    let line_band = ripple_band[k]
    let line_volts = ripple_volts[k]
  end
  if ripple_input[k] = input_max
    let input_band = ripple_band[k]
    let input_volts = ripple_volts[k]
  end
  let k = k + 1
end
if ( vecmin(ripple_line) < 0 ) | ( vecmin(ripple_input) < 0 ) | ( vecmin(ripple_well) < 0 )
  echo "Error: a ripple run was never measured"
  quit
end
if ( vecmin(freq) <= 0 ) | ( swing_min <= 0 ) | ( bufpp_min <= 0 ) | ( vdevmax <= 0 ) | ( ivco <= 0 ) | ( ibuf <= 0 )
  echo "Error: a figure was never measured"
  quit
end
print fl fm fh
echo "f_low_ghz = $&f_low"
echo "f_high_ghz = $&f_high"
echo "band_overlap_min_pct = $&overlap_min"
echo "band_span_min_pct = $&span_min"
echo "band_step_max_pct = $&step_max"
echo "kvco_min_mhz_per_v = $&kvmin"
echo "kvco_max_mhz_per_v = $&kvmax"
echo "swing_min_v = $&swing_min"
echo "swing_max_v = $&swing_max"
echo "device_voltage_max_v = $&vdevmax"
echo "outbuf_swing_min_v = $&bufpp_min"
echo "vco_current_ma = $&ivco"
echo "outbuf_current_ma = $&ibuf"
echo "vctrl_ripple_2f0_mv = $&line_max"
echo "vctrl_ripple_band = $&line_band"
echo "vctrl_ripple_control_v = $&line_volts"
echo "filter_input_ripple_2f0_mv = $&input_max"
echo "filter_input_ripple_band = $&input_band"
echo "filter_input_ripple_control_v = $&input_volts"
echo "well_ripple_2f0_mv = $&well_max"
echo "enable_error_end_pct = $&enable_error_end"
echo "enable_settle_ns = $&enable_settle"
echo "enable_settled = $&enable_settled"
.endc

.end
