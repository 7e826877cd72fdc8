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

RESULTS

## Status

| Part | Design | Own bench | In the loop bench | Layout |
|---|---|---|---|---|
| `bias` | schematic; the divider's current from a core of its own | `bias` | yes | not drawn |
| `pfd` | schematic | `pfdcp` | yes | not drawn |
| `chargepump` | schematic, 45 units of 20 uA a side, class-AB follower | `pfdcp` | yes | not drawn |
| `loopfilter` | schematic, R2 1.75 kohm, C2 250 pF | `pfdcp`, `model` | yes | not drawn |
| `vco`, `coil` | schematic (the coil is a pi model) | `vco` | yes (behavioural in the settling run) | not drawn |
| `ilfd` | schematic | `ilfd` | yes (behavioural in the settling run) | not drawn |
| `tspc16` | schematic | `tspc16` | yes (behavioural in the settling run) | not drawn |
| `outbuf` | schematic | `outbuf` | yes | not drawn |
| logic | SystemVerilog in `rtl/` | `logic` (cocotb in Icarus) | no (the bench closes its loops around the plant) | flow not run |
| loop model | Python in `model/` | `model` | fitted in `loop` | |

Nothing is drawn or extracted yet, so every transistor figure comes from the schematic with
estimated wire loads.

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

The oscillator's frequency rises with `vctrl` and with the band code `b[2:0]` (a set bit removes
bank capacitance), and the divider's free-running frequency rises with its trim code `t[5:0]`.
Bit 0 is the least significant in both codes. The TSPC divider's input stage biases itself, so
the bias cell has four outputs (pump, VCO, divide-by-2 and output buffer).

| Pin | Direction | Meaning |
|---|---|---|
| `ref` | in | Reference clock, 45.8 to 48.0 MHz, CMOS |
| `bias_en`, `vco_en`, `inj_en`, `pfd_en`, `hold` | in | Analog controls from the logic (`hold` high opens the pump and ties the control line to 0.471 of vdd) |
| `b0`..`b2`, `t0`..`t5` | in | Band and divider trim codes |
| `clkp`, `clkn` | out | Converter clock, CML, 1.4656 to 1.536 GHz |
| `fb` | out | Divided clock at the reference rate, to the logic |
| `phase_ok` | out | Both `up` and `dn` seen low 1.5 ns after `ref` and after `fb` |
| `pump_out`, `vctrl` | test | Filter input and control voltage |
| `vdd`, `vss` | supply | 1.71 to 1.89 V |

### Logic

`rtl/sahclk_logic.sv` is the top of the logic, clocked by `ref_clk` with `fb_clk` counted in its
own domain by a Gray counter. On `enable` it runs start-up (48 cycles), the divider search (six
steps of 64 cycles on the trim code, a seventh count at an end code), a wait for the oscillator
(`BandSettleCycles`, 48 by default), the band search (three steps of 128 divided cycles),
acquisition (256 cycles) and lock detection (two good 32-cycle windows, each with an exact count
and `phase_ok` on every cycle). When the three band counts are flat, bands 0 and 7 are counted as
well, and `vco_fail` is flagged only if all five are flat. Two bad windows in a row are a loss of
lock and rerun the calibrations when `auto_relock` is set. A watchdog clocked by `fb` clears
`locked` after eight `fb` cycles without a reference edge.

| Addr | Register | Fields |
|---|---|---|
| 0 | CTRL | bit 0 enable, bit 1 manual (use written codes, skip both searches), bit 2 auto_relock (reset 1) |
| 1 | STATUS | bit 0 locked, 1 busy, 2 ilfd_fail, 3 band_fail, 4 vco_fail, 5 lost_lock (flags 2 to 5 sticky, write 1 to clear) |
| 2 | ILFD_CODE | trim code, searched or written (writes are dropped while a search runs) |
| 3 | BAND_CODE | band code, searched or written (writes are dropped while a search runs) |
| 4, 5 | ILFD_COUNT, BAND_COUNT | last counts, read only |
| 6 | LOL_COUNT | losses of lock, saturating |

Writing `enable` as 0 stops everything with the control line held. A failure parks the loop with
bias, oscillator and injection on, the detector off and the control line held, until `enable` is
written again.

## Running it

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Icarus Verilog 13, Yosys with
`read_slang`, Python 3.11 and `signoff`, the sign-off command installed on the design machines.
`signoff` is a tool of its own and not part of this repository. Only a run whose last line is
SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed nothing outside
`signoff/pending`, which lists every row not yet met and every part not yet built.

On a fresh machine, two commands set up and run everything:

```
make setup loop     # the loop bench at tt: fit, settling run and ten transistor cycles
make setup test     # the tests of the project's own code, netlists and logic
```

`make bench BENCH=vco CORNER=ss_hot` runs one bench at one corner (mismatch samples left out),
and its folder is `build/BENCH-CORNER`, so two corners can run side by side. Run times on one
thread, with the machine shared by other runs: `vco` 3 to 5 minutes, `bias`, `tspc16` and
`outbuf` 2 to 6, `pfdcp` about 10, `ilfd` 17 to 22, `model` 7 to 11 (15 at tt with the noise
runs), `loop` about 15 to 25, `logic` 2 (it has no corners). `make mismatch` runs the detector
and pump's 20 mismatch samples at tt (about an hour on one core), `make signoff` the whole
sign-off, `make whole-loop CORNER=tt` the whole loop through the step (35 minutes or more),
`make logic-parameters` measures the logic bench's plant at every corner again (about an hour),
and `make dev-loop MODELS="vco ilfd"` runs the development loop with the named blocks swapped for
the stand-ins in `benches/dev/models.spice`. CI (`.ci/run`) installs the Python packages, runs
`make test`, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, on sky130_fd_pr devices, and `pll.spice`, which joins them |
| `rtl/` | The logic in SystemVerilog, one module a file |
| `model/` | The loop model: open loop, cycle-by-cycle step, calibrations, noise |
| `benches/` | The `vco` deck and the command benches; `benches/logic/` holds the cocotb bench, its plant and the plant's generated parameters with their generator |
| `benches/dev/` | Behavioural stand-ins for the development loop |
| `sahclk/` | Python used by the benches: decks, edges and frequency, searches, lock range, block measurements, noise runs, the settling run |
| `tests/` | Tests of that code, the netlists and the logic; `tests/faults/` holds the planted bugs |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, failure notes, plots and their scripts |
