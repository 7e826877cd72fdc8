# Design failures

Each entry is a failure met while the blocks were sized, joined and re-balanced, with its cause and
the fix. Figures are from the schematic. The first-cut entries come from the block's own scratch
bench at tt (those benches are not in the repository) unless they name a signoff bench or the
development loop. The later entries name the bench or the run that showed them.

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


### Start-up pull-up pulled to -2 V on a fast supply ramp
Cause: on the 1 us ramp of the `bias` bench the 0.42/20 um PMOS pull-ups turn on as the supply
passes their threshold, and their channel charge came partly from a 1 fF drain node, which went to
-2.01 V. The long device then saw 3.08 V from drain to source.
Fix: 1 Mohm xhigh poly pull-ups (`XRS1`, `XRS6`). Both ramps and the enable toggle still start at
every corner.

### Oscillator and buffer currents followed 1/R of the poly
Cause: `iref_vco` was mostly the Vgs/R part, so it fell 15 % at ss_hot and rose 18 % at ff_cold.
Once the `vco` deck took its tail current from the bias cell instead of an ideal source, the tank
swing spread past 0.9 to 1.5 V.
Fix: `iref_vco` is the PTAT part alone (49.2 uA at tt, +8.6 % at ss_hot, -2.5 % at ff_cold).

### Divider core's resistor node below ground while disabled
Cause: in the `bias` bench's enable toggle at ff_cold, the divider's own core (which makes
`iref_ilfd`) lets its resistor node float to -0.23 V while off, and `XMIN2` sees 2.12 V.
Fix: a 0.42/0.15 um pull-down on that node while `enb` is high. The `bias` bench at ff_cold gives
1.9125 V as the cell's largest device voltage, and every start still passes.

### Divider core crept to its current for 2 us after an enable toggle
Cause: after `en` rose, `iref_ilfd` needed 2.79 us at ss_hot and 1.69 us at tt to come within 5 %
(`bias` bench), against the sequencer's 48-cycle start-up step of 1.0 us. The 1 Mohm pull-up lost
to the sense device once the core carried a fifth of its current, which ended the kick, and the
core crept the rest of the way on its own. Its loop gain sits near one, since the triode device's
gate follows the core current, and its nodes carried about 12 pF of gate (128 fingers of 5/2 um).
Fix: the core's devices at a quarter of the area with the same W/L, a 340 kohm pull-up (0.35/60 um
xhigh poly) and a sense device of twice the diode's W/L, so the kick holds until the core carries
about half the pull-up current. The `bias` bench on the cells of this change gives `iref_ilfd`
within 5 % after 0.40 us at tt, 0.63 us at ss_hot and 0.15 us at ff_cold. The shorter devices also
changed the core's temperature coefficient (see "Divider bias rose with temperature" below).

### A mismatch sample stopped at its first time step after the PTAT start-up was changed
Cause: the PTAT core's start-up had been given the same pull-up, sense and kick as the divider
core's, which brought `iref_vco` within 5 % after 0.65 us at ss_hot where it took 1.25 us. In the
clean-clone CI run of commit deb2b51 the `pfdcp` bench's mismatch sample 8 at tt then stopped at
2.9e-16 s of its charge run with "Timestep too small", so `static_phase_error_mismatch` had 19 of
20 values. The same deck run again with the divider core's start-up or the enable inverter put
back still stopped, and with the PTAT core's start-up put back it ran through.
Fix: the PTAT core keeps its first start-up (1 Mohm pull-up, 0.42/2 um kick). `iref_vco` again
needs 1.25 us at ss_hot, which the oscillator does not use before `vco_en`, after the divider
search.

### Enable inverter's output below ground after the faster start-up
Cause: on the cells with the faster start-ups of both cores, the `bias` bench's enable toggle with ff devices at
1.89 V, -40 C and slow passives took `enb` 71 mV below ground after `en` rose, which put 1.96 V
across `XMEP` (crossing run of commit 10a4e79). The earlier cells gave 1.913 V there.
Fix: `XMEN` twice as wide (1/0.15 um). The same crossing then gives 1.911 V, on `XMN2` (run of
commit d4ee8a7).

### Divider bias rose with temperature
Cause: the divider's resistorless core gave a current that goes as mobility times Vt squared, and
with its long devices it rose 20 to 27 % from -40 to 125 C (development operating points over tt,
ss and ff devices, 1.71 and 1.89 V and every R corner, from scripts not kept in the repository). At a fixed code the ring followed it, by
24 to 32 % (D17 of the review), so a divider searched cold lost its lock as the die warmed, and
with ff devices at 1.71 V and 125 C even code 0 ran above the channel.
Fix: the shorter devices of the previous note, which give a current 4 to 8 % lower at 125 C than at
-40 C and about 9 % higher at 1.89 V than at 1.71 V, and `iref_ilfd` taken from this core alone
(six 1.4/2 um fingers, 16.0 uA at tt). Mixes with the PTAT and Vgs/R parts were worked out first
from free-running runs of the extracted divider alone at code 24 on an ideal bias (development
runs over the same grid, scripts not kept): every mix followed the poly's spread or left the drift above 12 %,
because the ring's own frequency at a fixed current moves with temperature in a way that depends
on the devices (-14 % from -40 to 125 C with ss devices at 1.71 V, +12 % with ff devices at
1.89 V, within 3 % at tt). No share of currents that are the same over the device corners can
cancel both. The drift that remains is in the `ilfd_drift` bench (Divide-by-2).

### Divider core at 64 uA crept for 0.7 to 0.9 us after enable
Cause: the first sizing for 64 uA ran 32 uA a branch with the pair at 2 um length and a mirror
degenerated by 13 kohm. The pair's gates carried 17 pF, the mirror node 2 pF behind about 17 kohm,
and the loop settled with a time constant near 0.2 us, so `iref_ilfd` came within 5 % 0.74 us
after `en` rose at tt and 0.91 us at ss_cold (scratch enable runs of the `bias` bench's circuit,
schematic, cell of the working tree before commit 4aec16f).
Fix: 16 uA a branch with an output mirror four times the core's, the pair at 0.75 um, a smaller
mirror with 11 kohm of degeneration and a stronger kick. The loop's time constant is 71 to 101 ns
(scratch small-signal runs), and the `bias` bench gives 0.07 to 0.29 us at the three corners and
four crossings (runs of commit 808d528).

### Kick from vdd into the divider pair's gate left the core off
Cause: with the kick taken from vdd into `ilfd_ngate` instead of from the mirror node, the pair's
source rose to 0.19 V while the triode device's gate stayed at 0 V, and the mirror node floated
above the supply to 1.95 V with no current in the core, a second stable state (scratch enable run
at tt).
Fix: the kick stays between the mirror node and the pair's gate, which also turns on XMIP3 and
with it the triode device.

### Cascode on the divider pair's wide device kept the core from starting
Cause: an NMOS cascode on XMIN2's drain, its gate on `ilfd_rgate`, took 0.5 pF of drain off the
mirror node, but that gate is at 0 V until the core runs. At ss_cold `iref_ilfd` never came within
5 % after `en` rose (scratch enable run).
Fix: not used. The shorter pair was taken instead.

### Regular-threshold mirror in the divider core did not start at ss_cold
Cause: regular PMOS match about twice as well as low-threshold ones, but need about 1.1 V of gate
drive at 16 uA, and at 1.71 V with ss devices at -40 C `iref_ilfd` never came within 5 % after
enable (scratch enable run).
Fix: low-threshold PMOS with their sources degenerated by about 0.16 V.

### Low-threshold pair device left the divider bias falling with temperature
Cause: a low-threshold XMIN2 adds about 0.1 V to the pair's drop, which would lower the loop gain and
the mismatch. The current then fell with temperature at every XMIR width tried from 2 to 9 um, and
rose 19 to 37 % from 1.71 to 1.89 V (scratch operating points over tt, ss and ff devices).
Fix: not used.

### Divider bias rose over 9 % with supply at 125 C
Cause: with regular-threshold triode and diode devices, XMID's gate sat at 1.41 to 1.43 V at 1.71 V
and 125 C, 0.16 to 0.17 V below XMIP3's source, so XMIP3 left saturation and `iref_ilfd` rose
10.6 % from 1.71 to 1.89 V at tt and 125 C (scratch operating points).
Fix: low-threshold XMIR and XMID and a shorter XMID, which put that gate about 0.1 V lower. The rise
is now 4.9 to 5.4 % at 27 and -40 C and 7.3 to 7.6 % at 125 C over tt, ss and ff devices
(scratch operating points of commit 4aec16f).

### Divider start-up pull-up at -2.35 kV in an operating point
Cause: with the start-up pull-up as 20 um of xhigh poly, the operating point with ss devices at
125 C, 1.71 V and typical passives converged with `ilfd_pullup` at -2353 V and 1.47 mA in XMIS2.
The xhigh model's body resistance grows with the voltage across it, which allows that solution
(scratch operating points of the cell of the working tree before commit 4aec16f).
Fix: 120 um of 0.35 um high_po, whose model has no voltage coefficient. Operating points over tt,
ss and ff devices, -40, 27 and 125 C, 1.71, 1.8 and 1.89 V and every R corner then all have the
start node within 14 mV of ground and the pull-up between 1.16 V and the supply.

### Pump, oscillator and buffer outputs started after the sequencer's step
Cause: the `bias` bench now judges the enable toggle against the sequencer's 48-cycle start-up step
(1.000 us at 48.0 MHz). The PTAT and Vgs/R cores brought `iref_vco` within 5 % after 1.248 us at
ss_hot, 1.286 us at ss_cold and 1.053 us at ss_fast_passives, and `iref_cp` and `iref_buf` after
1.026 and 1.028 us at ss_hot, so `start_enable_ok` was 0 there (`bias` bench, runs of commit 808d528).
Both start-ups pulled up through 1.3 Mohm from a node that the enable switch holds about 1 V above
ground, so their start nodes rose at about 3 V/us, and the PTAT kick let go with the core at 60 % of
its current, from where the core settles on its slowest mode (0.21 us, scratch small-signal step
runs). In the Vgs/R core the kick holds the resistor node, and the follower crept up on the core's
own current into `XCC` (2.5 V/us at ss_hot).
Fix: 150 and 300 kohm high_po pull-ups (`XRS1`, `XRS6`). The PTAT kick is a 3.5/1 um device that
mirrors seven times the current a 0.5/1 um diode (`XMS6`) passes from the start node into the pair's
gate, beside a sense device of twice the diode's W/L. 4 pF across `XRP` (`XCP`) shortens the slowest
mode by a third. A 1/0.5 um low-threshold device (`XMS11`) charges the follower from the start node,
and the Vgs/R sense device has XMC1's 5/1 um. The outputs' values are those of the earlier cell
within 1 nA at every corner, and the start nodes rest at 15 to 37 mV. The `bias` bench on commit
b491f5a gives these times after `en` rose, in us:

| Corner | iref_cp | iref_vco | iref_buf | Limit |
|---|---|---|---|---|
| tt | 0.335 | 0.149 | 0.333 | 1.023 |
| ss_hot | 0.434 | 0.362 | 0.434 | 1.000 |
| ff_cold | 0.259 | 0.165 | 0.259 | 1.048 |
| ss_cold | 0.381 | 0.237 | 0.381 | 1.000 |
| ff_hot_low | 0.386 | 0.444 | 0.386 | 1.048 |
| ss_fast_passives | 0.384 | 0.462 | 0.382 | 1.000 |
| ff_slow_passives | 0.327 | 0.409 | 0.327 | 1.048 |

`iref_vco` still overshoots after the kick, while the oscillator is still off: by 10 % at tt, 46 % at
ff_cold and 38 % at ss_cold for 25 to 80 ns, and by 68 % at ff_slow_passives, where it comes back
within 5 % from above after 0.41 us. The 1 us ramp now starts in
1.07 to 1.22 us instead of 1.31 to 2.08 us, and the largest device voltage is 1.9063 V (`XMEP`,
ff_slow_passives). The cell draws 3.6 to 5.0 uA more, through the lower pull-ups. `XCP` raises the
oscillator output's noise density by up to 24 % between 1 and 3 MHz and leaves the white and flicker
fits of the noise runs within 1 % (scratch `bias_noise` runs at tt and ss_hot).

### PTAT start-up pull-up at -2.68 kV in a mismatch sample
Cause: in sample 3 at ff_cold of a 20-sample run of the `bias` bench (commit 808d528), the
ramps' first operating point, at 0 V of supply, converged with `ptat_pullup` at -2680 V, the
solution that the xhigh model's voltage coefficient allows (see the divider's pull-up above). The
PTAT start-up never kicked, `iref_cp`, `iref_vco` and `iref_buf` stayed short of their values in both
ramps, and the bench gave 2681.87 V on XMS2. The nominal corners and the other 39 samples are clean.
Fix: both pull-ups are high_po (previous entry). In 20-sample runs of the `bias` bench at ss_hot and
ff_cold (commit b491f5a, a scratch configuration with the specification's corners) every sample
starts from both ramps and the enable toggle, sample 3 at ff_cold included. The slowest enable start
is 0.442 us (ss_hot sample 10) and the largest device voltage 1.909 V (ff_cold). Operating points
from nodesets with every core off land on the normal point at all seven corners, with the pull-ups
between 1.09 and 1.38 V. The new devices come last in the cell, so every other device keeps its
mismatch draws, and the output spreads are those of commit 808d528 (sigma 0.14, 0.58 and 0.18 uA
for `iref_cp`, `iref_vco` and `iref_buf` at ss_hot, 0.20, 0.66 and 0.26 uA at ff_cold). Placed
among the cores, the same devices shifted every later draw, and the samples read sigma 0.21 uA for
`iref_cp` at ss_hot with no change in the circuit at its operating point.

### Pump's mismatch samples drawn afresh by the bias cell
Cause: the `pfdcp` bench places the bias cell ahead of the detector and pump, so a device added to the
bias cell, or a pull-up moved to another poly model, shifts every later fixed-seed mismatch draw. The
20 samples at tt (`signoff sim signoff/sahclk.toml pfdcp --corner tt --samples 20 --schematic`) gave
a largest static phase error of 36.63 ps on commit b2f3c85, 28.83 ps with only the two pull-ups
moved to high_po, 26.42 ps with three unconnected devices added to the old cell, and 50.88 ps
(sample 15, sigma 12.1 ps) on commit b491f5a, so `static_phase_error_mismatch` misses its 50 ps by
one sample. The nominal figure is 5.56 ps in all four, and none of the runs stopped on its first time
step. The row's sample maximum thus moves between 26 and 51 ps with the draws alone.
Fix: sample 15 missed at 0.4 V only (50.88 ps there, -2.4 ps at 0.85 and 1.3 V), where the follower's
PMOS input pair alone sets the dummy's offset from `out`, and that pair is made 40 by 1 um in place of
20 by 0.5 um (Charge pump, below). The same draws then give 2.23 to 39.45 ps (sigma 9.8 ps) and the
row is met; the nominal figure is 7.06 ps.

### Strong PTAT kick on the start node's whole swing overshot at -40 C
Cause: a 1/0.5 um kick gated by the start node, a 5/1 um sense device (16 fingers) and a 300 kohm
pull-up brought every output within 5 % after 0.54 us at most, but the kick pulled the PMOS gate far
past its value before the sense device could discharge the start node. `iref_vco` overshot by 91 %
at tt, 207 % at ff_cold and 247 % at ff_slow_passives. With the enable switch on the supply side of
the pull-up it was 0.50 us and up to 262 %, and the start nodes rested at up to 0.34 V (scratch
enable runs of the `bias` bench's deck, schematic).
Fix: the mirrored kick of the first of these entries.

### Kick from the supply into the PTAT pair's gate was slower
Cause: with the kick's drain at vdd instead of the PMOS gate, the kick charged `ptat_ngate` alone and
the PMOS gate followed only through the degenerated wide device. `iref_vco` came within 5 % after
1.40 us at ss_cold and 1.10 us at ss_hot, and XMN2 saw 2.04 V at ff_cold (scratch enable runs).
Fix: not used.

### Mirrored PTAT kick without the resistor's capacitor crept
Cause: the mirrored kick lets go while the core carries about 80 % of its current at ss_hot, and
the core settled from there on its slowest mode. At ten times the diode's current `iref_vco` took
0.59 us at ss_hot, and at five times 0.72 us (scratch enable runs).
Fix: 4 pF across `XRP` and the kick at seven times.

### Larger capacitor across the PTAT resistor rang
Cause: the capacitor takes the degeneration off the wide device at high frequency, which raises the
loop gain there. A 0.2 uA step into `ptat_ngate` overshot by 12.7 % with 10 pF and 56.6 % with
20 pF, and the AC response from that node to the PMOS gate peaked by 1.2 dB at 10 pF (ss_hot), with
none up to 7 pF (scratch step and AC runs at ss_hot, ss_cold and ff_cold).
Fix: 4 pF.

### Twice the PTAT core's current settled little faster
Cause: with every core device doubled and the resistor halved, the outputs keep their value, but
the slowest mode settled to 2 % in 0.65 us instead of 0.83 us, for 11 uA and about 1500 um^2 of
gate more (scratch step runs at ss_hot and ss_cold).
Fix: not used.

### Short sense device with a strong pull-up left the kick on
Cause: a 5/0.5 um sense device (16 fingers) with a 40 kohm pull-up held the PTAT start node at 1.04
to 1.25 V in operation at tt, ff_cold, ss_cold and ff_slow_passives, so the kick stayed on. With
80 kohm it rested at 0.69 V at ff_slow_passives (scratch enable runs).
Fix: a 5/1 um sense device and 150 kohm.

### Start nodes without their capacitors
Cause: with `XCSP` and `XCSC` removed the falling `enb` edge put 1.988 V on `XMS5` at ff_cold
(scratch enable run).
Fix: both kept.

### Smaller compensation capacitor on the Vgs/R follower
Cause: once the follower is precharged, 0.5 and 0.25 pF for `XCC` moved `iref_cp`'s start at
ss_hot by 5 and 7 % only, while the follower loop's phase margin fell from 86 to 89 degrees to 72
to 77 degrees at 0.25 pF (scratch runs with the loop broken at XMC2's gate, ss_hot, ff_cold,
ss_cold and ff_hot_low).
Fix: `XCC` stays at 1 pF. The start of `iref_cp` shows no ringing, and it overshoots by under 1 %.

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

### Swing outside 0.9 to 1.5 V once the tail took the bias cell's current
Cause: the tank's parallel resistance falls with frequency, and the band-switched tail units added
current only in the lower four bands, so the least and largest swing over all bands and corners
spread from 0.89 to 1.53 V.
Fix: 89 units always on plus 5, 10 and 20 units switched by the bank bits, 5 units a band step.
The `vco` bench gives 0.957 to 1.420 V over every band, the window and all three corners.

### Frequency settles for microseconds after `en` rises
Cause: with `en` low the varactor ladder is off and its taps, the varactor gates and the bank
nodes rest at vdd. After `en` rises the tank first runs 4 to 6 % low and recovers with about 1 us
(the ladder charging the six 5.4 pF couplings through the gate resistors). The `vco` bench's
1.5 us start leaves it 3.2 to 4.4 % low, and the model bench puts the wait to an eighth of a band
count at 2.6 to 5.4 us, where the logic waits 48 reference cycles.
Fix: the ladder switch takes `bias_en`, a new port of the cell, so the ladder, the varactor gates
and the bank nodes are biased whenever the bias is on, and `en` stops only the tail. The model
bench now starts the oscillator as the band search does, with the pump's hold on the control line,
and reads -0.065, -0.071 and -0.063 % at 80 to 100 ns after `vco_en` at tt, ss_hot and ff_cold, a
wait of 16 cycles. The `vco` bench's 1.5 us start ends 0.20 % low.

### Tank drifts 0.1 % over the first microsecond after `vco_en` (open)
Cause: two effects, neither of them the ladder. While `en` is low the oscillator's reference
switch (`XMrefen`) lets `ibias` float, and after `en` rises the swing overshoots by 8 % and comes
back over about 1 us. The swing's build-up also pulls the AC-coupled varactor gates about 10 mV
below their taps, and they return through the gate resistors (about 330 ns). At ss_hot the tank
reads -0.08 % at 100 ns and -0.12 % at 950 ns against the tuning runs, which sample 8 to 13 ns
after a start, so the first band count sees a little over an eighth of a count.
Fix: not made. Moving `XMrefen` onto `bias_en` removes the overshoot (a development run at ss_hot
left -0.07 % at 400 ns), and the model's tuning runs want one long held run a corner to correct
for the gates. Listed in `signoff/pending`.

### Operating point of the band-search start failed
Cause: with the pump holding the control line and the tank kicked by `.ic`, the first Newton steps
overflowed the varactor model's cosh at ss_hot, which `spice.run` counts as an error. A `.nodeset`
at mid-supply for the filter and the varactor gates mended ss_hot, but with the wider detector
outputs the same overflow came back at tt and ss_hot in the `loop` bench.
Fix: the run starts the filter at the hold level with `.ic`, as the divider search leaves it, and
the varactor gates get their ladder taps as a `.nodeset`. The check of the held line looks at the
mean over the count window, where it sits within 0.4 mV of the pump's `vmid` at tt, ss_hot and
ff_cold (CI run of commit a300d48), since the line carries about 0.1 V of the tank's second
harmonic.

### Swing outside 0.9 to 1.5 V at the crossings
Cause: the oscillator's bias is the PTAT part alone, which follows Vt over R. At the crossings of
the specification's ranges (`make crossings`, doc/corners.md) it falls to 35 uA with high R at
-40 C and the swing drops to 0.57 V with ff devices and slow passives, and it rises to 71 uA with
low R at 125 C, where the swing reaches 1.96 V and a device sees 2.07 V.
Fix: the amplitude loop of the notes below. The `vco` runs of `make crossings` on commit 10a4e79
give 1.015 to 1.379 V at the four crossings.

### No flat current holds the swing at every crossing
Cause: a scratch sweep (the schematic of commit 76a48e3, an ideal current into `ibias`, bands 0
and 7 at 0.4 and 1.3 V, all seven corners; not in the repository) gives the windows of reference
current for 0.9 to 1.5 V: tt 46.4 to 55.6 uA, ss_hot 49.1 to 57.6, ff_cold 43.5 to 53.5, ss_cold
44.9 to 52.6, ff_hot_low 46.5 to 55.9, ss_fast_passives 38.6 to 48.2 and ff_slow_passives 54.9 to
66.3. The swing is close to linear in the current, so the first reading from the bench figures
was about right, and the two passive crossings do not overlap. The tail mirror is not the cause:
at 55 uA the tail carries 7.2 to 7.5 mA in band 0 at every corner. The tank is: at ff, 1.89 V and
-40 C with 55 uA, the least swing is 1.13 V with low passives, 0.97 V with high R alone, 1.05 V with
high C alone and 0.90 V with both. High C lowers the frequency and with it the coil's parallel
resistance, and the kit's high-R corner also raises the well resistance in series with the
varactors. Within one corner the swing at 0.4 V of control is 0.72 to 0.80 of that at 1.3 V,
widest in band 7, where the varactors are the largest share of the tank.
Fix: the tail is set from the swing (below), since every current the bias cell can give falls
with R where the tank wants more.

### No mix of the bias cell's outputs fits either
Cause: the PTAT and Vgs/R outputs both go as 1/R, and a unit finger of each gives 1.84 to 3.75 and
1.15 to 1.86 uA over the seven corners, low at ff_slow_passives and high at ss_fast_passives, the
reverse of what the tank wants. Fitted to the sweep above, the best mix (2 PTAT and 30 Vgs/R
fingers) still leaves 0.73 to 1.67 V, and with tt, ss_hot and ff_cold kept inside, the best (16
and 5 fingers) moves the crossings only from 0.57 to 1.96 V to 0.59 to 1.90 V. Shaping the tail
with the control voltage as well (1.3 to 1.5 times more current at 0.4 V than at 1.3 V) leaves
0.06 V outside at best. The 16 and 5 finger mix was started on the `vco` bench and stopped.
Fix: the bias cell is left as it was.

### Amplitude loop's threshold followed temperature
Cause: in the first loop (detector gates at `vvar1`, replica at `vvar2`, PMOS comparator pair) the
detector and replica sat near 0.2 V at ss, where their current sinks left saturation, and the
comparator needed 0.2 V of input to move its whole current. The scratch sweep with the bias cell
gave 0.85 to 1.60 V over the seven corners, lowest at ss_cold.
Fix: detector gates at `vvar2` and replica at `vvar3`, so both sit near 0.6 to 0.9 V, and an NMOS
pair that takes back a PMOS copy of `ibias` from the controlled units' diode: 1.06 to 1.53 V.

### Amplitude loop rang for 10 ns after start-up
Cause: with 72 fF on the detector output the detector held the start-up overshoot, cut the tail
too far and let the swing ring on, so the bench's window from 5 to 14 ns caught the ringing (at tt
in band 7 at 1.3 V: 1.45, 1.16, 1.28 and 1.23 V in successive 3 ns windows). Doubling the
comparator's width and the controlled units made it worse, 1.05 to 1.67 V over the corners.
Fix: 8 fF on the detector output, so it follows the envelope within a cycle, and the 40 um
comparator pair. The scratch sweep gave 1.00 to 1.43 V over the seven corners with the bias cell
as it was, 1.01 to 1.38 V with the cell's wire loads.

### Swing at the crossings, closed by the amplitude loop
Cause: see the open entry above and the three before this one.
Fix: 40 tail units always on plus the band units, and up to 120 short units whose gate the loop
drives. A follower pair AC-coupled to the tank and biased at `vvar2` gives the peak, a replica
follower at `vvar3` the threshold, and an NMOS pair takes a copy of `ibias` away from the
controlled units' diode when the peak passes it. The `vco` bench (schematic, commit e83a000, runs
in `build/agc-*`) gives swing 1.089 to 1.214 V at tt, 1.023 to 1.138 at ss_hot, 1.245 to 1.384 at
ff_cold, 1.015 to 1.176 at ss_cold, 1.165 to 1.261 at ff_hot_low, 1.252 to 1.379 at
ss_fast_passives and 1.100 to 1.230 at ff_slow_passives, with 5.39 to 6.61 mA (5.69 at tt).

### Gain under 130 MHz/V at ff_slow_passives (open)
Cause: in band 0 the frequency at 0.4 V of control rises with the swing while at 0.85 V it does
not, so the lower half's gain falls as the swing grows. With a fixed current (scratch sweep,
commit 76a48e3, band 0) it is 128.5 MHz/V at 35 uA (about 0.6 V of swing), 119.9 at 55 uA (about
0.95 V) and 117.6 at 65 and 75 uA. The first cut's 128.4 MHz/V came from a swing of 0.64 V, and
the loop's 1.10 V gives 119.5 MHz/V (`vco` bench, ff_slow_passives, commit e83a000). No swing
inside 0.9 to 1.5 V gives 130 MHz/V there.
Fix: not made. It wants more gain in band 0's lower half from the varactors or the bank, not
the tail.

### Band-4 start at ff_cold ends 0.21 % off (open)
Cause: the `vco` bench's start from `en` low reads -0.211 % at 1.5 us on the first cut (commit
76a48e3, run in `build/base-ff_cold`) and -0.215 % with the amplitude loop (commit e83a000), just
over the bench's 0.2 % window, so `enable_settled` is 0 in both. The loop is not the slow part: a
150 ns scratch run at ff_cold in band 4 at 0.85 V reads 1.48271 GHz over the first ten cycles
after 5 ns, 1.48194 GHz from 15 ns, and then falls 0.003 % every 10 ns as the varactor gates
return to their taps. tt, ss_hot and the four crossings settle in 0 to 27 ns.
Fix: not made. It is the varactor-gate drift of the entry above on the first microsecond.

### Loop's control path missing from the noise sources (partly open)
Cause: `noise.oscillator_sources` holds every node of the cell and senses only `tankp`, `tankn`
and `xvco.tail`. The 120 controlled units (drains on `tail`) and the pair are counted, but the
noise that the diode, the comparator, the detector and the replica put on `xvco.agc_gate` reaches
the tail through the units' gain and is left out, as the first cut's tail reference noise on
`mirror` already was.
Fix: `xvco.agc_gate` is now sensed in `oscillator_sources` and kicked in `oscillator_isf`, with
kicks of 4 fC where the others carry 40 fC, since the gate moves 120 tail units from one diode.
The diode, the mirror into the gate and the comparator half that drives it now have a
sensitivity. The `model` bench at tt on commit 4982779 gives 0.4979 ps in the jitter row. The
detector, the replica and the comparator's other half and tail reach the gate only through the
comparator and are still left out (`vco_loop_noise` in `signoff/pending`), as is `xvco.mirror`.

### Control line carried 90 mV of the tank's second harmonic
Cause: the varactors' common-mode charge at twice the tank frequency flows into their n-wells,
which took `vctrl` directly, and only C3 (0.49 pF behind R3) and wire sat there. The `vco` bench
gave 82 to 90 mV of 2f0 amplitude on `vctrl` and 14 to 21 mV on the pump's side of the filter, and
the locked transistor run at tt swung 152 mV peak to peak. A MIM capacitor on the wells made it
worse in the lower bands (2 pF raised band 0 at 0.85 V from 63.9 to 85.7 mV in a scratch deck at
tt), and only 10 pF or more lowered it everywhere, at 11 to 15 degrees of margin. The wells' few
picofarads with the coil's common-mode path appear to resonate near 2f0. This was not analysed
further.
Fix: the wells are fed from the `vctrl` pin through 500 ohm (`XRwell`, the same poly as R3), and
the pin is decoupled inside the cell by a 1 pF MIM (`XCpin`, ceiling 4 pF). The wells keep 40 to
70 mV, but `vctrl` carries 3.5 to 6.6 mV and the filter's input 0.75 to 1.8 mV (`vco` bench,
commit e8739d9), and the locked transistor run at tt 10 mV peak to peak. The model puts the pin's
capacitance beside C3 and the wells behind the resistor with their own pole, which costs 2.9 to 4.1
degrees. The least margin is 55.5 to 57.0 degrees (`model` bench at the three corners).

### Varactor fault and two model mutants no longer applied
Cause: the planted varactor fault and two single-line mutants of the model named lines that the
wells' resistor rewrote, so the fault's patch and the mutants no longer found their text.
Fix: the patch swaps the wells' feed and the coupling node on each varactor as before, on the new
lines, and the two mutants were rewritten for the new lines with two more for the wells' pole.
The fault was caught at every corner in the clean-clone CI run of commit 4cf111e. Each of the four
mutants fails `tests/test_model.py` and `tests/test_measure.py`; the whole `make model-mutants` was
not run.

### Fast gain read before the wells had settled
Cause: `measure.step_gain` opened its window 1.5 ns after the control step, shorter than the
wells' 2.2 to 2.4 ns behind the new resistor.
Fix: each level is held four wells' time constants longer, and the window opens after them.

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

### Loop needed 1.2 to 1.8 mA, the follower a class-A sink of the same size
Cause: with the oscillator's 3.2 to 6.1 pF on the control line, R2 must stay near 1.75 kohm for
50 degrees, and a 400 uA pump then crosses over below 1.5 MHz.
Fix: 90 source units of 20 uA (1.8 mA), and a class-AB output stage in the follower, its
branch split by a floating PMOS and NMOS pair into two gate nodes, idling near 50 uA and carrying
the whole pump current either way. The pump draws 1.12 times its current.

### Up charge of 82 fC a cycle after scaling
Cause: the up output switch turned off faster than the up dummy switch turned on, after the
drivers were scaled, and the up source's drain rose in the gap and dumped charge at the next edge.
Fix: the first-stage NMOS that turns the up output switch off is 1.45 um (was 2 um).

### Net charge collapsed under a sustained offset
Cause: the settling run of the loop bench (detector, pump and filter on transistors) left the
phase error ramping at 1 ps a cycle with no correction. With the feedback held 24 ps late, the
net charge into the filter fell from 199 fC a cycle to about -5 fC within twelve cycles, while
the up source's drain rose from 1.49 to 1.71 V. The switch drivers swing their gates from the
cascode rails, and each rail was a diode on a fixed 20 uA source, which the 4.5 times larger
switch gates drained every cycle, so the rails walked until the sources left saturation.
Fix: both rails carry more current, `cascode_n` 120 uA and `cascode_p` 240 uA, with diode and
resistor scaled alike, so their idle levels stay. The charge then holds from the twelfth cycle on.

### Charge rose faster than the current near zero offset
Cause: the model bench measured the net charge against edge offset at 1.6 to 2.2 times the DC
current within 30 ps of zero (3.3 to 3.6 mA at tt against 1.8 mA), slower beyond 100 ps. The
source drains (45 to 90 units of junction, several pF) move while the current steers between
legs, which gives a charge bump early in each pulse and a deficit later. With that gain the loop
crossed over at 4.2 to 6.1 MHz with 35 to 43 degrees.
Fix: not at its cause. The source units are halved to 45 a side (0.9 mA DC at tt), which brings
the slope near lock back to about the 1.8 mA that the filter was sized for. A balanced gate
crossover for each switch pair would remove the bump itself. Part of that excess was the runt up
pulse of the detector (see the detector's entry); with its wider outputs and the routes in the
bench the slope near lock is 1.26 to 1.42 mA against 0.78 to 1.07 mA DC (`model` bench runs of
commit 25aae2f), and the loop crosses over at 1.77 to 2.62 MHz with 57.9 degrees or more.

### Loop settled 30 ps early with the real filter
Cause: the `pfdcp` bench, which holds the output, gave 15 ps at tt, but the loop bench's settling
run settled at -30 ps at tt and -51 ps at ff_cold. With C1 at 0.2 pF the pump's output jumps about
0.4 V during each pulse, and the charge that leaves was taken as the cause. The settling-time
attempts (below) found two differences between the settling run and the pump's bench instead:
the behavioural feedback's slow tanh edge and the routes from detector to pump that the bench
lacked, which hid the detector's runt up pulse.
Fix: those two. The settling run now settles at 11.4, 12.9 and -7.7 ps at tt, ss_hot and ff_cold
against the held-output bench's 12.9, 6.7 and 13.9 ps (`loop` and `pfdcp` bench runs of commit
25aae2f).

### Spur taken at the held-output null overstated the ripple
Cause: the ripple run delayed the feedback by the static phase error found with the output held
by a source. In the real filter the output moves about 0.1 V during each pulse, so that delay
left 55 to 125 fC a cycle in the filter, and the sawtooth it made, not the pump's own ripple, set
the spur (-35.7 dBc at ff_cold).
Fix: the ripple run finds the delay at which the net charge into the filter is zero, from two
runs 40 ps apart, and takes the ripple there.

### Tank's second harmonic leaked into the spur
Cause: with the oscillator running on the filter the control line carries about 50 mV near
2.9 GHz, and `fundamental` took the drift from two single samples one period apart.
Fix: `fundamental` fits offset, drift and four harmonics of the reference over the last two
periods, each sample the mean of a thirty-second of the period.

### Mismatch samples over 50 ps
Cause: in the 20-sample run at tt the 90-unit pump gave 89.5 and 57.4 ps in samples 14 and 15 at
0.4 V, within 12 ps at 0.85 and 1.3 V. With 45 units (CI run of commit 0faee17) six samples missed:
samples 3, 14 and 15 gave 92.8, 115.6 and 61.7 ps at 0.4 V, and samples 4, 6 and 20 gave 2.2 to
5.4 ns at one window point each. The kilo-picosecond samples went with the start-up fix below.
The 0.4 V samples remained (87 to 110 ps in four samples). In them the detector rests with `up`
or `dn` asserted at the operating point, so the dummy follower carries the whole 0.9 mA first. At
0.4 V only its PMOS input pair works, on 20 uA against two 0.5 pF Miller capacitors, and `dummy`
sat 60 to 170 mV under `out` for over 25 ns with the down switches in triode, so charge flowed
between the two. Counted at the eighth cycle the same samples gave -1.4 to -27.7 ps, and removing
the input pair's mismatch changed almost nothing. Attempts at tt and 0.4 V: the PMOS pair's tail
doubled (sample 2 still 52.9 ps), smaller Miller capacitors (the charge slope fell 5 to 18 % at
0.4 V), output devices four times larger alone (sample 14 still 57.4 ps), the tail tripled
(passes, worst -38 ps).
Fix: the PMOS pair's tail doubled to 40 uA, and the output devices with their level diodes four
times larger, so the follower is back within a cycle. The 20-sample run at tt gives 1.5 to
26.95 ps (sigma 7.77 ps, `signoff sim ... pfdcp --corner tt --samples 20`, with the detector's
wider outputs), and the nominal charge slope moved by under 1.5 %. The CI run of commit a300d48,
whose bias cell has one more device and so other draws, gives 3.7 to 39.8 ps.

### Pump reference rested off after a supply ramp
Cause: the cascoded reference leg and the `cascode_n` rail hold each other up. During a supply ramp
the bias current charges `ibias` and about 65 pF of source gates to vdd while `cascode_n` is still
low, and from there the 0.42/20 um pull-up gave under 1 uA, of which about 0.15 uA reached the
copy leg, to pull about 70 pF on `vbias_p_ref` down by a threshold. At ss_hot it had moved 0.25 V
after 60 us (`bias` bench, 1 us and 100 us ramps), while `iref_buf`, built from the same bias
fingers, started within 1.73 us.
Fix: a kick on `cascode_n` (1/0.5 um PMOS) gated by a sense pair that pulls its gate low only while
`ibias` is present and `vbias_p_ref` is still high (a 20/2 um PMOS on `vbias_p_ref` against a 5/4 um
NMOS on `ibias`). In operation the gate sits at 1.664 V on a 1.71 V supply at ss_hot, so the kick
is off. Both ramps and the enable toggle start at tt, ss_hot and ff_cold (1.19 to 1.73 us and
74.6 to 75.4 us) and at the four crossings.

### Mismatch sample 8 stopped at its first time step
Cause: in the clean-clone CI runs of commits deb2b51 and 7f81364 the `pfdcp` bench's tt sample 8 of
20 stopped on 'Timestep too small' with `xpump.vbias_p_ref` at 3.43 V and `vbias_p` at -2e15 V. The
first suspect, the `reset` between charge runs, was not the cause: with the feedback edge moved by
altering its source and no reset the sample stopped in the same way, and the other samples gave the
same figures as before. Dynamic gmin stepping had ended on a false operating point. The kit's poly
resistors lose resistance at tens of volts (a negative voltage coefficient), so the solver can
settle with the filtered bias behind `XRfilter_p` far outside the rails. With gmin stepping off,
source stepping found the sound point (0.665 V) for sample 8, but it put sample 18's `vbias_p_ref`
at -1.42 V, and that sample then read 928.55 ps with no error (`signoff sim` at tt, 20 samples,
commit 87161c4).
Fix: the charge runs save the pump's bias nodes and must keep them within 0.3 V of the rails over
the whole run. The default solver runs first and source stepping second, and a sample fails if
neither keeps the rails. The 20 samples at tt gave 1.90 to 25.26 ps, sample 8 4.30 ps by the
second solver (`signoff sim signoff/sahclk.toml pfdcp --corner tt --samples 20`, commit 825cf16).
The feedback edge is still moved by altering its source, since `reset` loads the circuit again.
With source stepping alone, three other samples read 0.6 to 3.6 ps from their default-solver
figures (sample 7 7.74 against 11.36 ps), both within the rails, so a sample's figure depends on
which sound operating point the solver finds. The cause was not traced.

### Detector devices over 1.95 V (open)
Cause: the `pfdcp` bench now checks every detector and pump transistor pairwise over a cycle. At
ff_cold 130 to 136 device pairs in the detector are over 1.95 V: inner NAND stack nodes kicked
below ground (2.29 V across `xr1.xn1`), the slow inverters of the `phase_ok` delay bumped to 2.16 V,
and the flip-flop outputs at 2.02 V.
Attempts (ff_cold, 0.85 V point, the bench's device check run alone): a PMOS restore on every NAND
stack node moved the kicks above vdd (2.166 V, 167 pairs). Restores on the reset NAND and the lock
NOR alone, with the sampling delay rebuilt as short inverters into MOS loads, gave 2.127 V. Stack
orders changed in the flip-flop gave 2.439 V, since the clock on top of X2 left its stack nodes at
-0.56 V at the start. The best cell (restores on the reset NAND, X2's stack nodes and X5, a dummy
gate balancing the reset restore, the clear driver and its pull-ups halved, MOS loads on s1, s3 and
`phase_ok_b`) gave 1.999 V at ff_cold with 91 pairs still over 1.95 V, 1.912 V at tt and 1.819 V at
ss_hot, a static phase error of 7.9 to 14.8 ps and an up pulse of 262 to 388 ps (whole `pfdcp`
bench at the three corners). The remaining pairs are at the reset gate, where `both_b` and its
inner node are pushed to about 2.0 V when `q_up` and `q_dn` rise together in lock. The longer
pulse left no fitted static phase error at ss_cold and 0.4 V (45.7 and 46.6 fC at -30 and +30 ps),
so the cell was not taken.
A later attempt took `q_up` and `q_dn` each through an inverter of its own into a NOR split into
two balanced halves, whose stack nodes are held at vdd by PMOS gated from `q_up` and `q_dn`, with
a NAND of the NOR and the enable driving the clear. The inverters fall fast, so the clear starts
early, and rise through a 0.42/0.22 um PMOS after the pulse has ended. Over 49 variants of this
reset (`pfdcp` bench on cells that were not committed, schematic) the best reached 1.952 V at ff_cold and ff_slow_passives, 1.866 V
at tt, 1.770 V at ss_hot and 1.806 V at ss_cold, with the static phase error fitted at every point
and 6.4 to 32.1 ps, but its pulse in lock ran about 20 % longer than the committed cell's (294.6
against 243.5 ps on up at tt) and its static phase error grew at the slow corners (ss_hot 20.1 to
32.1 ps), so it was not taken either. At 1.89 V and -40 C five groups of nodes still sat 55 to
65 mV past a rail (the reset inverters' outputs at clear, X2's stack node at the clock edge, the
samplers' and output pairs' inner nodes and the lock NOR's stack node), and each change that
cut one either lengthened the pulse, which lifted `q_dn` at clear, or moved the worst elsewhere.
A third attempt added, to that reset, a 0.42 um NMOS on each flip-flop's `q` gated by the NOR's
output, so the clear reaches `q` one gate after the NOR and `q` is already falling when the latch's
inputs rise, with MOS loads on X2's stack node, the samplers' `s2` and the lock NOR's stack node,
which then became the worst. On the whole `pfdcp` bench (schematic, on a cell that was not committed) it gives 1.949 V at ff_cold
and 1.842 V at ss_hot, with 4.6 and 24.5 ps of static phase error and a pulse 17 to 24 ps shorter
than the second attempt's; at the four crossings it was run only at single window points
(1.767 to 1.949 V, 5.0 to 26.4 ps). Its margin is 1 to 2 mV at 1.89 V and -40 C, on the flip-flops'
`s1` and X5 stack node at the first clock edge, and `q` now turns near 1.66 V in lock at ff_cold
before it reaches vdd.
Fix: not taken yet. The third attempt needs the whole bench at tt and the four crossings, the
pump's mismatch samples and the loop bench before it replaces the committed cell. Listed in
`signoff/pending`.

### Down switch turned off late at ss_cold
Cause: with ss devices at 1.71 V and -40 C the static phase error was 54.3 ps at 0.4 V. The up and
down DC currents differ by only 0.5 % there, worth about 1.5 ps. The down output switch turned off
about 130 ps after the up output switch, because its turn-off runs through a 3 um PMOS
(`XMdno_p1`) charging 81 um of driver gates. At 0.4 V the down switches are in triode and `dummy`
sat up to 83 mV under `out` at that edge, so while both down switches conducted, charge ran from
`out` into the dummy leg (331.5 fC of down charge against 281.3 fC of up at zero offset).
Attempts at ss_cold, static phase error at 0.4, 0.85 and 1.3 V: the down driver's PMOS on
`cascode_n` doubled, 210, 104 and 127 ps; the `cascode_n` rail lowered, -80, -76 and -64 ps;
`XMdno_p1` at 4.5 um, -37, -12 and -16 ps; at 3.75 um every corner and crossing within 50 ps.
Fix: `XMdno_p1` is 3.5 um. The `pfdcp` bench gives 11.9 ps at ss_cold, 5.5 ps at tt, 19.8 ps at
ss_hot and 6.9 ps at ff_cold, pump mismatch -1.1 to -1.4 % (runs of commit 49cd11d, schematic).

### Three-cycle ripple runs caught the start transient
Cause: the ripple runs' length followed the charge runs' cycle count. Cut to three reference cycles,
one ahead of the two fitted ones, the ripple at ss_hot and 0.4 V read 4.41 mV (spur -41.8 dBc)
against 0.28 mV with four.
Fix: the runs keep four cycles, as a count of their own (`RIPPLE_CYCLES`). The whole bench at
ss_cold took 1079 s with two other runs beside it, so the earlier time-out there came from the
machine's load during the crossing runs.

### Hold left the line 71 to 90 mV off at the first band count
Cause: `vmid` was a divider of about 9.6 kohm with no decoupling, and the hold switch (4 um NMOS,
8 um PMOS, regular threshold) hardly conducts near 0.85 V at 1.71 V and -40 C. After a restart the
sequencer holds the line for 459 reference cycles before the first band count (9.56 us at
48.0 MHz; a restart skips the bias step). The `hold` bench started from 0 V and vdd gave errors of
12 to 211 mV there, -71 and +90 mV at ss_hot (2.15 counts), up to 211 mV at ss_cold.
Fix: the divider is five of the old units in parallel (about 1.9 kohm), switched on by a 192 um
PMOS header and a 50 um NMOS footer only while hold is asserted, and the switch is a 20 um low-Vt
NMOS with a 20 um PMOS. The worst error is 0.49 mV (0.012 of a count) at ss_cold, the level stays
within 1 mV of 0.4716 of vdd, and the divider draws 178 to 280 uA only while held (`hold` bench at
the three corners and four crossings, commit 875faf2, with `hold` fed through 200 ohm; 0.51 mV
on commit b3c55cf with an ideal source).

### Hold bench's operating point stopped on the varactor model
Cause: with the oscillator on the filter the operating point's first Newton steps overflowed the
varactor model's cosh, and with the coil in place and the oscillator off the tank rang under 5 ns
steps until it overflowed at 16.7 us at ss_cold.
Fix: the operating point that sets the hold level leaves the oscillator out (its wells move the
level by microvolts), and the tank nodes sit on sources at vdd, as the coil holds them at DC.

### Relock cases compared the band with the first lock's
Cause: the first `relock_from_0v` and `relock_from_vdd` cases asked the relock to end on the first
lock's band. At ss_hot and ff_cold the relock ended one band lower even with an instant hold,
because the counts start at another phase of `fb` after a restart and the middle channel sits near
a count edge between two bands.
Fix: the cases check the plant's line at the first band count against a tenth of a count at the
band's local slope, and that the band is one the search can end on from the hold level.

### Hold's rise kicked the drivers' stack nodes below ground
Cause: while hold is asserted, `up` and `dn` rest low, so the stack nodes under them in the two
drivers that fold in hold (`upd_mid`, `dno_mid`) float, and `holdb`'s fall kicked them about
0.15 V below ground. `XMupd_n1` saw 2.038 V at ff_cold and ff_slow_passives (`hold` bench; 2.073 V
on the first hold). A wider hold inverter brought tt to 1.954 V but made the corners worse.
Fix: a narrow PMOS from vdd on each stack node, gated by `holdb`, lifts the node while hold is
asserted and is off otherwise. With the first on `upd_mid` alone the worst moved to `XMdno_n1`
(2.029 V at ff_cold). With both the pump's largest device voltage in the `hold` runs is 1.850,
1.788 and 1.923 V at tt, ss_hot and ff_cold and 1.731 to 1.917 V at the four crossings (`hold`
bench, schematic, commit 137a70e).

### Spur figure from a preset start (open)
Cause: the ripple runs start from preset states and fit the last two of four reference cycles, so
the fitted reference tone can hold the tail of the start (D27). On these cells the 0.715 V jump of
the review was not reproduced: at ss_hot and 0.4 V with the extracted divider the line rises about
20 mV in the first 4 ns as the tank starts, and the bench gives 61.9 uV (commit d32bd2f). Refitted
over two and three periods the same tables give 61.9 and 132.4 uV, 6.6 dB apart. Attempts, each
with the divider at its searched code and the filter's input held through the first cycle, the
line preset from R2 times the pump current, and runs of one ngspice session that stop once the
change of the line's drift over the last two periods is under 100 uV (at most six cycles):
1. Last-cycle charges against both windows' phasors: ss_hot 0.4 V 26.4 and 29.4 uV (0.94 dB), tt
   0.4 V 41.8 and 50.4 uV (1.63 dB), refitted from runs that stopped on a varactor model error in
   an `op` between runs.
2. Each window's phasor paired with the charge over the same window, runs 20 ps either side of the
   held-output null: tt within 0.44 dB at every point (-75.28 dBc), ss_hot 1.34 and 2.70 dB at
   0.4 and 0.85 V, ff_cold 1.10 dB at 0.4 V (`pfdcp` bench of the settled start, extracted divider).
3. The second run placed at the null that the first run's charge predicts: ss_hot 0.4 V 2.45 dB,
   since the held-output slope is steeper than the filter's and the null became an extrapolation.
Fix: not taken, since the bench would fail its 1 dB check at ss_hot and ff_cold and leave the
static phase error there unjudged. At zero charge only 15 to 45 uV are left, a small difference of
phasors of 300 to 1200 uV, while the pump's charge drifts 0.5 to 1 fC a cycle for about a
microsecond as its source gates settle. Listed as `spur_start_state`.

### Follower offset set the static phase error at 0.4 V
Cause: near 0.4 V only the follower's low-Vt PMOS pair works, and at 20 by 0.5 um its offset left
the dummy leg away from `out` while the down switches are in triode, which the switches turn into
charge. With the bias cell's new devices shifting the draws, tt mismatch sample 15 read 50.88 ps at
0.4 V against -2.4 ps at 0.85 and 1.3 V (sigma at 0.4 V 16.4 ps against 9.4 ps mid-window).
Fix: the pair is 40 by 1 um, four times the area. The same 20 samples give 2.23 to 39.45 ps, sigma
14.1 ps at 0.4 V (`signoff sim signoff/sahclk.toml pfdcp --corner tt --samples 20` on the cells of
commit 6d7d2f4, schematic). Nominal static phase error 7.06, 20.99 and 8.54 ps at tt, ss_hot and
ff_cold, spur -71.44, -77.58 and -70.73 dBc, and the pump's largest device voltage 1.942 V at ff_cold
(`pfdcp` runs on the same cells).

### Divider presets on port names
Cause: `loop.STATE` presets `xpll.xilfd.outp` and `xpll.xilfd.outn`, which are the cell's ports
(`divp` and `divn` above it), so ngspice ignores both in every deck with either divider.
Fix: the presets name the output nets (`xpll.divp`, `xpll.divn`), which exist in every deck (Divide-by-2,
"Presets away from the held level railed the loop's amplifier").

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

### Runt up pulse under the routes to the pump
Cause: the pump's benches drove the pump from the detector without the 6 fF routes that the loop
carries on `up`, `upb`, `dn` and `dnb`. With them, the detector's output inverters (0.84/1.68 um)
drove 12 to 17 um of pump gates each, and in the settling run at ss_hot the up pulse that ends
each pulse pair (about 260 ps) peaked at 1.44 V. Near zero offset the up switch then hardly
turned on, and the net charge against edge offset rose at 2.9 mA (tt) to 3.7 mA (ss_hot), three
to five times the pump's current, where the bench without the routes read 1.5 to 1.7 mA. In the
cycles after the step the settling run, which has the routes, gave 120 to 170 fC a cycle more
than the pump's bench driven with the same edge sequence.
Fix: the output pair's last inverters are three times as wide (2.52/5.04 um), and its pass gate and
the complement's middle inverter twice. The pump's benches carry the loop's routes. Near zero the
charge now rises at 1.2 to 1.5 mA against 0.78 to 1.07 mA of DC current at tt, ss_hot and ff_cold,
and it crosses zero within 15 ps of zero offset (held output at 0.85 V, development runs of the
pump's charge with the routes).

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

### Divider left its divide-by-2 mode at ff_cold
Cause: the bias current followed 1/R of the poly, 18 % high at ff_cold with signoff's low
resistance, so code 0 free-ran at 0.7565 GHz, above the 0.7328 GHz that 45.8 MHz needs. The search
then ended on code 3, where the ring under the 1.37 V tank swing jumped to a mode near 1.38 GHz and
followed the input 1:1.
Fix: the divider's current comes from a beta multiplier of its own with a triode NMOS in place of
the resistor, so it goes as mobility times Vt squared (19.6 uA at ff_cold, 20.0 at tt, 21.7 at
ss_hot). Code 0 now free-runs at 0.663 GHz at ff_cold and the searches end on codes 9 to 21 over
the corners, where every walk at both swings holds lock from 1.4331 to 1.5755 GHz.

### Small-swing mode at a low code under a large swing
Cause: at ff_cold (development corner) with a 1.5 V differential peak at code 2, inputs of 1.38 and
1.4656 GHz pushed the ring into a mode near 1.15 GHz with half its usual swing (0.38 against 0.72
V), injector then biased just below conduction. The codes that the searches end on (11 and up at
ff_cold) held lock at 1.77 V.
Fix: none needed at the searched codes. With the injector biased into conduction (below), code 5
holds lock from 1.4331 to 1.5755 GHz at 1.45 V at ff_cold. The bench walks only the codes that the
searches can end on, so a lower code is not covered.

### Lock range ended 4.5 % below the channel at ff_cold's least swing
Cause: with the injector gate biased just below conduction (1.53 V against a ring common mode of
1.23 V), the injector drew more average conductance under the tank's swing than in the search, so
the ring's centre in operation sat above its searched frequency. At code 17 and 1.0 V the walk
down from 1.536 GHz slipped at 1.4509 GHz, the row's own edge (signoff run at ff_cold, which
printed 1.4899 GHz because the phase at 1.4669 GHz was still settling). A 16 um injector held lock
only to 1.4509 GHz.
Fix: the two bias diodes are 1.5 um wide in place of 6 um, which raises the gate to 1.71 V at
ff_cold, so the injector conducts over most of the cycle and its average conductance moves little
with swing. The walk then holds lock to 1.4331 GHz.

### Trim steps up to 1.26 % at ss_hot
Cause: the injector biased into conduction shortens each stage's hold, which speeds the ring more at
high codes (code 63 at ss_hot rose from 1.109 to 1.354 GHz) and widened the steps to 1.06 to 1.26 %.
Fix: the trim current units are 0.6 um wide against the 0.7 um reference units. Steps are now
0.97 to 1.10 % at ss_hot, 0.89 to 1.03 % at tt and 0.69 to 1.01 % at ff_cold.

### Injection park switches saw 2.02 V
Cause: each switch sat on an injector gate, which carries the bias plus the coupled tank swing.
Fix: one switch parks the bias node, and each gate follows it to ground through its 103 kohm
resistor. The gates still reach 2.2 V, but against the ring nodes and not ground.

### Trim buffer PMOS at 1.86 V at tt
Cause: the trim lines hold the capacitor channels, and the small imbalance between the capacitors
on the two ring nodes kicked an unset line 60 mV below ground through a minimum-size buffer.
Fix: the buffers' output stages are four times wider. The bench gives 1.8302 V at tt and 1.9107 V
at ff_cold, the largest being this PMOS at 1.89 V.

### Free-running frequency drifts 0.8 % over the first 30 ns
Cause: from the loop's presets the ring's outputs start at 0.75 of vdd against a common mode of 0.65,
and the ring's first cycles are lopsided. The TSPC input stage, AC-coupled and biased through
290 kohm, takes this as an offset and recovers over about 20 ns, and its input capacitance moves
the ring. Presetting the TSPC input nodes did not help.
Fix: the search's free-running runs count from 16 to 30 ns, within 0.1 % of the settled frequency.
The loop's own runs (sahclk.loop.free_running, 12 to 32 ns) read about 0.15 % low for the same
reason.

### Lock judged lost while the phase was still settling
Cause: at ff_cold's least swing the lock phase settles over about five output cycles after each
input step, 0.3 to 0.4 % of a period a cycle at first, and a 0.1 % period tolerance over a 5.5 ns
window read that as a slip.
Fix: the period tolerance is 0.3 %, and an unlocked ring that slips more slowly than that is caught
one stair further out, so an edge is resolved to one stair (1.5 %).

### No lock at the channel with ff devices, 1.71 V and 125 C
Cause: at that crossing of the specification's ranges (low R and C, `make crossings`) code 0
free-ran at 0.862 GHz on the schematic, 17.6 % above the 0.733 GHz that 45.8 MHz needs, because
the divider's own bias core rises with temperature (22.5 uA there against 17.0 uA with ss devices
at -40 C) and the ff devices speed the ring too. The search ends on code 0 and the ring does not
lock at 1.4656 GHz. The drawn divider changed little there: code 1 free-ran at 0.852 GHz as
extracted (first `ilfd` run on the extracted divider).
Attempts, each on the extracted divider, judged by free-running runs of codes 0 and 63 through
`signoff sim` at the crossings and the three corners:
1. Fixed tail cut from 40 to 28 fingers, trim as before. Code 0 fell only to 0.745 GHz at that
   crossing, while code 63 fell to 0.749 GHz with ss devices at -40 C, under the 0.768 GHz that
   48.0 MHz needs. The trim spanned a factor of 1.5 to 1.9, less than the 1.87 spread of code 0
   between the two crossings.
2. Fixed tail of 24 fingers and the trim step widened from 1.2 to 1.8 um. Code 0 ran at
   0.685 GHz with ff devices at 125 C and code 63 at 0.992 GHz with ss devices at -40 C, so the
   trim spanned both ends of the channel at both crossings. But the ring then ran on less current
   at its searched code, and on the cell alone at ff_cold (code 18, 1.5 V) it locked for 10 ns and
   then stopped, both outputs equal, as the injector shorted the weaker stage (`ilfd` bench of
   `signoff/ilfd.toml`, schematic).
3. Fixed tail of 40 fingers again and the capacitor trim 1.5 times larger, which slows code 0
   without taking current from the ring. Code 0 ran at 0.807 GHz at that crossing, still 10 %
   above the channel, and at 0.7005 GHz at ff_cold, within 1.3 % of the plan's 0.71 GHz.
The three attempts showed that the trim cannot take the spread of code 0 between the crossings
without weakening the ring, so the bias was changed next. Attempts 4 to 8 are development runs of
the extracted divider in the `ilfd` bench's deck (the loop's bias cell, TSPC load and routes), a
search at 45.8 MHz and walks at the lowest code it can end on, at tank swings given to the walk:
4. The divider's bias from the short resistorless core alone (Bias, above). Code 0 now runs at
   0.7138 GHz and code 63 at 0.9705 GHz at that crossing, and the search ends on codes 14 to 22
   (`ilfd` bench on the cells of commit 291df5e), so the divider centres. At code 14 it locks from
   1.4436 GHz to past 1.5755 GHz at 0.9 and 1.0 V of tank swing, but at 1.05 V and above it does
   not lock at the channel at all. The ring's own swing there is 0.46 V differential at code 14
   against 0.65 V at ss_hot, since the low-Vt loads clamp it at ff and 125 C, and the injector,
   whose gate sits 0.37 V above the ring's common mode, pulls it into a small-swing mode near
   1.2 GHz. The amplitude loop holds the tank at 1.17 to 1.26 V at that crossing.
5. Three injector fingers instead of four: lock at 1.0 V, none at 1.25 V.
6. Injector coupling capacitors 4 by 4 um instead of 5.4 by 5.4 um: the same as attempt 5.
7. The injector's gate bias one diode lower: no lock even at 1.0 V.
8. Injector length 0.25, 0.30 and 0.35 um instead of 0.15 um: lock at 1.25 V, none at 1.4 V, for
   each length. At 1.25 V this leaves nothing for the 1.26 V that the tank reaches there.
Fix: attempt 4 is kept, so the divider centres at every corner and crossing, and the cell is
unchanged. The ring needs more swing of its own at ff and 125 C (a stronger latch, or more current
with more capacitance at the same frequency) before it can lock at that crossing. The row stays in
`signoff/pending` with the best figure, lock at up to 1.0 V of tank swing.
Closed by the held-swing ring (the entries headed "Held-swing ring" below): its loads are in triode
with their gate set by a common-mode loop, so the swing is the tail current times the loads'
resistance and no longer a threshold's, and its PMOS injectors conduct all through the cycle. At
that crossing the search now ends on codes 31 to 35, code 0 runs at 0.4350 GHz and code 63 at
1.2303 GHz, and every searchable code holds lock 8 % beyond both ends of the channel, the end of
the walk, at the tank's 1.14 to 1.23 V (`ilfd` bench on the extracted divider, commit d5a2bca, with
the other three crossings the same).

### Divider searched cold loses lock when hot, with ff devices
Cause: the `ilfd_drift` bench searches the trim at one temperature end and walks the lock range at
the other, on the extracted divider fed by the bias cell, at 0.9 V of tank swing. With ff devices a
divider searched at -40 C runs 5 to 7 % faster at 125 C at the same code, and there its lock range
reaches only one 1.5 % stair below the ring's own centre, since the ring's swing is small at ff and
125 C (previous note). The channel then lies below the lock range.
Attempts:
1. The long resistorless core, which rose with temperature: `drift_margin_min_pct` -28.25, with
   -7.43 to -12.00 at tt and -22.18 to -28.25 at ff (run of commit fc23034).
2. The short core (Bias): -6.57. tt and ss hold at least 2.12 % in every case, and ff searched at
   -40 C gives -1.57 to -6.57 (run of commit 50d01fb).
3. Two Vgs/R fingers in place of one of the core's, to make the current fall faster with
   temperature. Worked out from free-running runs of codes 0 and 63 at the three corners and four
   crossings before any drift run: code 63 fell to 0.7682 GHz at ss_hot, with nothing left for the
   0.768 GHz that 48.0 MHz needs, since the Vgs/R part follows the poly, which is high there.
Fix: attempt 2 was kept until the held-swing ring replaced the ring. On that ring
`drift_margin_min_pct` is 1.58 (`ilfd_drift` bench, commit c4114c0): 19 of the 24 cases hold
2.75 % or more and the other five, all at 1.89 V, 1.58 to 2.20 %, the least with tt devices at
48.0 MHz, searched at 125 C and walked at -40 C. With ff devices every case holds 3 % or more,
the end of its walk (`doc/divider.md`).

### Bias mismatch wider than the trim
Cause: with `mult` set with `m` the bias cell's `iref_ilfd` spreads 8.9 % (sigma) at ss_hot and
13.2 % at ff_cold, and the ring follows it 0.91 % for 1 %. The LVT PMOS mirror of the divider core
sets most of it (`XMIP2` 8.1 %, `XMIR` 5.7 %, `XMID` 4.8 % alone at tt). The committed cells give
`cover_pct` 1.116 % at ss_hot nominal, and the least of 20 samples is -17.783 % at ss_hot and
-1.347 % at ff_cold (`ilfd_trim` bench, commit 2985b89). Attempts, each with 20 samples at both
corners on the extracted divider:
1. The core at 16 times the area (`XMIP1` to `XMIP3` w=6 l=8, `XMIR` w=22.6 l=8, `XMID` w=16 l=8)
   and the output at w=3.0 l=4: sigma 2.7 and 4.0 %, least cover -0.355 % and 4.560 %.
2. The same with the output at w=3.08: 2.125 % and 2.577 %, which meets the row. The core then
   needs 4.8 us at tt and 5.9 us at ss_hot to start after enable, against the sequencer's 48-cycle
   step (about 1.0 us).
3. As 2 with the NMOS pair and its start-up sense doubled, so the current is nearly flat in
   temperature: 2.69 % and 8.88 % (scratch copy of the bench that matched signoff's figures on two
   samples). Its start-up was not run; the core capacitance is that of attempt 2.
The margins at the two ends add up to what the bias current's ratio between ff_cold and ss_hot
leaves (1.22 with attempt 2), and the divider alone, with the bias cell's mismatch taken out, still
spreads code 63 by 2.2 % (its reference diode is one device against forty tail fingers). Three
sigma beyond 2 % at both ends needs about 29 %, so it is out of reach with this core and ring.
Fix: none of the three was taken. The row was met by the held-swing ring with its trim's span
widened and its bias core changed together:
4. The ring's tail ratio from code 0 to 63 at 1.77 and the capacitor trim for the rest, so code 63
   over code 0 is 2.85 to 3.10 at the three corners (0.394 and 1.173 GHz at tt, logic plant
   parameters of commit c4114c0); the ring's reference
   device in four fingers placed among the tail's; the bias core of the Bias section with its
   currents at 58 to 72 uA. The least cover of 20 samples is 19.776 % at ss_hot (sample 16) and
   36.830 % at ff_cold (sample 15), and the core starts in 0.26 to 0.46 us after enable at every
   corner and crossing (`ilfd_trim` bench with 20 samples on the extracted divider, commit
   3c564e6; `bias` bench). Counted from 80 ns, the clean-clone CI run of commit 27679b8 gives
   19.598 % and 37.011 %.

### Enlarged divider core crept to its current
Cause: at 16 times the area the core's node capacitance grew while its currents stayed, and the
resistorless loop's gain near its operating point is close to one. After the start-up kick
released at about two thirds of the final current the core crept for 2 to 3 us.
Fix: not found. A follower onto `ilfd_rgate` while the kick is on gave 3.85, 4.66 and 3.04 us at
tt, ss_hot and ff_cold, a kick four times wider 3.75 and 4.55 us, and a later release 2.73 and
3.43 us (scratch runs of the `bias` bench's enable toggle). The committed core starts in 0.15 to
0.64 us at every corner and crossing (`bias` bench, commit 2985b89).

### Held-swing ring: amplifier without headroom at the ring's common mode
Cause: the first common-mode loop compared the ring's common mode (vdd less 0.25 V) directly. An
NMOS pair there needs its drains above its sources, and its PMOS load (regular threshold, 1 V)
left them at 0.6 V, so both inputs sat in triode and `vbp` stuck at 0.6 V (scratch deck, tt).
Fix: the level is sensed through equal 80 kohm units to a node at half the common mode, and the
reference is 5/12 of vdd from the same units, so the held common mode is 10/12 of vdd by ratio.

### Held-swing ring: the peak swing followed temperature
Cause: with saturated loads and a latch pair 60 % of the tracking pair, the loop held the average
level but the waveform rounded off when hot, so the peak swing fell from 0.49 to 0.37 V and code 0
ran 21 % faster at 125 C than at -40 C at a fixed bias current (scratch runs, tt, 1.8 V).
Fix: triode loads and a latch pair as wide as the tracking pair, so each stage switches fully and
the held average holds the peak too. Code 0 then moved 4 % and code 63 -4 % over temperature.

### Held-swing ring: the trim ran out of headroom behind a current split
Cause: a pair of devices under each stage split the tail between the tracking and latch pairs,
and left the tail node at 0.19 V at ss_hot, so code 63 delivered 30 % less current than at ff_cold
for the same bias (scratch runs).
Fix: both pairs share the tail node. The split follows their widths while both gates are high.

### Off-biased NMOS injectors moved the ring's centre in lock
Cause: an NMOS across the outputs, biased below conduction as in the first ring, conducts only
near the tank's peaks, and its average conductance grows with the swing. The ring then ran 3 %
(tt) to 16 % (ff_cold) above its searched frequency under 0.9 V of swing, and at ff_cold it did
not lock at the channel from the preset at all (48 um injector, scratch runs on the cell alone).
Fix: PMOS injectors that conduct all through the cycle, their gates biased from the loop's
reference about 0.75 V under the common mode, so their conductance follows the tank nearly
linearly and its average under the swing stays what the search saw. At 2 um the lock range beyond
the output range was 4.6 % at ss_hot's least swing, at 3 um 10.9 % (scratch runs, schematic).

### Presets away from the held level railed the loop's amplifier
Cause: the benches preset both stages' nodes lopsided. The operating point then saw a common
mode a few millivolts off and put `vbp` at its lower rail, and the ring ran at 1.3 GHz for about
10 ns while the gate recovered, so the first stair of a walk was still unlocked at 22 ns.
Fix: only the outputs are preset, 0.86 and 0.81 of vdd about the held 10/12, so stage 1 and the
loop settle where they will stay. The earlier presets named `xilfd.outp`, a port, which ngspice
ignores with a warning, so they had never been applied.

### First time step failed after gmin stepping
Cause: from the output presets, dynamic gmin stepping sometimes ended on a point from which
ngspice could not take the first time step ("Timestep too small; initial timepoint"), in about
one run of twenty, depending on the preset to a millivolt. Source stepping (`gminsteps=0`) started
most such runs, and a gmin of 1e-13 the one bias-step run that source stepping did not.
Fix: transient runs try the default settings, then source stepping, then the smaller gmin, and only
that failure moves on (`sahclk/loop.py`, `tests/test_loop.py`).

### Held-swing ring: free-running counts taken before the ring settled
Cause: from the presets the ring's common-mode loop, the injector gates behind their bias
resistors and the TSPC input (biased through 290 kohm) settle over 20 to 30 ns, and move the ring
by up to 3 % meanwhile. The trim search's runs counted from 16 ns, so adjacent codes read up to
4.8 % apart and some steps backwards (logic plant parameters of commit 652cc45: steps -1.25 to
4.76 % at tt).
Fix: every free-running run of the searches counted from 34 to 50 ns (`sahclk.loop`, commit
3c564e6). That was not late enough. Once the ring starts, its common-mode loop moves `vbp` about
25 mV within 10 ns, and the injector gates follow through their bias resistors and 128 fF
capacitors with a time constant of about 17 ns (code 17 at tt, the plant-parameter deck run to
250 ns with the gates probed), moving the ring up or down by the code, so the logic
plant parameters measured on commit 505dd28 still read steps of 0.69 to 2.78 % at tt, while runs of the
same decks to 250 ns gave 1.63 to 1.81 % for the same codes (scratch runs of codes 17 to 21, 36
and 37). The runs now count from 80 to 100 ns (commit c4114c0), within 0.06 % of the frequency at
200 to 250 ns.

### Model bench: a band reached only through the free-running ring had no control input
Cause: the model bench measured the control input on the bands that its band search could end on
with the ring following the tank. Its replay of the sequencer also follows the band search at each
trim code, where a band beyond the ring's injection range counts the ring's own frequency, and at
tt that search could end on band 7 at 47.4 to 48.0 MHz. The lock-time replay then asked for band
7's fitted control input and stopped with `KeyError: 7`, so the CI run of commit 3c564e6 measured
no jitter, bandwidth or lock time at tt, and the pump's planted fault, judged on the bandwidth
row, could not be caught.
Fix: the bands measured are those of both searches, `calibration.held_bands` replaying the band
search at each code the trim search can end on (commit d5a2bca,
`test_held_bands_add_the_bands_a_free_running_ring_leads_to`).

### Model bench: the trim search counted the ring before it settled
Cause: the model bench's own free-running runs (`measure.divider_frequency`) still counted from 8
to 18 ns after the searches' runs moved to a later window. At tt code 37 read 0.7605 GHz against code
38's 0.7460, and code 40 5.5 % above code 39. The replayed search could then end on codes 37 or 40
at 47.45 MHz and 37, 39 or 40 at 48.0 MHz, and at each frequency one path counted every band flat
and parked with `vco_fail` (`lock_time_us` inf, two parked paths; `model` bench at tt, commit
d5a2bca).
Fix: the model bench counts in the same window (commit 505dd28,
`test_divider_frequency_is_counted_after_the_ring_settles`). At tt every path then locks, the
longest in 22.511 us, and so at ss_hot and ff_cold (`model` bench at the three corners, commit
505dd28).

## Divider layout

### The kit's device generators did not load
Cause: the KLayout cells of the kit import gdsfactory, which the machine does not have.
Fix: `make layout` runs the layout script in a virtual environment of its own with the pinned
gdsfactory that those cells were written for (`layout/requirements.txt`).

### Implant spacing and off-grid vertices
Cause: the device generators draw each transistor's implant 0.125 um around its diffusion, so
slices 0.5 um apart left 0.25 um gaps of nsdm (rule 0.38 um), and via centres taken from
finger centres fell on half the 5 nm grid.
Fix: one implant over each row of devices, and every coordinate snapped to the grid.

### Last finger of the tail off the tail node
Cause: in the tail's sub-row a loop variable took the name of the centre line, so the tail bus
ended short of the last strip. LVS found the last switch finger of the fixed slice on a net of
its own.
Fix: the loop variable renamed.

### Trim lines crossed in the upside-down sub-rows
Cause: the switch gates of the flipped sub-rows were taken to the trim line given in the
sub-row's own coordinates, so after the flip each landed on the mirror-image line. LVS found
trim0 on vdd, trim1 on trim5 and trim2 on trim4.
Fix: the target line is mirrored with the sub-row.

### Bit 0 of the tail off its buses
Cause: its 0.6 um mirror and 1 um switch were shorter than the heights of the bit plate and the
tail bus.
Fix: the mirror's drain strip carried up on met1 to the plate, and the switch drawn 2 um wide
like the other trim switches (the schematic follows).

### Ring nodes loaded by their rails
Cause: in the first extraction each ring node carried 66 to 73 fF of wiring, 14.7 fF of it
between the outp and outn rails, which ran side by side over the whole block.
Fix: complementary rails kept apart and 1.2 um between rails, each cut to the span of its own
risers. Each ring node now carries 61 to 67 fF, 6.6 fF of it between outp and outn
(`signoff extract signoff/sahclk.toml ilfd` on the layout as committed).

### Per-finger netlist too slow for the benches
Cause: Magic writes one instance a finger, 705 in all against about 100 in the schematic, and the
extracted divider ran about 15 times slower. The divider's own bench passed its 30 minutes at tt
and the `ilfd` bench its 45 at every corner (first runs on the extracted divider).
Fix: `layout/merge_fingers.py` merges parallel fingers into instances with m, keeping every
capacitor, and the benches simulate that netlist (`extracted` in both configurations).

### Trim steps uneven on the extracted divider
Cause: not found. The free-running runs of the `ilfd` bench on the extracted divider (commit
b65469e) give steps between adjacent codes near the channel of 0.27 % to 1.89 % at tt, 0.39 % to
1.43 % at ss_hot and 0.30 % to 1.86 % at ff_cold, against 0.7 % to 1.1 % on the first schematic.
The largest step is where bit 3 turns on (code 23 to 24) and the next one is the smallest at tt
and ff_cold, which may be the tail's bit-3 slices against bits 0 to 2 or the 0.1 % accuracy of a
14 ns count. Every measured step is positive, and the lock range (9.35 % or more beyond the
channel alone) covers half the largest step many times over.
Fix: the held-swing ring's steps are even. Over all 64 codes they run 1.52 to 1.93 % at tt, 1.31
to 2.19 % at ss_hot and 1.75 to 1.91 % at ff_cold, none backwards (logic plant parameters of
commit c4114c0, counted from 80 ns). Part of the unevenness seen on the rings before was the
count's early window (the note "Held-swing ring: free-running counts taken before the ring
settled").

### Layout fault refused by its own build
Cause: the fault first rebuilt with `make extract`, whose `signoff extract` runs the match and so
stopped the build before `signoff run` could judge the fault, which counts as no catch (first
clean-clone CI run of this change).
Fix: the fault rebuilds only the GDS (`make layout`), and lvs refuses it.

### Resistor width outside the kit's generator
Cause: the common-mode loop's units are `res_xhigh_po` 1 um wide, and the kit's resistor PCell
offers only its fixed widths (0.35, 0.69, 1.41, 2.85 and 5.73 um).
Fix: the script calls the generator's own drawing routine with the 1 um width, and Magic
extracts the unit as w=1 l=40 (a three-unit test cell, DRC and LVS clean). Units 1.6 um apart
failed urpm.2 (0.84 um) until one urpm rectangle covered the whole array.

### Injection capacitor's gate tab near the plate
Cause: the met3 from the injector's gate to the capacitor's bottom plate ran within 1.34 um of the
capm edge, and Magic counted it as unrelated metal (capm.11, first DRC of the redrawn stages).
Fix: the bottom plate is widened on met3 towards the gate, so the tab is part of the metal that
surrounds the capacitor.

### Well tie too close to the trim capacitors
Cause: the load's n-well tie stood 0.55 um from the last trim capacitor, which left 0.3 um of
nsdm spacing (nsdm.1) and 0.3 um from n-diffusion to the well (diff/tap.9), first DRC of the
redrawn stages.
Fix: the tie moved 0.15 um outward.

### Trim bits 1 and 2 shorted between the tail's sub-rows
Cause: the two sub-rows hold different bits in the two centre slots beside the reference finger,
and their switch gates rose to the trim lines on met1 at the same x, so bit 1 of the upper sub-row
overlapped bit 2 of the lower one between their lines. LVS of the first whole drawing found bit 1
and bit 2 on one net, and DRC found two fixed-slice vias 0.1 um apart (via.2).
Fix: the lower sub-row's gate risers stand 0.5 um to the right of the upper one's.

### Crossing line of stage1p short of its riser
Cause: the Q1 line's end took the wrong sign, so stage1p's line stopped left of the centre line
and never reached its riser, and the tracking gate of stage 2's upper half floated (LVS of the
first whole drawing).
Fix: the line ends at its own riser.

### Amplifier input runs on met3
Cause: the runs from the amplifier's inputs to the array's tracks began at the track's centre
line, which left a 0.15 um step at each corner (m3.1), and the two vias at the tracks' feet stood
0.2 um apart (m3.2), first DRC of the whole drawing.
Fix: each run covers its riser's width, and the sense via sits 1 um above the vref via.

### Sub-rows out of step with an odd fixed count
Cause: with 13 or 15 fixed fingers in a sub-row the two sub-rows split them differently, every
later slice moved by one finger, and the gate risers of the two sub-rows met (m1.2), found by
drawing the block with other sizes.
Fix: both sub-rows place their slices on common slots, each as wide as the larger of the two.

### Bias resistors' vias 0.64 um apart
Cause: after the bias resistors became 78 um of high poly they lie side by side over both stages,
and one resistor's bias-end via stack fell 0.64 um from the other's plate-end stack (m3.2, first
DRC of that drawing).
Fix: the bias end's via stands 0.6 um further out on its terminal.

### Bias resistor's via beside the other plate end again
Cause: the latch pairs of 6 fingers moved the capacitors 0.9 um outward, which carried stage 2's
bias-end via across stage 1's plate-end stack to 0.56 um from it (m3.2, first DRC after the
latch change).
Fix: the via stands 0.9 um along its terminal on whichever side is away from the other plate end,
so it stays clear as the stages grow or shrink.

### Poly cut short of the periphery rule
Cause: the kit's transistor generator draws the nitride poly cut 0.09 um above and below each gate
contact and 0.06 um beside the narrowest, which keeps the core area's licon.6 (0.045 um) but not the
periphery's licon.15 (0.1 um). signoff's deck holds only licon.6, so DRC passed; the kit's
sky130A.lydrc deck with its front-end section on, run flat on the drawing of commit aa2387d,
marks 1260 places (licon.15).
Fix: the script draws a cut 0.1 um round every poly contact in the top cell, and
`layout/poly_cut.py` checks licon.15 and npc.4 in `make layout`.

## Divide-by-16

### TSPC stages overshoot the device limit
Cause: clock and data edges couple through gate overlap onto nodes that float at a rail (the stack
nodes and `x`, `y` of each stage), 0.1 to 0.35 V past it, and the input stage's outputs and `clk`
overshoot by Miller current. The `tspc16` bench gave 2.19 V at tt and 2.26 V at ff_cold
(`XS1N2`), twelve devices over 1.95 V at ff_cold. Each kick is a fixed share of the swing, so no
sizing gets it under the 60 mV that 1.95 V leaves at 1.89 V.
Attempts: a static master-slave version gave 2.03 V. A local supply 0.45 V below vdd with a level
shifter held ff_cold to 1.57 V but stopped division above 1.1 GHz at ss_hot. A local rail `vlocal`
at 0.86 of vdd from a poly divider with 1 pF of MOS decoupling, feeding the input stage and the
toggle stages, with small pre-inverters ahead of the clock buffer and the output buffer on vdd,
gave 1.857 V at tt, 1.762 V at ss_hot and 1.9485 V at ff_cold, but 1.9549 V at ff_slow_passives,
and at ss_cold `vlocal` sat at 1.30 to 1.36 V and division stopped above 1.0 GHz.
Fix: the same rail, set instead by two diode-connected NMOS (10/0.5 um, eight each) fed from vdd
through about 500 ohm, so it follows the NMOS threshold and sits at 1.50 to 1.58 V at ss_cold and
1.57 to 1.63 V at ff_cold. Every device stays at or under 1.9426 V at the three corners and four
crossings (worst `XN6` in the output buffer, which stays on vdd), with division from 0.4 to
1.4 GHz at all seven (`tspc16` bench, schematic, commit af9761f at the corners and c642261 at the
crossings). The price is the clamp's shunt current (0.17 to 0.38 mA in all, from 0.11 mA)
and the delay, 809 to 1157 ps at tt (summed stage by stage from the bench's tables by a script
that is not committed).

### Trap ringing read as device voltage
Cause: the `tspc16` bench's largest step was a fiftieth of the input cycle, 50 ps at 0.4 GHz, and
trap integration rang for several steps after the input stage's 30 ps edges, about 0.1 V on `bp`,
`bn` and the dummy output. The same deck read 2.060 V at 50 ps and 1.960 V at 20 ps.
Fix: the bench holds its step to 20 ps. The earlier figures of the cell on vdd were read at the
50 ps step and may be up to about 0.1 V high.

### One count short at 1.4 GHz at ss_hot
Cause: not the divider. At ss_hot and 1.4 GHz every stage of the cell on vdd toggles every 1, 2,
4, 8 and 16 input cycles with full swing, and that cell divides at 1.9 GHz there (decks built from
the bench's own circuit, schematic, not committed). The output's rising edge
settled within 2 to 7 ps of a rising input crossing, and the input stage's AC-coupled bias, still
drifting in the judged window, carried the edge across that crossing, so the bench counted 15
rising input edges in one period of exactly 16 input cycles.
Fix: the bench counts the input crossings of the direction that lies farther from the output's
edges, half an input cycle from the ambiguous one, and its tests check that a divide-by-15 still
reads 15.

### Slow output edge at ss
Cause: the final PMOS was too weak (104 ps rise).
Fix: 6 um in two fingers, 84 ps.

### fb miscounted the free-running divider with ss devices at 1.71 V and -40 C
Cause: during the trim search the divider free-runs at 0.31 to 0.46 V differential peak over the
corners and crossings (`search_count` runs of commits b70e891 and 88da1a7), far less than in lock,
and the `tspc16` bench had only ever driven the cell with 0.8 V a side. With ss devices at -40 C
the standard gain inverters' thresholds summed to nearly the 1.56 V local rail, so at their
self-bias point they were close to weak inversion. Driven alone by a 0.42 V sine at 0.8 to 1.07 GHz, the
cell swung `ap` only 0.5 to 0.6 V peak to peak, and the second inverters could not overturn the
cross-coupled pair (scratch decks of the cell, not committed). The `search_count` bench on the old
cell (ss_hot's devices, supply and passives at -40 C, commit b70e891) found 44 of 64 codes
miscounted. From 0.50 GHz fb dropped an input cycle every other period, from 0.62 GHz its periods
held 16 to 25 divider periods, from 0.82 GHz 41 to 187, and from about 1.0 GHz it gave no edge. The
shipped logic, counting such an fb, raises the trim to code 63 and parks with `ilfd_fail`.
Attempts, on the cell alone driven by sines through 700 ohm at seven corners and crossings (the
same scratch decks): the gain inverters and the pair on vdd instead of `vlocal` still failed at
ss_cold at 1.4 GHz with 0.32 V; low-threshold gain inverters with a 2 um first PMOS held 0.15 V
everywhere but loaded the divider's output with 7.3 fF instead of 5.4 fF (an AC run of the input at
750 MHz and tt), which would have moved the ring and its trim; with a 1 um first PMOS they failed
at 1.4 GHz with 0.15 V at ss_cold and ss_hot; a smaller second stage let the pair win.
Fix: both gain inverters on low-threshold devices (the first PMOS 1.2 um by 0.35, so the input
stays at 5.46 fF at tt by the same AC run) and the pair at 0.3 um length. In the scratch decks the
cell alone divides down to 0.2 V differential peak up to 1.4 GHz at every corner and crossing. The
`search_count` bench finds no code miscounted at tt, ss_hot, ff_cold and at ss devices, 1.71 V and
-40 C (commit 88da1a7, extracted divider), and the ring's free-running frequencies moved by -0.11
to -0.32 % (the logic plant parameters measured again on that cell).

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

### The whole transistor loop runs longer than 30 minutes a corner
Cause: the whole deck costs 8 to 30 ms a time step (2,850 equations, 85 % of it device
evaluation, about 3.3 Newton iterations a step), and 50 steps a VCO cycle make 1,640 steps a
reference cycle. The first cut needed 90 cycles (35 to 39 minutes a corner in CI, 58 on a slower
machine). Even the re-balanced loop's 5 cycles before the step, about 24 to settle and 10 judged,
with the two idle runs, come to about 45 cycles, 20 to 35 minutes.
Fix: the `loop` bench takes the two-run form. A settling run keeps the detector, pump, filter and
bias on transistors and replaces the oscillator and dividers by one behavioural subcircuit fitted
at the corner (tuning curve of the preset band, control-input capacitance, the varactors' fast
share and time constant), which runs 45 cycles in about 2 minutes. Ten cycles of the whole loop on
transistors follow, started in lock with the reference 40 ps early, and must give one feedback
edge a cycle and a pump correction of the right sign. The whole loop through the step stays a make
target (`make whole-loop`).

### Settling run never settled
Cause: the first settling runs drifted 8 ps a cycle after the step. The pump's net charge had
collapsed (see the charge pump's entry on a sustained offset).
Fix: in the pump. The settling run's step measurement refuses a run that has not settled before
its last ten cycles, or prints a lower bound and `settling_run_settled = 0`.

### Settling at ss_hot 20.7 % faster than the model
Cause: in the CI run of commit 0faee17 the settling run at ss_hot settled in 479 ns and the model in
604 ns (11.4 % apart at tt, 3.0 % at ff_cold). Three attempts, each on the same fit at ss_hot
(development runs, schematic):
1. The pump's charge table measured at the lock voltage (0.77 V) in place of 0.85 V. The model then
   settled in 625 ns, further from the run, so the table's voltage was not the cause.
2. A charge table over the whole step (-2 to +0.4 ns), each offset taken one cycle after rest on
   the real filter with the oscillator's control load. The model's first four cycles after the
   step then matched the run within 2 % of charge, but the model settled in 687.5 ns. Held at one
   offset for twelve cycles the pump gave the same charge as after rest, so its own history was
   not the cause either.
3. The run's charge a cycle, taken from the current into the filter, against the same edge
   sequence driven into the pump's bench, found two differences between the run and the benches.
   The behavioural feedback's tanh edge (146 ps from 10 to 90 %) gave the detector 19 to 31 fC a
   cycle more than the benches' 100 ps clock edges at the same crossing error, and the benches
   lacked the routes from detector to pump (see the detector's runt up pulse).
Fix: the settling run's feedback edge is a clipped sine that rises in 100 ps, like the benches'
clocks and the divide-by-16's own output, the pump's benches carry the routes, and the detector's
outputs were widened. The `loop` bench runs of commit 25aae2f give 5.0, 5.9 and 8.1 % at tt,
ss_hot and ff_cold (settling run 896, 750 and 873 ns against the model's 853, 708 and 808 ns).

### Pump's zero-charge offset taken tens of picoseconds off
Cause: `charge_slope` took the roots of a parabola in seconds and coulombs. Its coefficients span
20 decades, and on a straight or nearly straight table the companion matrix put the zero up to
100 ps off (13 ps came out at 58 ps, 130 ps at 233 ps: the code of commit dd658f8 on hand-made
straight tables, numpy 2.4.6). The pump tables of the `model` bench are curved enough that the fix
left every model row of the clean-clone CI run of commit ad04f70 equal to the earlier runs. The unit
test's zero sat exactly on the 100 ps margin, so rounding decided whether it raised, and a fresh
machine failed it.
Fix: the parabola is fitted in ps and fC and its small root taken as c/q. Straight and nearly
straight tables with known zeros are checked to 0.1 ps in `tests/test_measure.py`, and the tests'
zeros sit 20 ps clear of the margin.

## Loop filter

### Phase margin near 30 degrees with the oscillator's load
Cause: the oscillator's control input presents 3.2 to 6.1 pF, against the 2 pF that the filter was
sized for, and all of it sits across C1 at crossover. With R2 = 8.2 kohm the pole that R2 makes
with that capacitance fell near the crossover. A hand calculation gave 26 to 46 degrees over Kvco
133 to 255 MHz/V, and the development loop overshot by 38 % after the 30 degree step.
Fix: R2 = 5.5 kohm, C2 = 200 pF, R3 = 460 ohm and C3 = 0.5 pF, which gives 46 to 67 degrees by the
same calculation. The bandwidth at the lowest Kvco is then 1.34 MHz, which the next entry mends.

### Bandwidth under 1.5 MHz and a slow tail after the step
Cause: the zero at 145 kHz sat twelve times below the crossover, so a closed-loop pole near it
decayed with R2 C2 = 1.1 us, and 400 uA with R2 = 5.5 kohm crossed over at 1.34 MHz at the lowest
gain.
Fix: C1 0.2 pF, R2 1.75 kohm, C2 250 pF (zero near 360 kHz, about 6.5 times below crossover), R3
500 ohm and C3 0.5 pF, with the pump re-balanced around them. A zero five times below the
crossover left only 46 to 48 degrees at the top gain by hand calculation.

## Loop model

### Varactor time constant three times the plan's
Cause: the plan took the varactor gates' RC as 43 kohm with 6.5 pF, 0.3 us, but the ladder taps'
own resistance adds to the gate resistors. The model bench measures 1.0 us at tt (0.83 to 1.25 us
over corners), with 0.83 to 0.87 of the settled gain reaching the tank at once.
Fix: the model takes both from the bench at each corner.

### Acquisition ran away in the cycle model
Cause: with C1 at 0.2 pF a pulse longer than about 1 ns drives the whole pump current through R2,
which would lift the filter's input by Icp R2, about 3 V.
Fix: the cycle model holds the pump output between 0 V and vdd, where the sources run out of
headroom.

### Divide-by-16 delay read one clock half-period late
Cause: a 4 ns test clock in the delay run gave 1.9 ns.
Fix: a 6 ns clock, which gives 0.8 to 1.0 ns.

### Lock time counted on one path of the sequencer
Cause: the model counted three band steps and accepted acquisitions of up to 1024 cycles, while
the sequencer also counts both end bands after flat counts (264 cycles more), parks on
`ilfd_fail`, `vco_fail`, `band_fail` and `acquire_fail`, and reruns both searches after 256
cycles of acquisition. Its constants were copied by hand, except the band wait.
Fix: the model reads the sequencer's constants from the RTL and replays every way both searches
can end, count by count over the starting phase, with the divider free-running outside its
injection range. A park counts as no lock, an acquisition is judged up to the timeout, and the
lock flag's three `fb` cycles are added. The `model` bench prints the paths at each channel.

### The last window before the timeout was never judged
Cause: a window is judged at the reference edge after its last cycle, and the acquisition run
stopped at the timeout's own edge, so a lock at cycle 256, which the sequencer accepts, read as a
timeout (found on reading the replay again after the CI run of commit 860fd36, in which every
acquisition locked by cycle 128).
Fix: the run goes on for one more edge (`test_acquisition_locking_at_the_timeout_counts`).

### Power counted the dividers at trim code 32 and the bias unloaded
Cause: the dividers' currents came from the whole-tank run at code 32, not the code the search
ends on, and the runs without the divider left the bias cell's `iref_ilfd` output open.
Fix: the trim search runs first and the whole-tank run uses its code, and a copy of the divider's
reference device loads `iref_ilfd` in the other runs. The `model` bench at tt (a development
`signoff sim` run on the working tree after commit 00f24eb, extracted divider, other blocks on
their schematics) gave 23.33 mW against 23.04 mW in the clean-clone CI run of commit 215aa35
(divide-by-2 1.97 against 1.86 mA, divide-by-16 0.11 against 0.08 mA, bias 0.15 against 0.13 mA),
and the CI run of commit 860fd36 gave the same 23.33 mW.

### Tests blind to a factor of two
Cause: `pytest.approx` keeps an absolute tolerance of 1e-12 beside its relative one, which is
larger than any figure in seconds, farads or A²/Hz, so such comparisons passed whatever the
value. Of 45 single-line mutants of `model/` and `sahclk/`, 23 passed every test, and one expected
value (the pump's window integral, 4000 fC where the current gives 3064.5 fC) was wrong unseen
(`make model-mutants` on the working tree after commit 00f24eb, before the new tests).
Fix: comparisons in scaled units or with `abs=0`, tests with hand-worked answers for each
survivor, and `make model-mutants`, which caught all 45, and 55 with ten mutants of the sequencer's
replay added (two of which needed a test of their own: counts spread by exactly two, and an
acquisition that locks only after the timeout).

### Failures that read as zero
Cause: a zero noise density was floored at 1e-300 or dropped as a noiseless device, seven guards
compared with `>` so that a NaN passed them, and four runs read their output files without
removing an earlier copy, so a run that wrote nothing could be read as one that had.
Fix: a density that is zero anywhere fails, except a device that reads zero at every frequency,
which sends no noise to that output. The guards are written so that a NaN fails them, and every
run removes its output files first (`tests/test_loud_failures.py`).

## Noise

### Impulse sensitivity of a sine came out skewed
Cause: each kick's phase was read from the reference run's edges, which earlier kicks had already
moved.
Fix: each kick's phase is read in the kicked run, against a second run with the same kick sources
at zero charge.

### Kicks all landed near one phase
Cause: kicks were spaced by a 32nd of the reference period, and the oscillator ran 1.7 % off it.
Fix: a short first run measures the period before the kicks are placed.

### 2 ps at the TSPC's input inverter
Cause: holding every node also held the nodes inside the kit's resistor subcircuits, whose end
resistances then fed noise into the outer node.
Fix: nodes inside the kit's devices stay free.

### Filter noise deck stopped in the varactor model
Cause: a 100 Mohm resistor held the filter's open DC level so loosely that Newton steps threw
vctrl far enough to overflow the varactor model.
Fix: a 100 H inductor sets the DC level, noiseless, a short at DC and under 1 % load at 10 kHz.

### Divider bias steps counted three ways
Cause: the locked run steps the ring's bias 0, +1 %, 0, -1 %, and the first measurement counted
every change of level, so the return from +1 % to nominal read as a third case labelled -1 %.
Fix: only steps away from nominal are cases, and each return sets the next baseline.

### Synthetic bias step split an edge
Cause: the first test signal stepped the phase of a square wave at one sample, which split one
edge into three and failed the lock check.
Fix: the test's phase ramps over 1 ns on a sine, so the crossings interpolate well inside the
0.02 ps tolerance.

## Logic

### Watchdog raised a lost reference in lock
Cause: the first watchdog brought the reference into the `fb` domain as a toggle. In lock the
`fb` edges fall on the reference edges, and with their jitter the samples could land alternately
before and after each change, so eight `fb` cycles read one value.
Fix: a 2-bit Gray count in place of the toggle, so a sample is the count or one less and moves at
least every other cycle.

### Band search flagged a live oscillator with the channel in an end band
Cause: at ff_cold with band 7 2 % below the target at the hold level, band 3, counted first, was
9.6 % below it, outside the divider's 8.5 % lock range. The divider free-ran near the target in
every band counted, the counts stayed flat and `vco_fail` was raised although band 7 would lock.
Fix: flat counts are followed by counts of band 0 and band 7. `vco_fail` is flagged only when all
five are flat, and otherwise the end band whose count moved off the flat level is taken. This adds
264 cycles, only in that case.

### Icarus 13 refuses `inside`
Cause: the sequencer used `state inside {...}`.
Fix: comparisons on the ordered state type.

### Setup missed at the slow corner
Cause: both Gray samples were taken on the falling edge of `ref`, so the decode, the subtraction,
the saturating adds and the compares into the rising-edge sequencer flops had half a period. A
quick OpenSTA run of the synthesised netlist of commit dd658f8 at ss_100C_1v60 with a 5 % derate
gave -8.07 ns (`make logic-timing`, no placement).
Fix: the second sample and the registered difference run on the rising edge. The same run on
commit e1575a1 gives +1.565 ns, on the release of the reference domain's reset into the falling-edge sample
flops, which have half a period and 177 loads on an unbuffered net; the worst data path has
+4.6 ns.

### Setup missed at the slow library's cold end
Cause: the flow first timed the slow corner at ss_100C_1v60 alone. At 1.60 V the ss cells are
slower at -40 C, and the routed logic of commit e1a8ce6, timed again with OpenSTA at
ss_n40C_1v60 on its own SPEF, had -0.934 ns on the band search's path into `flat_level`, where
the hot library gave +1.589 ns. The same reading found the divided clock constrained at 15 ns,
although the trim search free-runs the divider to 1.22 GHz, 76 MHz at `fb`.
Fix: the flow repairs and reports the ss library at both temperatures, and the slow rows take the
worse; `fb` is timed at 12.5 ns with the crossings bounded to match. The `flow` bench of commit
5ff3fad gives +0.682 ns at ss_n40C_1v60 and +3.133 ns at ss_100C_1v60.

### Lock windows lined up only through the counter's wrap
Cause: `window_timer` was never cleared, so the 32-cycle windows matched only because 32 is the
wrap of its five bits. A window of 31 cycles would never lock.
Fix: the timer is cleared at each window's end. The logic bench builds the RTL a second time with
a 31-cycle window and locks it (`lock_window_31`).

### A loss of lock counted in every bad window
Cause: with `auto_relock` clear the sequencer stayed in tracking and raised `lock_lost` at every
second bad window, so `LOL_COUNT` read 9, 19 and 29 after 10, 20 and 30 windows.
Fix: a loss is counted once until lock returns (`loss_counted_once_without_relock`,
`loss_count_saturates`).

### An acquisition that never locked retried for ever
Cause: a timeout on a middle band reran both searches with no limit, with only `busy` to show.
Fix: the third timeout in a row parks the loop with `acquire_fail` (`acquisition_never_locks`,
`timeouts_cleared_by_lock`).

### Lock flag made across two clock domains
Cause: `locked` was a reference-domain flop ANDed with the `fb`-domain watchdog flag, and
`phase_ok` fed several flops in the same cycle.
Fix: `locked` is a flop of the `fb` domain, set through a synchroniser and cleared at once by the
sequencer, and `phase_ok` is taken once a cycle on the falling edge.

### The logic bench let five mutants through
Cause: `make logic-mutants` on the first version of the new bench (38 single-line mutants) left a
flat threshold of 3, a settling wait of one cycle, timeouts kept after a lock, a loss count that
does not saturate and `phase_ok` read without its sample at no failure. No case counted the
search's steps, took the loop through timeouts and a lock, or made 256 losses, and the weak-band
case counted bands whose counts spread by three.
Fix: every channel case checks the length of the start-up, the divider search and the band search
in reference cycles, and the cases `timeouts_cleared_by_lock`, `loss_count_saturates` and a
`weak_band_steps` whose search counts bands 3, 5 and 4 were added. The run of commit e1575a1
caught 37 of 38. The survivor reads `phase_ok` directly, which is the same in the RTL simulation.

### Plant parameters left from the old divide-by-16
Cause: the logic bench's plant parameters carry a digest of the cells they were measured on, and
the mended divide-by-16 (commit 88da1a7) changed that digest. In the clean-clone CI run of commit
9985289 the bench failed its three parameter cases, and with them the logic's planted fault,
though the ring's free-running frequencies had moved under 0.25 %.
Fix: `make logic-parameters` measured the plant again on the mended cell at all three corners.

### Out-of-range case expected one flag where the search can end on two codes
Cause: the logic bench's plan gave `reference_below_oscillator` and `reference_above_oscillator`
the flag that the plant's rules raise with the divider centred exactly on 16 times the reference.
The trim search ends on the lowest code whose count reaches 64, and a code one count short reaches
it by phase. With the plant parameters of commit c4114c0 at ff_cold, 39.9557 MHz lies between code
20 (8.94 % from half of band 0 at the hold level, beyond the plant's 8.5 % lock range) and code 21
(7.33 %, inside it), so the search could end on either. The logic raised `vco_fail`, which by the
plant's rules means that the search ended on code 20 and every band count was flat, where the plan
asked `band_fail` alone (the logic bench of
the clean-clone CI run of commit fb39c96, one failure in 114 cases).
Fix: the plan takes every code the search can end on, the codes from the first whose count can
reach the window to the first that always does, with the window read from the RTL, and accepts
the flag of any of them raised alone (`test_out_of_range_flags_count_a_code_that_reaches_the_window_by_phase`).
At tt the expected flags are unchanged, and at ss_hot and ff_cold the case below the oscillator
now accepts either.

### A pulled end band read as flat (stated)
Cause: with the target 1 % above band 7 at the hold level at ss_hot, and with a 48.5 MHz
reference at ss_hot, only band 7 pulls the centred divider, and its count lies within one of the
free-running count of the other bands, so all five counts read as flat and `vco_fail` is raised
where `band_fail` or a lock was meant (logic bench runs while the cases were written, and the
`reference_48p5mhz` case of the clean-clone CI run of commit ad04f70).
Fix: none in the logic, whose counts cannot see a pull of under two counts. The datasheet states that
`vco_fail` means a dead oscillator or a reference beyond the oscillator's reach, and the cases
`end_band_{0,7}_cannot_acquire` put the target 2 % beyond the end band.


## Planted faults

### The pump's fault was never planted
Cause: the pump's planted fault replaces its two source lines whole, and `mult` was added to those
lines, so in the clean-clone CI run of commit 22cbe96 the patch did not apply and the fault check
ended in an error (the logic and oscillator faults were caught).
Fix: the patch carries `mult` with `m` on both lines, and `tests/test_faults.py` checks that every
fault patch applies to the tree, so a cell edit that breaks one fails the test suite.

### A swap of two band bits that no row would see
Cause: the first slip tried for the oscillator's fault wired the drivers of band bits 1 and 2 to
each other's switch. Bands 1 and 2 then lie three band steps apart, but each band spans more than
four steps (8.9 % overlap on a 2.5 % step at tt), so the bands still overlap and the `vco` bench's
rows would all have passed (worked out from the tt figures before any run).
Fix: the fault places every varactor the wrong way round, which turns each band's tuning over.
In the clean-clone CI run of commit e1a8ce6 the `vco_band_overlap` row read -10.9 to -12.9 % on
the faulty copy, outside its limit at every corner.
