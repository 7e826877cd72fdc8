# sahclk

sahclk is a 1.5 GHz integer-N charge-pump PLL on SKY130, built as clock IP for the sampling clock
of a data converter. A 45.8 to 48.0 MHz reference is multiplied by 32 to 1.4656 to 1.536 GHz. An
NMOS LC oscillator drives the converter's clock input through a CML buffer. The feedback path
starts with an injection-locked divide-by-2, a two-stage ring locked to the tank at a fraction of a
CML divider's power, followed by a TSPC divide-by-16. The ring is centred by its own calibration,
and the centred ring is then the yardstick for the oscillator's band search. Logic at the
reference rate runs both calibrations, detects lock and its loss, and holds the registers.

```
 ref ──►┌─────┐ up/dn ┌──────┐   ┌─────────┐ vctrl ┌────────────┐ tank ┌────────┐
        │ pfd ├──────►│ pump ├──►│  loop   ├──────►│ vco        ├─────►│ outbuf ├──► converter clock
  fb ──►└──┬──┘       └──┬───┘   │ filter  │       │ + coil     │      └────────┘
     ▲     │ phase_ok    │ hold  └─────────┘       │ band[2:0]  │
     │     │             │                         └─────┬──────┘
     │   ┌─┴─────────────┴──────────────┐                │ injection
     │   │ logic at fref (rtl/)          │ trim[5:0] ┌────▼──────┐    ┌─────────┐
     │   │ sequencer, calibrations, lock ├──────────►│ ilfd ÷2   ├───►│ tspc ÷16├──┐
     │   └──────────────────────────────┘ inj_en    └───────────┘    └─────────┘  │
     └────────────────────────────────────────────────────────────────────────────┘ fb
                   bias (beta multiplier) feeds pump, vco, ilfd and outbuf
```

## Results

Every row below comes from the clean-clone CI run of commit 22cbe96 (`.ci/run`, empty HOME, the
locked files beside it, 65 minutes). It ended SIGNOFF PASS for `signoff/ilfd.toml`. In
`signoff/sahclk.toml` every built row was met but the divider's trim cover over mismatch, which
stands in `signoff/pending` with the quadrature rows that are not built yet, and the run ended
SIGNOFF FAIL on its planted faults. The logic and oscillator faults were caught, but the pump's
fault patch no longer applied once `mult` was added to the lines it changes, so that fault was
never planted. The patch was mended, and a test now checks that every fault patch applies. A second
clean-clone CI run, of commit 77518e2, met the same rows with the same pending items, caught all
three planted faults and exited 0 (SIGNOFF OPEN for `signoff/sahclk.toml`, 69 minutes). The `ilfd`,
`ilfd_trim`, `model` and `loop` benches simulate the extracted divider with every other block on
its schematic, and the loop model is fitted to the same blocks. The `logic` bench ran the RTL on
the plant parameters measured on that commit's blocks. `doc/datasheet.md` gives the same rows with
their margins.

| Row | Limit | tt | ss_hot | ff_cold | Source | Status |
|---|---|---|---|---|---|---|
| Lowest frequency covered (GHz) | at most 1.4656 | 1.2989 | 1.2812 | 1.3195 | `vco` bench, schematic | met |
| Highest frequency covered (GHz) | at least 1.536 | 1.7064 | 1.6942 | 1.7034 | `vco` bench, schematic | met |
| Least overlap of adjacent bands (%) | at least 0 | 9.13 | 7.84 | 9.40 | `vco` bench, schematic | met |
| Divider lock, lowest input (GHz) | at most 1.4509 | 1.4331 or lower | 1.4331 or lower | 1.4331 or lower | `ilfd` bench, extracted divider | met |
| Divider lock, highest input (GHz) | at least 1.5514 | 1.5755 or higher | 1.5755 or higher | 1.5755 or higher | `ilfd` bench, extracted divider | met |
| Divider alone, least lock range beyond the channel (%) | at least 1 | 15 or more | 15 or more | 10.92 | `ilfd` bench of `signoff/ilfd.toml`, extracted divider alone on the bias cell's current | met |
| Divider trim cover, least of 20 mismatch samples (%) | at least 2 | | -17.78 | -1.35 | `ilfd_trim` bench, extracted divider on the bias cell | not met |
| Static phase error (ps) | at most 50 | 5.56 | 20.09 | 7.61 | `pfdcp` bench, schematic | met |
| Static phase error, 20 mismatch samples at tt (ps) | at most 50 | 22.9 (0.6 to 22.9) | | | `pfdcp` bench, schematic | met |
| Reference spur (dBc) | at most -40 (stretch -45) | -71.11 | -74.56 | -71.21 | `pfdcp` bench with the `vco` gain, schematic | met, stretch met |
| Loop bandwidth, least (MHz) | at least 1.5 | 2.08 | 2.28 | 1.91 | `model` bench, model | met |
| Loop bandwidth, largest (MHz) | at most 4 | 2.35 | 2.61 | 2.15 | `model` bench, model | met |
| Phase margin, least (degrees) | at least 50 | 55.97 | 54.58 | 54.91 | `model` bench, model | met |
| Lock time from enable, worst channel and path (us) | at most 30 | 22.5 | 22.9 | 22.5 | `model` bench, model of every path of the sequencer | met |
| Random jitter, 10 kHz to 20 MHz (ps rms) | at most 1.5 (stretch 1.2) | 0.79 | | | `model` bench, model with simulated device noise | met, stretch met |
| Power (mW) | at most 36 | 23.1 | | | `model` bench, block currents with the divider extracted at its searched code | met |
| Transistor loop, largest edge error over ten cycles (ps) | at most 100 | 32.73 | 30.18 | 32.47 | `loop` bench, ten cycles on transistors, extracted divider | met |
| Settling time, settling run against the model (%) | at most 20 | 7.9 (873 against 786 ns) | 0.0 (708 against 708 ns) | 11.1 (874 against 810 ns) | `loop` bench settling run, extracted divider, and model | met |
| Overshoot, settling run against the model (%) | at most 20 | 5.9 | 3.1 | 5.9 | `loop` bench settling run, extracted divider, and model | met |
| Logic bench failures | 0 | 0 of 114 | | | `logic` bench, RTL in Icarus with the plant | met |
| Unknown outputs after reset | 0 | 0 | | | `logic` bench, RTL in Icarus | met |
| Logic's routing and antenna violations | 0 | 0 | | | `flow` bench, the logic's routed layout | met |
| Logic's setup slack at the slow corner, worse of ss at 100 and -40 C, 5 % derate (ns) | at least 0 | +0.682 | | | `flow` bench, same run | met |
| Logic's hold slack at the slow corner, worse of ss at 100 and -40 C, 5 % derate (ns) | at least 0 | +0.233 | | | `flow` bench, same run | met |
| Logic's setup slack at the fast corner, 5 % derate (ns) | at least 0 | +5.079 | | | `flow` bench, same run | met |
| Logic's hold slack at the fast corner, 5 % derate (ns) | at least 0 | +0.161 | | | `flow` bench, same run | met |
| Quadrature phase error, duty cycle | | | | | not built | not built |

The transistor loop's row at tt alone is the same run's 32.73 ps. The static phase error's
mismatch samples are judged with `mult` set on the pump's devices, so a device of many fingers
draws its own averaged mismatch. Before that, in the runs of commit 825cf16, they gave 1.90 to
25.26 ps. The commits after 22cbe96 change only documents, `doc/corners.py` and the Makefile's
list of crossing benches.

The divider's edges are walked from the channel out to 1.4331 and 1.5755 GHz, the lock range that
the search's error asks for, and every searchable code at both swings held lock to both ends, so
"or lower" and "or higher" mean the divider was still locked at the end of the walk. On its own
(the bias cell's current at each corner, the TSPC input and route as load, 0.9 and 1.5 V through
the tank's resistance) the divider is walked 15 % past each end of the channel, and at tt and
ss_hot every searchable code held to both ends of that walk. At ff_cold its low edge is
1.3056 GHz, 10.92 % below 1.4656 GHz. The bandwidth
is the open loop's unity-gain frequency over every band and channel that the loop can lock at (the
closed loop's -3 dB frequency is 3.3 to 3.9 MHz at tt). Jitter is an estimate from simulated
device noise, since ngspice has no periodic noise analysis and its devices are silent in
transient. The reference is noiseless in the row, and a typical 48 MHz crystal oscillator would
add 0.20 ps beside it.

The lock time replays the sequencer on the fitted blocks, with its constants read from the RTL.
At each channel every way the trim search, its confirming count and the band search can end over
the starting phase is followed into acquisition, judged at window ends up to the 256-cycle
timeout, and a park counts as no lock. The divider is taken to free-run beyond the plan's ±8.5 %
injection range, so flat band counts are possible. In the CI run of commit deb2b51 (model, fitted
to the extracted divider and the other blocks' schematics) every channel at every corner took the
plain path (searches without a confirming count or flat counts, lock on the first acquisition) on 1
to 6 paths, with no park, except at ss_hot and 48.0 MHz, where the search can end on code 63 and
one path takes the confirming count (1099 cycles, 22.9 us). The longest plain path took 1031
cycles, 22.5 us at 45.8 MHz, of which 128 are acquisition and 3 the lock flag's `fb`
synchroniser. A path with no timeout but with a confirmed end code, flat counts and a whole
acquisition would take 1491 cycles, 32.6 us at 45.8 MHz, beyond the row, and a path with a
timeout longer still; none of them occurred.

Jitter at tt by source, in ps rms (`model` bench at tt of the CI run of commit 22cbe96, model with simulated
device noise on the schematic blocks and the extracted divider): detector and pump with their
input buffers 0.30, filter resistors 0.11, oscillator 0.10, dividers 0.54, bias 0.09, the
divide-by-2's bias acting through its lock phase 0.45, output buffer 0.03, 0.79 in all. The
divide-by-2's row is the relative noise of the ring's tail current (2.65e-3 rms over 10 kHz to
2 MHz, 86 % from the bias cell's core and 14 % from the ring's reference device) times the lock
phase's slope against that current (-1.44 ps for 1 %, from locked runs with a 1 % bias step each
way at the searched codes), shaped like reference noise by the loop. At the `ilfd` bench's least
tank swing the slope is up to -1.96 ps for 1 % (ff_cold), which would make the row about 0.58 ps.
Power at tt by block from the same run, in mA from 1.8 V, with both dividers at the trim code the
search ends on and the bias cell feeding the divider's reference: oscillator 5.15, output buffer
3.86, divide-by-2 1.86, divide-by-16 0.30, pump 1.45, detector 0.06, bias 0.15, 23.11 mW in all.

Other figures, from the benches' own runs (`make bench BENCH=... CORNER=...`), which no row of the
specification holds. A row that names a run comes from that run. The divider's device voltage
comes from the `ilfd` runs of commit b65469e on the extracted divider, and the control voltage and the wait from the `model` bench of
the CI run of commit 860fd36, also on the extracted divider. The detector's device voltage comes
from runs of commit 25aae2f, the others from runs on the cells of commit da941ac, which commit
25aae2f left unchanged in these figures (the `vco` bench equal to the fifth digit, the `bias`
bench's iref_cp again 20.0, 17.1 and 23.7 uA), all on the schematic:

| Figure | tt | ss_hot | ff_cold | Plan |
|---|---|---|---|---|
| Tank swing, least and largest differential peak (V) | 0.957, 1.367 | 0.976, 1.420 | 0.994, 1.374 | 0.9 to 1.5 |
| Band step, largest (%) | 2.46 | 2.79 | 2.14 | at most 2.5 |
| Kvco, least to largest half-window slope (MHz/V) | 149 to 252 | 131 to 233 | 142 to 273 | at least 130 |
| Control voltage at lock over channels (V), from the `model` bench runs above | 0.70 to 0.89 | 0.63 to 0.84 | 0.76 to 0.94 | inside 0.4 to 1.3 |
| Divider free-running at codes 0 and 63 (GHz), extracted divider, `ilfd` bench of the CI run of commit 22cbe96 | 0.5033, 0.8396 | 0.4778, 0.7830 | 0.6248, 1.0424 | 63 over 0.79 at ss_hot, 0 under 0.71 at ff_cold |
| Divider current (mA), extracted divider, same run | 1.91 | 1.86 | 1.99 | 2.5 |
| Output buffer swing, least peak-to-peak at the converter's load (V) | 1.20 | 1.10 | 1.24 | at least 0.8 |
| Divide-by-16, highest input divided (GHz), `tspc16` bench of commit af9761f | 1.4 | 1.4 | 1.4 | 1.4 |
| Bias outputs iref_cp, iref_vco, iref_ilfd (uA), `bias` bench of commit 2985b89 | 20.0, 49.2, 16.0 | 17.1, 53.3, 15.5 | 23.7, 47.9, 19.0 | |
| Largest device voltage: vco, ilfd, pfd (V) | 1.54, 1.83, 2.15 | 1.57, 1.75, 2.01 | 1.64, 1.91, 2.29 | at most 1.95 |
| Largest device voltage and current at 0.75 GHz of the divide-by-16, `tspc16` bench of commit af9761f (V, mA) | 1.8456, 0.302 | 1.7468, 0.256 | 1.9426, 0.377 | at most 1.95 |
| Oscillator after `vco_en` rises, wait to an eighth of a band count (us), `model` bench | 0.09 | 0.09 | 0.09 | under the logic's 48 cycles |

At the crossings of the specification's ranges (`doc/corners.md`, each section naming the commit
of its runs) the amplitude loop holds the tank swing within 1.015 to 1.379 V, and the bias cell
starts at all four, `iref_ilfd` within 5 % at most 0.64 us after an enable toggle. The divider
centres with ff devices at 1.71 V and 125 C but does not lock at the tank's swing there, the least
Kvco is 119.5 MHz/V with ff devices and slow passives (121.7 MHz/V on the decoupled control
input). These stand in `signoff/pending`. The static phase error, 54.3 ps at ss_cold and 0.4 V before the pump's down driver was
widened, is 11.9 to 28.5 ps at the four crossings (`pfdcp` runs of commit a5bf92c).

![Phase error and control voltage after the 30 degree step](doc/lock_transient.png)

`doc/lock_transient.png` is drawn by `doc/plots/lock_transient.py` from the tt folder of the loop
bench's settling run of commit 25aae2f (`make bench BENCH=loop CORNER=tt`).

## Status

| Part | Design | Own bench | In the loop bench | Layout |
|---|---|---|---|---|
| `bias` | schematic; the divider's current from a resistorless core of its own | `bias` | yes | not drawn |
| `pfd` | schematic | `pfdcp` | yes | not drawn |
| `chargepump` | schematic, 45 units of 20 uA a side, class-AB follower, hold from a switched 1.9 kohm divider | `pfdcp`, `hold` | yes | not drawn |
| `loopfilter` | schematic, R2 1.75 kohm, C2 250 pF | `pfdcp`, `model` | yes | not drawn |
| `vco`, `coil` | schematic (the coil is a pi model), tail set by an amplitude loop, varactor wells behind 500 ohm from a decoupled control pin | `vco` | yes (behavioural in the settling run) | not drawn |
| `ilfd` | drawn by `layout/ilfd.py`, extracted (capacitance) | `ilfd`, and `ilfd` of `signoff/ilfd.toml` on the cell alone | yes, extracted (behavioural in the settling run) | drawn, DRC and LVS clean, 13,020 um2 |
| `tspc16` | schematic | `tspc16` | yes (behavioural in the settling run) | not drawn |
| `outbuf` | schematic | `outbuf` | yes | not drawn |
| logic | SystemVerilog in `rtl/` | `logic` (cocotb in Icarus), `flow` (the stock OpenROAD flow), `make logic-timing` (OpenSTA on the synthesised netlist) | no (the bench closes its loops around the plant) | placed and routed by the `flow` bench, 14,882 um2 of cells; the flow's LVS is not run |
| loop model | Python in `model/` | `model` | fitted in `loop` | |

Of the analog blocks only the divider is drawn, and every other transistor figure comes from the
schematic with estimated wire loads. The logic is placed and routed by the stock flow.

Every transistor, poly resistor and MIM capacitor of the cells that is entered with `m` also
carries `mult` of the same value, and so does every merged device of the extracted divider. The
kit's mismatch terms divide by the device's own `mult` and never see the instance's `m`, so
without it a device of many fingers draws the mismatch of one. Nominal results do not change. The
oscillator's varactors keep `m` alone, because their own multiplier (`vm`) also scales their
capacitance.

## Drawn divider

The injection-locked divide-by-2 is drawn by `layout/ilfd.py`, a klayout.db script that places
the kit's KLayout device cells and wires them itself. `make layout` writes `build/gds/ilfd.gds`
(the kit's device cells need gdsfactory, so the script runs in a virtual environment of its own
under `~/.cache/sahclk`). `make extract` has signoff extract it with Magic (capacitance only) and
`layout/merge_fingers.py` merge its parallel fingers into single instances (`m` and `mult` both
set to the finger count), since Magic writes one instance a finger (470 in all, 130 after the
merge) and the first drawing's per-finger netlist simulated about 15 times slower than the
schematic. Poly resistors and MIM capacitors pass through unmerged, each drawn unit with its own
mismatch. The merged netlist keeps every capacitor, and signoff checks that it matches the
schematic and holds at least half of Magic's capacitance (it holds all of it) before every bench
of `signoff/sahclk.toml` simulates it in place of the schematic. The divider also has a
configuration of its own, `signoff/ilfd.toml`, whose one row is the lock range beyond the channel
on the extracted cell alone.

![Layout of the divider](doc/ilfd_layout.png)

The two stages are mirror images about the block's centre line, stage 1 on the left and stage 2 on
the right, and each stage's two halves are mirror images about the core's middle line, one output
node to a half. From the centre line outward a half holds its tracking and latch transistors (4
and 6 fingers), its six trim capacitors in two rows with their gates on one bar, and an n-well
with its load, while the stage's injector sits on the middle line at the well's outer end with its
injection capacitor beside it. The two injection bias resistors (78 um long) lie side by side
above both stages, each from its own capacitor's plate to its bias end beyond the other stage.
Stage 2's outputs reach stage 1 on met4 at the same height, and stage 1's outputs cross the centre
line on two risers either side of a vss riser, so each node and its partner have wires of the same
length, with complementary nodes on opposite halves. Under the stages is the tail DAC in four
sub-rows, two a stage, each bit's units placed mirror-wise about the sub-row's centre with one
reference finger at every centre. The common-mode loop's 22 resistor units, straight high-poly
strips 78 um long, are one array left of stage 1, the sense units in the middle rows where the
ring nodes arrive and a dummy at each end, with the loop's three MIM capacitors over it and the
amplifier under it, its input pair interdigitated. The trim buffers and the enable's inverter sit
in the column on the left with the trim and control inputs, and the tank inputs enter on met5 at
the left edge while outp and outn leave on met4 at the right edge. The injectors' bias gate (the
pass pair and the park PMOS) sits above stage 1's load and the tank line to stage 2. vbp reaches it
straight up from the load's gate, so the vbp wire is a few microns long, crosses one tank line at
right angles and runs nowhere near a ring node. inj_bias leaves it on a line of its own along the
top, over the bias resistors, and the enable and its inverse come from the column on two lines
above vdd.

The sizes still being tuned (the finger counts of the tracking and latch pairs, the fixed tail
fingers and their switches, the DAC finger, the capacitor trim unit, the injector, the injection
capacitors and the bias gate's widths) are constants at the top of the script, and the drawing
follows them. `make extract` prints the wiring on each ring node from Magic's netlist:

| Node | Total (fF) | To vss (fF) | To its partner (fF) | To the other ring nodes (fF) |
|---|---|---|---|---|
| stage1p | 37.44 | 12.58 | 2.85 | 3.84 |
| stage1n | 37.67 | 12.29 | 2.85 | 3.69 |
| outp | 38.50 | 12.29 | 3.54 | 3.78 |
| outn | 38.58 | 11.88 | 3.54 | 3.75 |

The rest of each total goes to the tail node, the supplies and the trim lines. The latch pair's 6
fingers add about 1.9 fF a node against 4, 1.1 fF of it to the tail. The area, the bounding box as
signoff's LVS reports it, is 13,020 um2 (221.1 by 58.9 um); it is reported, not binding.
`doc/ilfd_layout.png` is drawn from the GDS by `doc/plots/layout.py`. On this drawing
`signoff run signoff/ilfd.toml` ended SIGNOFF PASS (commit 0373a7a, 5 minutes with two cores, the
bench 284 s), with the least lock range beyond the channel 11.16 % at ss_hot, where code 47 driven
at 0.9 V lost lock above 1.707 GHz, and 15 % or more at tt and ff_cold. The search selected codes
36 to 40 at tt, 43 to 47 at ss_hot and 28 to 31 at ff_cold. The table below is from the first
drawing.

The divider's own bench on the extracted layout alone, fed the bias cell's `iref_ilfd` at each
corner as the `bias` bench measures it (`signoff sim signoff/ilfd.toml ilfd --corner C --samples 0`,
commit 2985b89):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Bias (uA) | 16.00 | 15.52 | 19.04 |
| Codes the search selects at 45.8 MHz | 46 to 48 | 55 to 56 | 24 to 26 |
| Codes the search selects at 48.0 MHz | 52 to 54 | 60 to 62 | 29 to 30 |
| Free-running at codes 0 and 63 (GHz) | 0.5028, 0.8380 | 0.4762, 0.7757 | 0.6232, 1.0429 |
| Least lock range beyond the channel (%) | 15 or more | 15 or more | 10.92 |
| Current (mA) | 1.92 | 1.86 | 2.00 |

"15 or more" means every searchable code at both swings held lock to the end of the walk, 15 %
past each end of the channel. On the schematic the ring runs 7 to 9 % faster (runs of commit
b65469e on an ideal 20 uA). In the loop (`ilfd` bench, extracted), where the bias cell feeds the
divider and the tank drives it, the search selects codes 46 to 54 at tt, 54 to 61 at ss_hot and 24
to 30 at ff_cold (CI run of commit 22cbe96).

## Divider trim cover

Bench `ilfd_trim` (`benches/ilfd_trim.py`) runs the extracted divider free at codes 0 and 63 in one
ngspice session, fed by the bias cell and loaded as in the loop, so both codes of a mismatch sample
see the same devices. `cover_pct` is the lesser of code 63's margin over 768 MHz (16 times 48.0 MHz)
and code 0's margin under 732.8 MHz (16 times 45.8 MHz), in percent. Its row, at least 2 % over 20
samples at ss_hot and at ff_cold, is not met. The nominal cover is 1.116 % at ss_hot and 14.972 % at
ff_cold, and the least of 20 samples is -17.783 % and -1.347 % (commit 2985b89). A divider core of
16 times the area meets the row but takes 4.8 to 5.9 us to start, against the sequencer's 48-cycle
step. The attempts are in `doc/failures.md`.

## Divider drift over temperature

Bench `ilfd_drift` of `signoff/sahclk.toml` (`benches/ilfd_drift.py`, `sahclk/drift.py`) asks
whether a loop calibrated at one temperature end keeps the divider locked at the other. At each
device corner (tt with typical passives, ss with high, ff with low) and supply (1.71 and 1.89 V)
it replays the divider search at -40 C on the extracted divider fed by the bias cell's
`iref_ilfd`, both at that temperature and the outputs loaded as in the loop, then walks the lock
range at 125 C at every code the search can end on; and the reverse, at both reference ends, 24
cases in all. Each walk starts at twice the ring's free-running frequency at the new temperature
and steps 1.5 % outward at 0.9 V differential peak, the least tank swing, until it unlocks or
passes the channel by 3 %. A case's margin is the channel's distance inside the lock range from
its nearer edge, in percent of the channel, the worst over the case's codes; it is negative when
the channel lies outside, and "3 or more" where both sides held. `drift_margin_min_pct` is the
least over the cases, against the project's target of at least 1 %. The bench sets its own
corners (`no_corners`), no row reads it, and it stops if the netlist's divider is not the
extracted one. `signoff sim signoff/sahclk.toml ilfd_drift --corner tt --samples 0 --out
build/ilfd_drift` runs it (the corner named is not used); with three ngspice runs at a time it
took 17 minutes on the shared machine, and 25 with more runs beside it.

Run of commit 50d01fb, on the short resistorless core that now feeds the divider
(`drift_margin_min_pct` = -6.57):

| Corner | Supply (V) | Reference (MHz) | Codes, searched at -40 C | Margin at 125 C (%) | Codes, searched at 125 C | Margin at -40 C (%) |
|---|---|---|---|---|---|---|
| tt | 1.71 | 45.8 | 38 to 40 | 2.19 | 42 to 44 | 2.12 |
| tt | 1.71 | 48.0 | 44 to 46 | 2.41 | 48 to 49 | 3 or more |
| tt | 1.89 | 45.8 | 34 to 36 | 3 or more | 39 to 42 | 3 or more |
| tt | 1.89 | 48.0 | 39 to 41 | 3 or more | 46 to 48 | 3 or more |
| ss | 1.71 | 45.8 | 47 to 48 | 3 or more | 55 to 56 | 3 or more |
| ss | 1.71 | 48.0 | 52 to 54 | 3 or more | 60 to 62 | 3 or more |
| ss | 1.89 | 45.8 | 44 to 46 | 3 or more | 54 to 55 | 3 or more |
| ss | 1.89 | 48.0 | 50 to 52 | 3 or more | 59 to 61 | 3 or more |
| ff | 1.71 | 45.8 | 27 to 29 | -3.15 | 14 to 22 | 3 or more |
| ff | 1.71 | 48.0 | 32 to 33 | -1.57 | 27 to 30 | 2.79 |
| ff | 1.89 | 45.8 | 24 to 26 | -6.57 | 0 | 3 or more |
| ff | 1.89 | 48.0 | 29 to 30 | -4.06 | 14 to 24 | 3 or more |

At tt and ss the divider keeps lock after the move in every case. With ff devices a divider
searched at -40 C runs 5 to 7 % faster at 125 C, and its lock range there reaches only one 1.5 %
stair below the ring's own centre, so the channel falls outside. With ff devices at 1.89 V and
125 C the search ends on code 0, which runs at 0.7449 GHz, 1.6 % above what 45.8 MHz needs. Both
stand in `signoff/pending`. The earlier bias, which rose with temperature, gave -28.25 (run of
commit fc23034).

## The hold

While `hold` is asserted the pump's output is tied to 0.4716 of vdd by a 20 um low-Vt NMOS and a
20 um PMOS from a divider of about 1.9 kohm, which is switched on only then, so it draws 178 to
280 uA while held and nothing otherwise. After a loss of lock the pump may have run the line to a
rail, and the sequencer holds it for 459 reference cycles before the first band count (9.56 us at
48.0 MHz, read from the RTL's constants). The `hold` bench (`benches/hold.py`, `sahclk/hold.py`)
starts the filter's nodes at 0 V and at vdd with the pump, filter, bias and the oscillator's
control input, and prints the line's error at that count in mV and in band counts, the time to
settle within a tenth of a count and the step when hold is released. The worst error over the
three corners and four crossings is 0.45 mV, 0.011 of a count, at ss_cold, where the earlier
9.6 kohm hold left up to 211 mV (runs of commit 137a70e, schematic). The bench also prints the
pump's largest device voltage, 1.731 to 1.923 V over the same runs, with the drivers' stack nodes
restored while hold is asserted. The logic bench's plant returns the held
line with the largest of the bench's equivalent time constants, 1.28 us, and its cases
`relock_from_0v` and `relock_from_vdd` start the band search after a loss of lock from each rail.

## The loop bench

A whole transistor loop costs 8 to 30 ms a time step, and at 50 steps a VCO cycle the 30 degree
step with its settling and the ten judged cycles takes 20 to 35 minutes a corner on one thread,
over the 30 minutes the specification allows. So the `loop` bench takes the specification's
two-run form, and each figure it prints names its run:

1. The model bench's fit at the corner (`benches/model.py`, the same script): every band's tuning
   curve, the control input's capacitance, fast gain share and time constant, the pump's charge
   against edge offset, the filter, the divider's codes and the presets.
2. The settling run (`settling_run_*`): detector, pump, filter and bias on transistors, and the
   oscillator with both dividers replaced by one behavioural subcircuit fitted to the first step
   (`sahclk/settling.py`). It locks, takes the 30 degree reference step after five cycles and runs
   twice as long as the model needs to settle plus ten cycles. Settling time and overshoot are
   compared with the model's cycle-by-cycle run (`settling_error_pct`, `overshoot_error_pct`).
3. Ten reference cycles of the whole loop on transistors (`lock_error_ps`, `transistor_*`),
   started in lock from the preset band, trim code and control voltage, with the reference 40 ps
   early. The feedback must give exactly one edge a reference cycle, and the pump must move the
   filter's integrating node the way the edge errors ask. `lock_error_ps` is the largest
   reference-to-feedback edge error over those ten cycles.

`make whole-loop CORNER=tt` runs the whole loop on transistors through the step instead, as long
as the model says it needs to settle plus ten cycles, and prints the same step figures with the
prefix `whole_loop_`. It is not part of CI.

## Interfaces

`doc/datasheet.md` gives the pins, the power-up sequence and its timing, the logic's behaviour and
flags, the register map, and every row of the specification at every corner with its margin.

## Planted faults

Each configuration's `[[fault]]` entries apply a deliberate test bug to a copy of the project and
require the named row or check to fail there. `signoff run` runs them.

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/pump_units_not_halved.patch` | the pump's sources entered at 90 units a side, the count before halving | `loop_bandwidth_high` (`model` bench) |
| `tests/faults/vco_varactor_reversed.patch` | every varactor placed the wrong way round, control line on its gate | `vco_band_overlap` (`vco` bench) at every corner |
| `tests/faults/logic_rising_edge_sampling.patch` | the Gray count's first sample taken on the rising edge of `ref` | `logic_bench` (`logic` bench) |
| `tests/faults/ilfd_cross_gate_via_missing.patch` | a via left out of the divider's cross-coupled latch gates | LVS of `signoff/ilfd.toml` |

## Running it

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Icarus Verilog 13, Yosys with
`read_slang`, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 and `signoff`, the sign-off command installed on the design machines.
`signoff` is a tool of its own and not part of this repository. Only a run whose last line is
SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed nothing outside
`signoff/pending`, which lists every row not yet met and every part not yet built.

On a fresh machine, two commands set up and run everything:

```
make setup loop     # the loop bench at tt: fit, settling run and ten transistor cycles
make setup test     # the tests of the project's own code, netlists and logic
```

`make setup` installs exact versions of every Python package it needs, dependencies included
(`requirements.txt` and `doc/plots/requirements.txt`), over whatever the machine has, and the
divider's layout environment pins its own in `layout/requirements.txt`. CI checks the versions of
ngspice (45), Icarus Verilog (13.0), Yosys (0.69), OpenROAD (26Q2) and Python (3.11) and that
`$FLOW_HOME` holds OpenROAD-flow-scripts, and installs `make`, `rsync`
and `patch` at the versions it names.

`make bench BENCH=vco CORNER=ss_hot` runs one bench at one corner (mismatch samples left out),
and its folder is `build/BENCH-CORNER`, so two corners can run side by side. Run times on one
thread, with the machine shared by other runs: `vco` 9 to 12 minutes (with its nine ripple runs), `hold` about 1, `bias` and
`outbuf` 2 to 6, `tspc16` about 10, `pfdcp` about 10, `model` 7 to 11 (15 at tt with the noise runs), `logic` 2 to 3
and `flow` about 11 on two threads (these two have no corners). On the extracted divider (commit b65469e, with about twelve runs sharing eight
cores) `ilfd` took 22 to 29 minutes, `loop` 32 to 37 and the divider's own bench 13 to 18; in the
clean-clone CI run of commit ad04f70 (empty HOME) `loop` took 23 to 27 minutes a corner and
`model` 7 to 11, and the whole run 71 minutes on 8 cores (`signoff/ilfd.toml` SIGNOFF PASS,
`signoff/sahclk.toml` SIGNOFF OPEN on the flow rows alone, the layout fault and the PLL's two
faults caught). A clean clone of commit 215aa35 with the locked files beside it, as CI runs, gave
the same figures in 76 minutes, its lock check passed in both configurations, and `loop` took 24
to 29 minutes a corner. The clean-clone CI run of commit 860fd36, also with the locked files
beside it, took 64 minutes, with `loop` 21 to 24 minutes a corner and `model` 8 to 11. The same
run of commit 61ec786, which changes only the judging of the last window before the acquisition's
timeout, gave identical figures in 65 minutes, with `loop` 25 to 28 minutes a corner. The
clean-clone CI run of commit e1a8ce6, which added the `flow` bench and the oscillator's fault,
took 73 minutes and ended SIGNOFF PASS in both configurations, with `loop` 23 to 27 minutes a
corner, `model` 8 to 12 and `flow` 13 on two threads. The same run of commit 85cdc2d, which
changes the datasheet's generator and lets `.ci/run` default the kit's and the flow's folders,
gave identical `values.csv` for both configurations in 64 minutes (SIGNOFF PASS in both, `loop`
20 to 22 minutes a corner, `flow` 12). The run of commit bab2fff, with the flow at three library
corners and `fb` timed at 12.5 ns, took 69 minutes and ended SIGNOFF PASS in both; its figures
differ from those runs only in the flow's rows, which equal the `flow` bench run of commit
5ff3fad. The run of commit deb2b51, with the new divider bias and the oscillator's amplitude loop,
took 92 minutes, 28 of them in the three planted faults of `signoff/sahclk.toml`, all caught;
`signoff/ilfd.toml` ended SIGNOFF PASS and `signoff/sahclk.toml` SIGNOFF FAIL on one row, the
mismatch row having 19 of its 20 samples (see Results). `make mismatch` runs the detector
and pump's 20 mismatch samples at tt (about an hour on one core), `make signoff` the whole
sign-off, `make whole-loop CORNER=tt` the whole loop through the step (35 minutes or more),
`make crossings` runs each block's shortest bench at four crossings of the specification's ranges
one after another (several hours; `CROSSING_BENCHES="bias vco ilfd"` picks benches) and writes `doc/corners.md`, `make crossing-loop` runs the
transistor loop bench once at the `ff_hot_low` crossing, `make logic-parameters` measures
the logic bench's plant at every corner again (about 30 minutes a corner),
`make flow` runs the `flow` bench outside signoff, in `build/flow`,
`make logic-timing` synthesises the logic with Yosys for the sky130_fd_sc_hd cells and times it
with OpenSTA at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate and the constraints of
`rtl/sahclk_logic.sdc` (a few seconds, no placement), `make logic-mutants` runs the logic bench on
each single-line mutant of `tests/cases/logic_mutants.toml` (about 20 minutes with four at once),
`make model-mutants` runs the test suite on each single-line mutant of `model/` and `sahclk/` in
`tests/cases/model_mutants.toml` (64 mutants, all caught in about 10 minutes with two at once on commit 8608a53), and `make dev-loop MODELS="vco ilfd"` runs the development loop with the named blocks swapped for
the stand-ins in `benches/dev/models.spice`. `make extract` draws and extracts the divider (the
targets that run signoff make it first). The development loop and `make whole-loop` build their decks from
`cells/`, so they simulate the divider's schematic. CI (`.ci/run`) installs the Python packages,
runs `make test` and `make extract`, runs `signoff run` on every configuration in `signoff/` and
prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, on sky130_fd_pr devices, and `pll.spice`, which joins them |
| `layout/` | The divider's layout script, its pinned requirements, the finger merge and the configuration that extracts it |
| `rtl/` | The logic in SystemVerilog, one module a file |
| `model/` | The loop model: open loop, cycle-by-cycle step, calibrations, noise |
| `benches/` | The `vco` deck and the command benches; `benches/logic/` holds the cocotb bench, its plant and the plant's generated parameters with their generator, and `benches/flow/` the flow's design configuration and its report hook |
| `benches/dev/` | Behavioural stand-ins for the development loop |
| `sahclk/` | Python used by the benches: decks, edges and frequency, searches, lock range, block measurements, noise runs, the settling run, the flow's reports and the datasheet's table |
| `tests/` | Tests of that code, the netlists and the logic; `tests/faults/` holds the planted bugs |
| `signoff/` | The sign-off configurations (the PLL and the divider alone), the locked limits and the pending list |
| `doc/` | The datasheet and the generator of its table, design review, failure notes, crossing runs, plots and their scripts |
