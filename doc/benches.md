# Benches and runs

Every bench is a command of `signoff/sahclk.toml`, or of `signoff/ilfd.toml` for the divider alone,
and prints its figures as `name = value` lines that signoff reads. `signoff run CONFIG` runs every
bench at every corner with the mismatch samples its rows ask for, then the planted faults, and
ends with SIGNOFF PASS, OPEN or FAIL. `signoff sim CONFIG BENCH --corner C --samples 0 --out DIR`
runs one bench at one corner, and `make bench BENCH=vco CORNER=ss_hot` does the same in
`build/BENCH-CORNER`, so two corners can run side by side.

The `ilfd`, `ilfd_trim`, `ilfd_drift`, `model` and `loop` benches simulate the extracted divider
(`make extract`) with every other block on its schematic. Every transistor, poly resistor and MIM
capacitor of the cells that is entered with `m` also carries `mult` of the same value, and so does
every merged device of the extracted divider, because the kit's mismatch terms divide by the
device's own `mult` and never see the instance's `m`. The oscillator's varactors keep `m` alone,
since their own multiplier (`vm`) also scales their capacitance.

## The loop bench

A whole transistor loop costs 8 to 30 ms a time step, and at 50 steps a VCO cycle the 30 degree
step with its settling and ten judged cycles takes 20 to 35 minutes a corner on one thread. So the
`loop` bench takes the specification's two-run form, and each figure it prints names its run:

1. The model bench's fit at the corner (`benches/model.py`): every band's tuning curve, the
   control input's capacitance, fast gain share and time constant, the pump's charge against edge
   offset, the filter, the divider's codes and the presets.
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

`make whole-loop CORNER=tt` runs the whole loop on transistors through the step instead and prints
the same step figures with the prefix `whole_loop_`. It is not part of CI.

## The model bench

The bandwidth row is the open loop's unity-gain frequency over every band and channel that the loop
can lock at. Jitter is an estimate from simulated device noise, since ngspice has no periodic noise
analysis and its devices are silent in transient, and the reference is noiseless in the row. The
divide-by-2's bias acts through its lock phase. Its row is the relative noise of the ring's tail
current from a `.noise` run of the bias cell and the ring's tails, times the lock phase's slope
against that current from locked runs with a 1 % bias step each way at the searched codes, shaped
like reference noise by the loop.

The lock time replays the sequencer on the fitted blocks with its constants read from the RTL. At
each channel every way the trim search, its confirming count and the band search can end over the
starting phase is followed into acquisition, judged at window ends up to the 256-cycle timeout,
and a park counts as no lock. In the band search the divider is taken to follow the tank within
8.5 % of its free-running frequency and to free-run beyond it, so flat band counts are possible.

## The hold

While `hold` is asserted the pump's output is tied to 0.4716 of vdd by a 20 um low-Vt NMOS and a
20 um PMOS from a divider of about 1.9 kohm, which is switched on only then. After a loss of lock
the pump may have run the line to a rail, and the sequencer holds it for 459 reference cycles
before the first band count (9.56 us at 48.0 MHz). The `hold` bench starts the filter's nodes at
0 V and at vdd with the pump, filter, bias and the oscillator's control input, and prints the
line's error at that count in mV and in band counts, the time to settle within a tenth of a count
and the step when hold is released. The worst error over the three corners and four crossings is
0.45 mV, 0.011 of a count, at ss_cold (runs of commit 137a70e, schematic).

## The divider search's count

The trim search counts `fb`, and during the search the divider free-runs at 0.31 to 0.46 V
differential peak over the corners and crossings (`search_count` runs of commits b70e891 and
88da1a7), far less than the `tspc16` bench's 0.8 V a side. The `search_count` bench puts
the blocks in the search's own state: the oscillator off with the tank at vdd through the coil,
the bias and injection gate on, the control line held and the detector in reset, with `fb`
loaded by its 20 fF route, the detector and one sky130_fd_sc_hd inv_1 for the logic. The trim
steps through all 64 codes in four sessions, one after another on one core (60 ns for a session's
first code, 30 ns for each later one), and every `fb` period from 40 ns on must hold exactly 16 periods of the
extracted divider, counted on its rising or falling crossings, whichever lie farther from the
`fb` edges. `fb` may not stand still longer than that either. `miscounted_codes` is the number of
codes whose hold overlaps a wrong period, and `divided_highest_ghz` the highest free-running
frequency up to which every code counts right.

Where every code counts right, the logic's count is the divider's over 16, so the search codes of
the `ilfd` bench, replayed on the divider's own frequencies, are the codes the logic ends on. The
row `divider_search_count` runs at the three corners, and `divider_search_count_cold` at ss_hot's
devices, supply and passives at -40 C, the crossing where the old input stage failed
(`signoff sim signoff/sahclk.toml search_count --corner ss_hot --samples 0` runs both there).
The sweep's frequencies are read 10 to 30 ns after each one-code step. At codes 0 and 63 they lie
within 0.8 % of the `ilfd` bench's, read from 80 ns (clean-clone CI run of commit c3cae2d). The
sweep holds band 0, whose bank puts the most capacitance on the idle tank. The first search after
`enable` holds band 3 and a rerun holds the last band, and at codes 0 and 63 the logic plant
parameters, taken at band 3, lie within 0.4 % of the sweep.

## Planted faults

Each configuration's `[[fault]]` entries apply a deliberate test bug to a copy of the project and
require the named row or check to fail there. `signoff run` runs them, and `tests/test_faults.py`
checks that every patch applies to the tree.

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/pump_units_not_halved.patch` | the pump's sources entered at 90 units a side, the count before halving | `loop_bandwidth_high` (`model` bench) |
| `tests/faults/vco_varactor_reversed.patch` | every varactor placed the wrong way round, control line on its gate | `vco_band_overlap` (`vco` bench) at every corner |
| `tests/faults/logic_rising_edge_sampling.patch` | the Gray count's first sample taken on the rising edge of `ref` | `logic_bench` (`logic` bench) |
| `tests/faults/ilfd_cross_gate_via_missing.patch` | a via left out of the divider's cross-coupled latch gates | LVS of `signoff/ilfd.toml` |

## Make targets

| Target | What it does |
|---|---|
| `make setup` | installs the pinned Python packages (`requirements.txt`, `doc/plots/requirements.txt`) |
| `make test` | the tests of the project's own code, netlists and logic |
| `make layout`, `make extract` | draws the divider into `build/gds` and checks its poly cut against the kit's licon.15 and npc.4 (`layout/poly_cut.py`), then extracts and merges it into `build/extracted` |
| `make loop` | the loop bench at tt |
| `make bench BENCH=... CORNER=...` | one bench at one corner, mismatch samples left out |
| `make mismatch` | the detector and pump's 20 mismatch samples at tt |
| `make signoff` | the whole sign-off |
| `make crossings` | each block's shortest bench at four crossings of the specification's ranges, one after another, and `doc/corners.md` (several hours; `CROSSING_BENCHES="bias vco ilfd"` picks benches) |
| `make crossing-trim` | the divider's trim cover over its 20 mismatch samples at each crossing |
| `make crossing-loop` | the loop bench once at the `ff_hot_low` crossing |
| `make logic-parameters` | measures the logic bench's plant at tt, ss_hot and ff_cold again (25 to 35 minutes a corner) |
| `make flow` | the `flow` bench outside signoff, in `build/flow` |
| `make logic-timing` | Yosys synthesis for sky130_fd_sc_hd and OpenSTA at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate, no placement |
| `make logic-mutants` | the logic bench on each single-line mutant of `tests/cases/logic_mutants.toml` |
| `make model-mutants` | the test suite on each single-line mutant of `model/` and `sahclk/` in `tests/cases/model_mutants.toml` |
| `make whole-loop CORNER=...` | the whole loop on transistors through the step |
| `make dev-loop MODELS="vco ilfd"` | the development loop with the named blocks swapped for the stand-ins in `benches/dev/models.spice` (it builds its deck from `cells/`, so it simulates the divider's schematic) |

## Run times

In the clean-clone CI run of commit 725ecb4 on 8 cores `model` took 4 to 10 minutes a corner,
`loop` 13 to 15, `search_count` 18 to 20, `ilfd` 9 to 13 and `flow` 7. The spec stage of
`signoff/sahclk.toml` took 40 minutes, its three planted faults 13, `signoff/ilfd.toml` 5, and the
whole run 59. That run printed the same figures as the run of commit c3cae2d, whose
`search_count` ran four ngspice sessions at once and slowed the loop bench beside it to 23 to 25
minutes. On one thread outside CI `vco` takes 9 to 12 minutes, `hold` about 1, `bias` and
`outbuf` 2 to 6, `tspc16` and `pfdcp` about 10, `ilfd` about 15, `ilfd_drift` 10 with three ngspice
runs, and `logic` 2 to 3. `make mismatch` takes about an hour on one core, and
`make logic-parameters` 25 minutes a corner (three corners at once, for commit c3cae2d).
