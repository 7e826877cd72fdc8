# Divide-by-2

The first divider is a two-stage ring of CML latches that the tank pulls into lock (`cells/ilfd.spice`).
Each stage has a tracking pair driven by the other stage and a latch pair 1.5 times as wide on the
same tail, so a stage switches fully. The loads are low-threshold PMOS in triode, and their common
gate `vbp` comes from a small common-mode loop that holds the ring's average level at 10/12 of
vdd. The level is set by ratios of equal 80 kohm poly units, so the swing is the tail current times
the loads' resistance and does not hang on a threshold. On our first ring the swing was left to the
loads' thresholds, and with ff devices at 125 C it fell to 0.46 V and the injection collapsed it.

The tank drives one PMOS injector across each stage through a MIM capacitor. The injectors' gates
take `vbp` through a pass gate and 78 um of poly, so they conduct all through the cycle like a
quarter of a load, and their average conductance under the tank's swing stays what the search
saw with the oscillator off. `inj_en` low parks their gates at vdd.

The trim code sets the frequency in two ways. The tail has 28 fixed fingers and a binary DAC of
1.9 um steps from the same reference, so the current spans 1.77 from code 0 to 63, and each code
bit also switches MOS capacitors off both nodes of both stages as the current rises. Together they
give a span of about 2.8 to 3.1 from code 0 to code 63, which covers the bias spread, the device
corners and 2 % at each end with mismatch. The reference device is four fingers placed among the
tail fingers. The bias comes from the bias cell's `iref_ilfd`, a short resistorless core of its own
that gives 58 to 69 uA over the corners and crossings and starts within 0.46 us of `bias_en`.

## Layout

The cell is drawn by `layout/ilfd.py`, a klayout.db script that places the kit's KLayout device
cells and wires them itself. `make layout` writes `build/gds/ilfd.gds` (the kit's device cells need
gdsfactory, so the script runs in a virtual environment of its own under `~/.cache/sahclk`).
The kit's transistor generator draws the nitride poly cut 0.09 um above and below each gate
contact and 0.06 to 0.785 um beside it (its cells in the GDS of commit aa2387d, read contact by
contact), enough for the core area (licon.6, 0.045 um) but not for the periphery (licon.15, 0.1 um),
and signoff's KLayout deck holds only the core area's rule. The script therefore draws, in the top
cell, a cut 0.1 um round every poly contact, joining cuts closer than 0.27 um (npc.2), and
`make layout` then runs `layout/poly_cut.py`, which fails the build on any poly contact enclosed by
less than 0.1 um (licon.15) or any cut within 0.09 um of a gate (npc.4). Both rules and their
figures are the kit's, from its sky130A.lydrc deck's front-end section; the check also marks a
contact outside every cut and a cut over a gate, which that deck's licon.15 and npc.4 let through
(both cases run on a scratch layout). Magic's extraction does not read the cut: `make extract` on
commit aa2387d (no cut) and on commit 53d1673 (the cut) wrote the same netlist, byte for byte,
merged and unmerged.
`make extract` has signoff extract it with Magic (capacitance only), and
`layout/merge_fingers.py` merges its parallel fingers into single instances with `m` and `mult`
both set to the finger count, because Magic writes one instance a finger and the per-finger netlist
simulated about 15 times slower than the schematic. Poly resistors and MIM capacitors pass through
unmerged, each drawn unit with its own mismatch. signoff checks that the merged netlist matches
the schematic and holds at least half of Magic's capacitance (it holds all of it) before every
bench of `signoff/sahclk.toml` simulates it in place of the schematic.

![Layout of the divider](ilfd_layout.png)

The two stages are mirror images about the block's centre line, stage 1 on the left and stage 2 on
the right, and each stage's two halves are mirror images about the core's middle line, one output
node to a half. From the centre line outward a half holds its tracking and latch transistors (4
and 6 fingers), its six trim capacitors in two rows with their gates on one bar, and an n-well
with its load. The stage's injector sits on the middle line at the well's outer end with its
injection capacitor beside it, and the two injection bias resistors lie side by side above both
stages. Stage 2's outputs reach stage 1 on met4 at the same height, and stage 1's outputs cross the
centre line on two risers either side of a vss riser, so each node and its partner have wires of
the same length. Under the stages is the tail DAC in four sub-rows, two a stage, each bit's units
placed mirror-wise about the sub-row's centre with one reference finger at every centre. The
common-mode loop's 22 resistor units are one array left of stage 1, the sense units in the middle
rows where the ring nodes arrive and a dummy at each end, with the loop's MIM capacitors over it and
the amplifier under it. The trim buffers and the enable's inverter sit in the column on the left.
The tank inputs enter on met5 at the left edge, and `outp` and `outn` leave on met4 at the right
edge. The injectors' bias gate sits above stage 1's load, so the `vbp` wire to it is a few microns
long and runs nowhere near a ring node.

`make extract` prints the wiring on each ring node from Magic's netlist:

| Node | Total (fF) | To vss (fF) | To its partner (fF) | To the other ring nodes (fF) |
|---|---|---|---|---|
| stage1p | 37.44 | 12.58 | 2.85 | 3.84 |
| stage1n | 37.67 | 12.29 | 2.85 | 3.69 |
| outp | 38.50 | 12.29 | 3.54 | 3.78 |
| outn | 38.58 | 11.88 | 3.54 | 3.75 |

The rest of each total goes to the tail node, the supplies and the trim lines. The area, the
bounding box as signoff's LVS reports it, is 13,020 um2 (221.1 by 58.9 um). It is reported and
not binding. `doc/ilfd_layout.png` is drawn from the GDS by `doc/plots/layout.py`.

## Benches

| Bench | Configuration | What it runs |
|---|---|---|
| `ilfd` | `signoff/sahclk.toml` | The extracted divider in the loop's deck, fed by the bias cell and driven by the tank through its real source. It replays the trim search at both reference ends and walks the lock range at every code the search can end on, at the tank's least and largest swing, 8 % past each end of the channel |
| `ilfd` | `signoff/ilfd.toml` | The extracted cell alone, fed the bias cell's current at the corner, loaded by the TSPC input and the route, driven at 0.9 and 1.5 V differential peak through the tank's resistance and walked 15 % past each end of the channel |
| `ilfd_trim` | `signoff/sahclk.toml` | Codes 0 and 63 free-running in one ngspice session on the bias cell, nominal and over 20 mismatch samples. `cover_pct` is the lesser of code 63's margin over 768 MHz and code 0's margin under 732.8 MHz |
| `ilfd_drift` | `signoff/sahclk.toml` | The search at one temperature end and the lock range at the other (below) |
| `search_count` | `signoff/sahclk.toml` | The search's own state with the trim stepped through all 64 codes, and `fb` from the divide-by-16 counted against the free-running divider (`doc/benches.md`) |

Every free-running run counts the ring from 80 to 100 ns. Once the ring starts, its common-mode
loop moves `vbp` about 25 mV within 10 ns, and the injector gates follow through their bias
resistors with a time constant of about 17 ns, moving the ring by up to 3 % meanwhile. An earlier
count reads adjacent codes up to 1 % off their settled step.

## Trim steps

The logic plant parameters (`make logic-parameters` on the cells of commit 88da1a7) hold the
free-running frequency at all 64 codes at tt, ss_hot and ff_cold. Code 63 over code 0 is 2.98, 2.85
and 3.10, and the steps between adjacent codes run 1.51 to 1.93 % at tt, 1.31 to 2.18 % at ss_hot
and 1.75 to 1.92 % at ff_cold, none backwards and none over 2.5 %. Near the channel's codes (37 to 39 at tt, 44
to 47 at ss_hot and 29 to 32 at ff_cold, three either side) they run 1.55 to 1.78 %.

## Drift over temperature

The `ilfd_drift` bench asks whether a loop calibrated at one temperature end keeps the divider
locked at the other. At each device corner (tt with typical passives, ss with high, ff with low)
and supply (1.71 and 1.89 V) it replays the divider search at -40 C on the extracted divider fed by
the bias cell, then walks the lock range at 125 C at every code the search can end on, and the
reverse, at both reference ends, 24 cases in all. Each walk steps 1.5 % outward at 0.9 V
differential peak, the least tank swing, until it unlocks or passes the channel by 3 %. A case's
margin is the channel's distance inside the lock range from its nearer edge, in percent of the
channel, the worst over the case's codes. `drift_margin_min_pct` is the least over the cases, and
the plan asks at least 1 %. The bench sets its own corners, so no row reads it, and it stops if the
netlist's divider is not the extracted one. `signoff sim signoff/sahclk.toml ilfd_drift --corner tt
--samples 0 --out build/ilfd_drift` runs it (the corner named is not used).

Run of commit c4114c0 (extracted divider, 10 minutes with three ngspice runs),
`drift_margin_min_pct` = 1.58:

| Devices | Supply (V) | Reference (MHz) | Codes, searched at -40 C | Margin at 125 C (%) | Codes, searched at 125 C | Margin at -40 C (%) |
|---|---|---|---|---|---|---|
| tt | 1.71 | 45.8 | 35 to 36 | 3 or more | 38 to 39 | 3 or more |
| tt | 1.71 | 48.0 | 38 | 3 or more | 41 to 42 | 3 or more |
| tt | 1.89 | 45.8 | 36 to 37 | 1.74 | 38 to 39 | 2.75 |
| tt | 1.89 | 48.0 | 39 to 40 | 3 or more | 40 to 41 | 1.58 |
| ss | 1.71 | 45.8 | 41 to 42 | 3 or more | 44 to 45 | 3 or more |
| ss | 1.71 | 48.0 | 44 to 45 | 3 or more | 47 to 48 | 3 or more |
| ss | 1.89 | 45.8 | 42 to 43 | 2.13 | 43 to 44 | 2.20 |
| ss | 1.89 | 48.0 | 45 to 46 | 1.87 | 46 to 47 | 3 or more |
| ff | 1.71 | 45.8 | 27 to 28 | 3 or more | 31 to 32 | 3 or more |
| ff | 1.71 | 48.0 | 29 to 30 | 3 or more | 34 to 35 | 3 or more |
| ff | 1.89 | 45.8 | 28 to 29 | 3 or more | 31 to 32 | 3 or more |
| ff | 1.89 | 48.0 | 31 to 32 | 3 or more | 34 to 35 | 3 or more |

The ring runs 0.9 to 8.4 % slower at 125 C than at -40 C at the codes the search ends on, and its
lock range at the least swing reaches past that move in every case. The five cases under 2.75 % are all at 1.89 V.
The run of commit d5a2bca, which counted the free-running ring from 34 ns, gave 1.59 %.
