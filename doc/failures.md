# Design failures

Each entry is a failure met while the blocks were first sized and joined, with its cause and the
fix. Figures are from the schematic, on the block's own scratch bench at tt (those benches are not
in the repository), unless the entry names a signoff bench or the development loop.

## Bias

### No model bin for a 40 um start-up device
Cause: the kit's PMOS bins stop at L = 20 um, and a 0.42/40 um pull-up found no model.
Fix: the pull-up is 0.42/20 um.

### Vgs/R core settled in a second stable state
Cause: the start-up kick pulled the PMOS diode to vss, which starved the follower.
Fix: the kick feeds the resistor node instead.

### Vgs/R core latched at 1.71 V
Cause: with regular-Vt devices the PMOS needed about 1.15 V of Vsg, so the follower went into triode.
Fix: low-Vt devices in that core.

### Mirror gain moved 8 % over temperature
Cause: a shared summing branch ran its mirrors at different drain voltages.
Fix: every output is built from PMOS fingers copied from both cores, with no summing branch.

### Vgs/R loop oscillated
Cause: the follower loop has two poles and its gate node was heavily loaded.
Fix: a 1 pF MIM capacitor on `ctat_follow` and a smaller Vgs device.

### Start nodes kicked below ground at enable and disable
Cause: channel charge of the long pull-up and coupling through the enable switch put 2.4 V across a
kick device, and a fast pull-down on the PTAT gate put 2.14 V across `XMN2` at ff.
Fix: the switch sits next to the start node with the long device at vdd, 50 fF on each start node,
and a weak 0.42/8 um pull-down on the PTAT gate.

## Oscillator

### Varactor Q near 5
Cause: large low-Vt varactor fingers.
Fix: small high-Vt fingers (w = 4 um, l = 0.5 um), Q near 20.

### Swing halved in band 0
Cause: 20 um bank switches.
Fix: 60 um a unit, with the off nodes biased at 0.55 V.

### Start-up overshoot to 2.15 V
Cause: a 0.1 V differential initial condition put about 50 mA into the coil.
Fix: benches kick the tank with 10 mV.

### Bias pin rose to 2.3 V at ss_hot
Cause: an NMOS pass switch in the `ibias` path was nearly off from body effect.
Fix: the enable switch sits in the reference's source, a transmission gate feeds the tail gate, and
the reference and tail are low-Vt.

### Swing outside 0.9 to 1.8 V across bands
Cause: the tank's parallel resistance falls with frequency.
Fix: band-switched tail units add current in the lower bands.

### Gain drooped at the corners
Cause: the varactor bias taps follow vdd.
Fix: taps spread to 0.65, 1.10 and 1.55 V.

### Control line carries 0.14 V of the second harmonic
Cause: the varactors' common-mode charge at twice the tank frequency flows into the control line,
and the oscillator bench drove that line from an ideal source. In the development loop (tt, VCO and
pump on transistors) the loop locked at 0.66 V where the bench's tuning curve gave 0.77 V, a 2 %
frequency shift.
Fix: the `vco` bench and the loop's preset runs drive the control line through the real loop
filter, so the tank's second harmonic sits on it as in the loop.

## Charge pump

### Plain mirrors missed the 2 % match
Cause: NMOS output resistance of only 40 kohm at L = 2 um.
Fix: the switches act as cascodes on rails from replica devices, and the references see the same
drain voltage as the sources.

### Follower could not sink 400 uA
Cause: its sink device gave 236 uA at L = 1 um, and the dummy node stuck at 1.66 V.
Fix: the sink is 420 um wide.

### Up current fell 2 % at 1.3 V
Cause: too little headroom for the up source.
Fix: the PMOS switch doubled and the rail resistor raised from 15 to 18 kohm.

### Switches half on in a 250 ps pulse
Cause: single-stage drivers.
Fix: two-stage drivers, skewed so that a switch turns on before its partner turns off (a
break-before-make gap had given a 530 uA overshoot).

### Up and down delays left +47 fC a cycle
Cause: unmatched driver delays.
Fix: driver sizes tuned to about 1 fC at tt and 0.85 V.

### A driver node kicked to 1.958 V at ff
Cause: the dn edge coupled through an 8 um first-stage NMOS.
Fix: that device is 6 um.

### Pump reference rested off in a mismatch sample
Cause: in the 20-sample mismatch run of the `pfdcp` bench (tt, sample 16) the operating point
left the pump's reference input at vdd and the cascode rail at 0 V. The reference leg is cascoded
by the rail and the rail is fed from a copy of the reference, so with no current in either both
rest off. The bench found no phase error, since the pump gave no charge at any offset.
Fix: a 0.42/20 um PMOS pull-up on the rail lifts it to a threshold, and the loop then starts. The
same sample's operating point then puts the reference input at 0.66 V.

## Detector

### On-time of 760 ps
Cause: small, heavily loaded gates and two delay inverters in the reset path.
Fix: the delay inverters are gone, the flip-flop's output gate and the clear driver are larger and
the reset gates are skewed, so the reset path's own gates set 236 ps at tt (305 ps at ss_hot and
188 ps at ff_cold).

### Complementary outputs crossed at 0.80 and 1.23 V
Cause: the pass-gate path was slower than the three-inverter path.
Fix: a larger first inverter and pass gate. The crossings are now 0.89 to 1.02 V.

### phase_ok window only 0.2 ns wide
Cause: the long insertion delay and on-time left little time before the sampling edge.
Fix: the on-time fix above, and the sampling delay chain shortened from L = 0.8 um to 0.7 um
(1.46 ns at tt).

## Divide-by-2

### Ring stuck at DC drawing 0.3 mA
Cause: regular-Vt PMOS loads needed 1.3 V at 0.6 mA, which pulled the common mode to 0.6 V and
starved the tail.
Fix: low-Vt pair and loads.

### Frequency drifted for tens of ns after start
Cause: a 9 pF tail mirror gate line on a 20 uA diode, and a 340 kohm injector bias resistor.
Fix: smaller tail units (0.7/0.5 um) and about 100 kohm of bias resistance.

### Small-swing mode near 1.8 GHz
Cause: with equal diode and cross-coupled loads the ring settled at 0.16 V peak-to-peak.
Fix: the cross-coupled pair is four times the diode, so each stage latches and the ring runs at
full swing.

### Trim steps from 0.22 % to 1.1 %
Cause: the capacitor trim dominated, and it fades at low codes where the swing is small.
Fix: the current trim takes a larger share and the capacitor units are halved. Steps are 0.90 to
0.98 % at tt over all 64 codes.

### No lock at the centre
Cause: a 4 um injector biased at 1.35 V was too weak.
Fix: 12 um, biased near 1.5 V.

### Divider leaves its divide-by-2 mode at ff_cold (open)
Cause: at ff_cold with signoff's low resistance and capacitance, the bias current, which follows
1/R of the poly resistor, runs 18 % high and the ring runs 13 % faster than with an ideal 20 uA
(code 0 free-runs at 0.7565 GHz, above the 0.7328 GHz that 45.8 MHz needs). The tank swing is
also largest there (1.37 V differential peak). Under injection the ring at the searched code (3)
jumps to a mode near 1.38 GHz and follows the input 1:1 across 1.38 to 1.62 GHz, so the `ilfd`
bench finds no lock and the transistor loop counts 13 feedback edges in ten reference cycles.
Fix: not made yet. The divider needs a bias that does not follow the poly resistor, more trim
range below code 0, and an injector drive that stays below the ring's other mode at the largest
swing. The rows stay in `signoff/pending`.

## Divide-by-16

### TSPC stages overshoot the device limit
Cause: clock edges kick the floating nodes of each TSPC stage, and a device in the stack sees
2.22 V for a few tens of ps at ff_cold and 1.89 V. A static master-slave version brought this to
2.03 V, still over 1.95 V.
Fix: none yet. The cell keeps the TSPC stages that the specification names, and the overshoot
stays open in `signoff/pending`.

### Slow output edge at ss
Cause: the final PMOS was too weak (104 ps rise).
Fix: 6 um in two fingers, 84 ps.

## Loop integration

### Swapping in the pump, filter and divider missed the lock row
Cause: in the development loop (tt, detector and divide-by-2 behavioural) the phase error still
stood at 110 ps after 2 us. The preset control voltage came from the tuning curve with the pump on
hold, and the loop needed 0.71 V where the preset was 0.75 V, so the loop spent its first
microsecond pulling in before the step. The filter's low zero (144 kHz) then made that settle
slowly.
Fix: two idle runs with the detector held in reset precede the locked run. The first measures the
tank frequency at the preset and corrects the control voltage by the tuning curve's slope, which
left 0.006 % of frequency error in the next run, and the second gives the feedback edges that the
reference is aligned to. With the detector also on transistors the error after 2 us fell to 48 ps.

## Loop filter

### Phase margin near 30 degrees with the oscillator's load
Cause: the oscillator's control input presents 3.2 to 6.1 pF, against the 2 pF that the filter was
sized for, and all of it sits across C1 at crossover. With R2 = 8.2 kohm the pole that R2 makes
with that capacitance fell near the crossover. A hand calculation gave 26 to 46 degrees over Kvco
133 to 255 MHz/V, and the development loop overshot by 38 % after the 30 degree step.
Fix: R2 = 5.5 kohm, C2 = 200 pF, R3 = 460 ohm and C3 = 0.5 pF, which gives 46 to 67 degrees by the
same calculation. The bandwidth at the lowest Kvco is then 1.34 MHz. Both rows wait for the model.
