* sahclk oscillator bench: LC core, coil and output buffer over bands and control

* Supplies and bias
Vdd vdd 0 {vdd}
Vcore vdd vddcore 0
Vbuf vdd vddbuf 0
Ivco vdd ibvco 50u
Ibuf vdd ibbuf 20u

* Controls
Ven en 0 {vdd}
Vctrl control 0 0.85
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0

* Oscillator, coil and loads
* The filter drives the control input, so the tank's second harmonic there is as in the loop
Xfilter control vctrl 0 loopfilter
xvco tankp tankn vctrl b0 b1 b2 en ibvco vddcore 0 vco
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
let freq = vector(24)
let swing = vector(24)
let bufpp = vector(24)
let vdevmax = 0
let ivco = 0
let ibuf = 0
let run = 0
let nfail = 0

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
      let nfail = nfail + 1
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
      let vvar = vecmax(abs(v(xvco.varp1) - v(vctrl)))
      let vvar = max(vvar, vecmax(abs(v(xvco.varp2) - v(vctrl))))
      let vvar = max(vvar, vecmax(abs(v(xvco.varp3) - v(vctrl))))
      let vvar = max(vvar, vecmax(abs(v(xvco.varn2) - v(vctrl))))
      let vvar = max(vvar, vecmax(abs(v(xvco.varn1) - v(vctrl))))
      let vvar = max(vvar, vecmax(abs(v(xvco.varn3) - v(vctrl))))
      let vsw = vecmax(abs(v(xvco.bankp2) - v(xvco.bankn2)))
      let vsw = max(vsw, vecmax(abs(v(xvco.bank_on2) - v(xvco.bankp2))))
      let vsw = max(vsw, vecmax(abs(v(xvco.bank_on2) - v(xvco.bankn2))))
      let vsw = max(vsw, vecmax(abs(v(xvco.bankp0) - v(xvco.bankn0))))
      let vsw = max(vsw, vecmax(abs(v(xvco.bank_on0) - v(xvco.bankp0))))
      let vsw = max(vsw, vecmax(abs(v(xvco.bank_on0) - v(xvco.bankn0))))
      let vdevmax = max(vdevmax, max(max(vpair, max(vpds, vnds)), max(max(vtail, vtailg), max(vvar, vsw))))
    end

* Supply currents at band 3, mid control
    if ( $band = 3 ) & ( $vc = 0.85 )
      meas tran icore avg i(vcore) from=5n to=14n
      meas tran ibufavg avg i(vbuf) from=5n to=14n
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
let bufpp_min = vecmin(bufpp)
print fl fm fh
echo "failed_measurements = $&nfail"
echo "f_low_ghz = $&f_low"
echo "f_high_ghz = $&f_high"
echo "band_overlap_min_pct = $&overlap_min"
echo "band_span_min_pct = $&span_min"
echo "band_step_max_pct = $&step_max"
echo "kvco_min_mhz_per_v = $&kvmin"
echo "kvco_max_mhz_per_v = $&kvmax"
echo "swing_min_v = $&swing_min"
echo "device_voltage_max_v = $&vdevmax"
echo "outbuf_swing_min_v = $&bufpp_min"
echo "vco_current_ma = $&ivco"
echo "outbuf_current_ma = $&ibuf"
.endc

.end
