# sahclk datasheet

sahclk is a 1.5 GHz integer-N charge-pump PLL on SKY130 that clocks a data converter. It takes a
45.8 to 48.0 MHz reference, multiplies it by 32 to 1.4656 to 1.536 GHz in an NMOS LC oscillator of
eight bands, and drives the converter's clock input through a CML buffer. The feedback path is an
injection-locked divide-by-2, a two-stage ring of CML latches whose swing a common-mode loop holds
and which the tank pulls into lock, and a TSPC divide-by-16. A calibration centres the ring's free-running frequency on 16 times the reference
before the oscillator starts, and the centred ring then counts the oscillator's bands. Logic at
the reference rate runs both calibrations, detects lock and its loss, and holds the registers. It
runs from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C.

```
 ref ──►┌─────┐ up/dn ┌──────┐   ┌─────────┐ vctrl ┌────────────┐ tank ┌────────┐
        │ pfd ├──────►│ pump ├──►│  loop   ├──────►│ vco        ├─────►│ outbuf ├──► clkp, clkn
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

Every figure below names the run that made it and whether it comes from the model, the
schematic or an extracted layout. Only the divide-by-2 is drawn, so the other blocks' figures are
schematic figures with estimated wire loads.

## Pins

The analog top level is the subcircuit `pll` in `cells/pll.spice`.

The oscillator's frequency rises with `vctrl` and with the band code `b[2:0]` (a set bit removes
bank capacitance), and the divider's free-running frequency rises with its trim code `t[5:0]`.
Bit 0 is the least significant in both codes. The TSPC divider's input stage biases itself, so
the bias cell has four outputs (pump, VCO, divide-by-2 and output buffer).

| Pin | Direction | Meaning |
|---|---|---|
| `ref` | in | Reference clock, 45.8 to 48.0 MHz, CMOS |
| `bias_en`, `vco_en`, `inj_en`, `pfd_en`, `hold` | in | Analog controls from the logic (`bias_en` also keeps the oscillator's varactor and bank bias on, so it has settled before `vco_en` rises; `hold` high opens the pump and ties the control line to 0.471 of vdd) |
| `b0`..`b2`, `t0`..`t5` | in | Band and divider trim codes |
| `clkp`, `clkn` | out | Converter clock, CML, 1.4656 to 1.536 GHz |
| `fb` | out | Divided clock at the reference rate, to the logic |
| `phase_ok` | out | Both `up` and `dn` seen low 1.5 ns after `ref` and after `fb` |
| `pump_out`, `vctrl` | test | Filter input and control voltage |
| `vdd`, `vss` | supply | 1.71 to 1.89 V |

The logic's top level is the module `sahclk_logic` in `rtl/sahclk_logic.sv`.

| Port | Direction | Meaning |
|---|---|---|
| `ref_clk`, `rst_n` | in | Reference clock, asynchronous reset (active low) |
| `fb_clk`, `phase_ok` | in | From the analog top level's `fb` and `phase_ok` |
| `psel`, `penable`, `pwrite`, `paddr[3:0]`, `pwdata[7:0]` | in | Register bus, APB-like, on `ref_clk` |
| `prdata[7:0]` | out | Register read data |
| `bias_en`, `vco_en`, `inj_en`, `pfd_en`, `vctrl_hold` | out | To the analog pins of the same names (`vctrl_hold` to `hold`) |
| `ilfd_trim[5:0]`, `band[2:0]` | out | To `t0`..`t5` and `b0`..`b2` |
| `locked` | out | Lock flag for the converter, a flop of the `fb_clk` domain |

## Power-up sequence

Writing 1 to `CTRL.enable` starts the sequence below, and the logic's outputs drive the analog
controls and codes directly. Cycles are reference cycles, and the times are at 45.8 MHz, the
slowest reference.

| Step | Controls high | Cycles | Time (us) |
|---|---|---|---|
| Start-up | `bias_en`, `hold` | 48 | 1.05 |
| Divider search, oscillator off | `bias_en`, `inj_en`, `hold` | 6 x (4 + 64), and 68 more to confirm an end code | 8.91 (10.39) |
| Oscillator start | `bias_en`, `inj_en`, `vco_en`, `hold` | 48 (`BandSettleCycles`) | 1.05 |
| Band search | `bias_en`, `inj_en`, `vco_en`, `hold` | 3 x (4 + 128), and 264 more after flat counts | 8.65 (14.41) |
| Acquisition and lock detection | `bias_en`, `inj_en`, `vco_en`, `pfd_en` | up to 256, two good 32-cycle windows | up to 5.59 |
| Lock flag | the above and `locked` | 3 `fb` cycles | 0.07 |

With the oscillator off, the injection gate sits at its working bias, so the ring is searched
with the load it has in operation.

The model replays every path of this sequence on the fitted blocks at each corner
(`doc/lock_sequence.png`). In the clean-clone CI run of commit c3cae2d every channel at every corner
took the plain path, with no confirming count, no flat counts and lock on the first acquisition,
and the longest took 1031 cycles, 22.5 us at 45.8 MHz (model). A path with a confirming count,
flat counts and a whole acquisition would take 1491 cycles, 32.6 us, over the specification's
30 us, but it did not occur at any corner or channel.

## Logic

`rtl/sahclk_logic.sv` is the top of the logic, clocked by `ref_clk` with `fb_clk` counted in its
own domain by a Gray counter. On `enable` it runs start-up (48 cycles), the divider search (six
steps of 64 cycles on the trim code, a seventh count at an end code), a wait for the oscillator
(`BandSettleCycles`, 48 by default), the band search (three steps of 128 divided cycles),
acquisition (256 cycles) and lock detection (two good 32-cycle windows, each with an exact count
and `phase_ok` on every cycle). When the three band counts are flat, bands 0 and 7 are counted as
well. Two bad windows in a row are a loss of lock and rerun the calibrations when `auto_relock` is
set. A watchdog clocked by `fb` clears `locked` 12 or 13 `fb` cycles after the last reference
edge. Three flops bring the reference's Gray count into the `fb` domain, the watchdog then waits
eight cycles in which that count does not move, and `locked`'s own flop takes one more.

The reference domain takes its first sample of the Gray count on the falling edge of `ref`, half a
period away from the locked `fb` edges, and its second sample and the count's difference on rising
edges, so the arithmetic after them has a whole period. `phase_ok` moves 1.5 ns after the rising
edge and is taken once a cycle on the falling edge. Each clock domain releases its reset through
its own two-flop synchroniser, so the `fb` domain leaves reset only once `fb` runs. The `locked`
output is a flop of the `fb` domain, since `fb` keeps running when the reference stops: it rises
three `fb` cycles after the sequencer's lock, falls at once when the sequencer drops it, and falls
through the watchdog when the reference stops. `STATUS.locked` is the reference domain's view of it.

An acquisition that times out on a middle band reruns both searches, and after three timeouts in
a row the loop parks with `acquire_fail`. One that times out on an end band parks at once with
`band_fail`. A loss of lock sets `lost_lock` and adds one to `LOL_COUNT` once, however many bad
windows or reference losses follow it before lock returns. With `auto_relock` clear the loop stays
in tracking after a loss, with its codes kept, and relocks by itself if the phase comes back.

The failure flags mean:

| Flag | Raised when | Usual cause |
|---|---|---|
| `ilfd_fail` | the divider's end code counts more than one off 64 | divider out of its trim range, or a reference so far off that 16 times it lies beyond the trim |
| `vco_fail` | all five band counts are flat, so no band moved the divider | a dead oscillator, or a reference beyond the oscillator's reach; the logic cannot tell these apart |
| `band_fail` | acquisition timed out on band 0 or band 7 | a reference just beyond an end band's reach |
| `acquire_fail` | three acquisitions in a row timed out on middle bands | a loop that cannot acquire (pump or detector fault) |

The logic has no yardstick but the reference, so "a reference outside the range" means one outside
the oscillator's reach, about 40.5 to 53.2 MHz at tt (band 0 at 0.4 V and band 7 at 1.3 V, over
32, from the logic bench's plant parameters, measured on the schematic blocks and the extracted
divider of commit 88da1a7). A reference inside that reach but outside 45.8 to 48.0 MHz locks with
no flag wherever the divider centres on it and a band pulls it in, and may otherwise park with a
flag. In the `reference_48p5mhz` case of the logic bench (clean-clone CI run of commit c3cae2d),
48.5 MHz locks unflagged at tt and ff_cold and parks with `vco_fail` at ss_hot. The case accepts a lock with no flag or a park with one flag.

## Registers

| Addr | Register | Fields |
|---|---|---|
| 0 | CTRL | bit 0 enable, bit 1 manual (use written codes, skip both searches), bit 2 auto_relock (reset 1) |
| 1 | STATUS | bit 0 locked, 1 busy, 2 ilfd_fail, 3 band_fail, 4 vco_fail, 5 lost_lock, 6 acquire_fail (flags 2 to 6 sticky, write 1 to clear; a flag raised in the cycle of its clear stays set) |
| 2 | ILFD_CODE | trim code, searched or written (writes are dropped while a search runs) |
| 3 | BAND_CODE | band code, searched or written (writes are dropped while a search runs) |
| 4, 5 | ILFD_COUNT, BAND_COUNT | last counts, read only |
| 6 | LOL_COUNT | losses of lock, saturating at 255 |

Writing `enable` as 0 stops everything with the control line held. A failure parks the loop with
bias, oscillator and injection on, the detector off and the control line held, until `enable` is
written again.

## Electrical characteristics

Each row of the specification at each corner: tt (1.8 V, 27 C), ss_hot (ss devices, 1.71 V,
125 C, high R and C, reference 48.0 MHz) and ff_cold (ff devices, 1.89 V, -40 C, low R and C,
reference 45.8 MHz). The figure at a corner is the worst that the bench printed there, over
every band, channel and control point that it runs, and the margin is the least over the
corners, in the row's unit. Rows held at tt alone are specified there. The logic's and the flow's
benches run once, the flow at its own slow and fast library corners, so their rows stand under
tt. The table is written by `doc/datasheet.py` from the `spec/values.csv` of both configurations
in the clean-clone CI run of commit c3cae2d. That run ended SIGNOFF PASS for `signoff/ilfd.toml`,
and in `signoff/sahclk.toml` every built row was met, the quadrature rows not being built yet. The
power table, the other figures and the plots below come from the same run unless they name
another.

<!-- rows: start -->
| Row | Limit | tt | ss_hot | ff_cold | Least margin | Source |
|---|---|---|---|---|---|---|
| Lowest frequency covered, control 0.4 to 1.3 V (transistors, oscillator bench) (`vco_range_low`) | at most 1.4656 GHz | 1.299 | 1.281 | 1.319 | 0.1461 GHz | `vco` bench, schematic, clean-clone CI run of commit c3cae2d |
| Highest frequency covered, control 0.4 to 1.3 V (transistors, oscillator bench) (`vco_range_high`) | at least 1.536 GHz | 1.706 | 1.694 | 1.703 | 0.1582 GHz | `vco` bench, schematic, clean-clone CI run of commit c3cae2d |
| Smallest overlap of adjacent bands, as a share of frequency (transistors, oscillator bench) (`vco_band_overlap`) | at least 0 % | 9.13 | 7.842 | 9.396 | 7.842 % | `vco` bench, schematic, clean-clone CI run of commit c3cae2d |
| Lowest input that stays locked at the searched trim code, 1% below 1.4656 GHz (divider bench) (`ilfd_lock_low`) | at most 1.4509 GHz | 1.348 | 1.348 | 1.348 | 0.1025 GHz | `ilfd` bench, extracted divider in the loop's blocks, clean-clone CI run of commit c3cae2d |
| Highest input that stays locked at the searched trim code, 1% above 1.536 GHz (divider bench) (`ilfd_lock_high`) | at least 1.5514 GHz | 1.659 | 1.659 | 1.659 | 0.1075 GHz | `ilfd` bench, extracted divider in the loop's blocks, clean-clone CI run of commit c3cae2d |
| Least margin of the divider's free-running range beyond what the reference range needs, code 63 over 768 MHz and code 0 under 732.8 MHz, nominal and in the mismatch run (extracted divider on its bias cell) (`ilfd_trim_cover_mismatch`) | at least 2 % |  | 19.6 | 37.01 | 17.6 % | `ilfd_trim` bench, clean-clone CI run of commit c3cae2d, worst of 20 mismatch samples |
| Static phase error, untrimmed, worst over the control window (transistors, detector and pump bench) (`static_phase_error`) | at most 50 ps | 7.06 | 20.99 | 8.54 | 29.01 ps | `pfdcp` bench, schematic, clean-clone CI run of commit c3cae2d |
| Static phase error in the mismatch run (transistors, detector and pump bench) (`static_phase_error_mismatch`) | at most 50 ps | 39.45 |  |  | 10.55 ps | `pfdcp` bench, schematic, clean-clone CI run of commit c3cae2d, worst of 20 mismatch samples |
| Reference spur, from control ripple and the oscillator's gain (transistors, detector and pump bench) (`reference_spur`) | at most -40 dBc | -71.44 | -77.58 | -70.73 | 30.73 dBc | `pfdcp` bench, schematic, clean-clone CI run of commit c3cae2d |
| Reference spur, stretch goal (`reference_spur_stretch`, stretch) | at most -45 dBc | -71.44 | -77.58 | -70.73 | 25.73 dBc | `pfdcp` bench, schematic, clean-clone CI run of commit c3cae2d |
| Smallest loop bandwidth over every band and channel (model) (`loop_bandwidth_low`) | at least 1.5 MHz | 2.105 | 2.312 | 1.915 | 0.4151 MHz | `model` bench, model fitted to the blocks (divider extracted), clean-clone CI run of commit c3cae2d |
| Largest loop bandwidth over every band and channel (model) (`loop_bandwidth_high`) | at most 4 MHz | 2.398 | 2.618 | 2.213 | 1.382 MHz | `model` bench, model fitted to the blocks (divider extracted), clean-clone CI run of commit c3cae2d |
| Smallest phase margin over every band and channel (model) (`phase_margin`) | at least 50 deg | 55.64 | 54.51 | 54.75 | 4.51 deg | `model` bench, model fitted to the blocks (divider extracted), clean-clone CI run of commit c3cae2d |
| Lock from enable, both calibrations included, worst channel (model) (`lock_time`) | at most 30 us | 22.51 | 22.51 | 22.51 | 7.489 us | `model` bench, model fitted to the blocks (divider extracted), clean-clone CI run of commit c3cae2d |
| Random jitter 10 kHz to 20 MHz, estimate from simulated device noise (model) (`jitter`) | at most 1.5 ps | 0.7897 |  |  | 0.7103 ps | `model` bench, model fitted to the blocks (divider extracted), clean-clone CI run of commit c3cae2d |
| Random jitter, stretch goal (model) (`jitter_stretch`, stretch) | at most 1.2 ps | 0.7897 |  |  | 0.4103 ps | `model` bench, model fitted to the blocks (divider extracted), clean-clone CI run of commit c3cae2d |
| Power summed from the block benches (transistors) (`power`) | at most 36 mW | 22.41 |  |  | 13.59 mW | `model` bench, supply currents of the schematic blocks with the divider extracted, clean-clone CI run of commit c3cae2d |
| Largest reference-to-feedback edge error over the last ten reference cycles (transistors) (`transistor_lock_typical`) | at most 100 ps | 29.81 |  |  | 70.19 ps | `loop` bench, transistors (divider extracted), clean-clone CI run of commit c3cae2d |
| Largest reference-to-feedback edge error over the last ten reference cycles (transistors) (`transistor_lock`) | at most 100 ps | 29.81 | 26.48 | 31.92 | 68.08 ps | `loop` bench, transistors (divider extracted), clean-clone CI run of commit c3cae2d |
| Model against transistors, settling time after a 30 degree reference phase step (`settling_agreement`) | at most 20 % | 8.11 | 0 | 8.11 | 11.89 % | `loop` bench, transistors (divider extracted), clean-clone CI run of commit c3cae2d |
| Model against transistors, overshoot after a 30 degree reference phase step (`overshoot_agreement`) | at most 20 % | 6.35 | 4.8 | 5.75 | 13.65 % | `loop` bench, transistors (divider extracted), clean-clone CI run of commit c3cae2d |
| Failed checks in the self-checking bench around the model (RTL) (`logic_bench`) | at most 0 | 0 |  |  | 0 | `logic` bench, RTL in Icarus, clean-clone CI run of commit c3cae2d |
| Outputs unknown after reset in Icarus (RTL) (`logic_reset`) | at most 0 | 0 |  |  | 0 | `logic` bench, RTL in Icarus, clean-clone CI run of commit c3cae2d |
| Routing and design rule violations after the OpenROAD flow (layout of the logic) (`flow_violations`) | at most 0 | 0 |  |  | 0 | `flow` bench, the logic's routed layout, clean-clone CI run of commit c3cae2d |
| Setup slack at the slow corner, 5% derate (`flow_setup_slow`) | at least 0 ns | 0.6822 |  |  | 0.6822 ns | `flow` bench, the logic's routed layout, clean-clone CI run of commit c3cae2d |
| Hold slack at the slow corner, 5% derate (`flow_hold_slow`) | at least 0 ns | 0.2334 |  |  | 0.2334 ns | `flow` bench, the logic's routed layout, clean-clone CI run of commit c3cae2d |
| Setup slack at the fast corner, 5% derate (`flow_setup_fast`) | at least 0 ns | 5.079 |  |  | 5.079 ns | `flow` bench, the logic's routed layout, clean-clone CI run of commit c3cae2d |
| Hold slack at the fast corner, 5% derate (`flow_hold_fast`) | at least 0 ns | 0.1609 |  |  | 0.1609 ns | `flow` bench, the logic's routed layout, clean-clone CI run of commit c3cae2d |
| Largest departure from 90 degrees between the I and Q clocks at the converter's inputs, at both channel ends with the searched trim code (extracted divider, quadrature buffers loaded by the converter) (`quadrature_phase_error`) | at most 2 deg |  |  |  | no figure in this run | `quadrature` bench, clean-clone CI run of commit c3cae2d |
| Largest departure from 90 degrees between the I and Q clocks in the mismatch run (`quadrature_phase_error_mismatch`) | at most 3 deg |  |  |  | no figure in this run | `quadrature` bench, clean-clone CI run of commit c3cae2d, worst of 20 mismatch samples |
| I/Q phase error, stretch goal (`quadrature_phase_error_stretch`, stretch) | at most 1 deg |  |  |  | no figure in this run | `quadrature` bench, clean-clone CI run of commit c3cae2d |
| Largest departure of either quadrature clock's duty cycle from 50 %, in percentage points, at both channel ends (`quadrature_duty_error`) | at most 2 % |  |  |  | no figure in this run | `quadrature` bench, clean-clone CI run of commit c3cae2d |
| Smallest lock range beyond either end of 1.4656 to 1.536 GHz, at every trim code that the divider search can select at 45.8 and 48.0 MHz, driven at 0.9 V and at 1.5 V differential peak (extracted divider alone) (`ilfd_lock_extracted`) | at least 1 % | 15 | 12.49 | 15 | 11.49 % | `ilfd` bench of `signoff/ilfd.toml`, extracted divider alone, clean-clone CI run of commit c3cae2d |
| Trim codes at which fb miscounts the free-running divider, in the divider search's state (extracted divider on its bias cell, oscillator off) (`divider_search_count`) | at most 0 | 0 | 0 | 0 | 0 | `search_count` bench, extracted divider with the schematic blocks of the search, clean-clone CI run of commit c3cae2d |
| Trim codes at which fb miscounts the free-running divider, slow devices at 1.71 V and -40 C (`divider_search_count_cold`) | at most 0 |  | 0 |  | 0 | `search_count` bench, extracted divider with the schematic blocks of the search, clean-clone CI run of commit c3cae2d |
<!-- rows: end -->

The divider's lock edges are walked outward from the channel to 8 % past each end in the loop
(1.3484 and 1.6589 GHz) and to 15 % past on the cell alone. A figure equal to the end of its walk
means that the divider was still locked there, so its true margin is at least the one shown.

Random jitter and phase noise are estimates from simulated device noise, since ngspice has no
periodic noise analysis and its devices are silent in transient. The reference is noiseless in
the jitter row. A typical 48 MHz crystal oscillator would add about 0.21 ps beside it.

The oscillator's tail is set by an amplitude loop, which holds the tank's differential peak within
about 1.0 to 1.4 V at every corner and crossing. The divide-by-2 takes its bias from a core of
its own whose current follows neither the poly nor the device corner, and its ring holds its own
swing, so its lock range and trim span keep their size at every corner and crossing
(`doc/divider.md`). The specification's corners are not its whole range. At its crossings (slow devices and cold,
fast devices hot at low supply, passives against transistors) some blocks miss their plan
targets, and `doc/corners.md` records each run. These misses stand in `signoff/pending` with
their figures, and the section on open items below lists them. With ss devices at 1.71 V and
-40 C the divider search, counting `fb`, ends on codes 41 to 42 at 45.8 MHz and 44 to 45 at
48.0 MHz, and the divider stays locked 8 % past both ends of the channel there (`search_count` and
`ilfd` benches of commit 88da1a7, extracted divider).

## Power

Supply current at tt by block, from the `model` bench (schematic blocks, divider extracted, both
dividers at the trim code that the search ends on):

| Block | Current (mA) |
|---|---|
| Oscillator and coil, amplitude loop included | 5.16 |
| Output buffer at the converter's load | 3.86 |
| Divide-by-2 | 1.36 |
| Divide-by-16 | 0.31 |
| Charge pump with its follower | 1.45 |
| Detector | 0.06 |
| Bias | 0.23 |
| Analog total, 22.4 mW at 1.8 V | 12.45 |

The logic draws 1.04 mW at ss_100C_1v60 and 1.51 mW at ff_n40C_1v95 by the flow's own power
report (Logic implementation below), which takes the constraints' clock rates (50 MHz reference,
80 MHz divided clock) and the flow's default switching activity. Analog and logic together stay
under 24 mW, against the specification's 36 mW at tt.

## Other figures

Figures that no row of the specification holds, against the plan's targets where it has one. They
come from the benches of the same CI run unless the row names another run. The divider's steps
come from the logic plant parameters (`make logic-parameters`), and the bias figures from the
`bias` bench, which no row runs in CI.

| Figure | tt | ss_hot | ff_cold | Plan |
|---|---|---|---|---|
| Tank swing, least and largest differential peak (V), `vco` bench, schematic | 1.090, 1.212 | 1.027, 1.152 | 1.245, 1.371 | 0.9 to 1.5 |
| Band step, largest (%), `vco` bench | 2.43 | 2.78 | 2.11 | at most 2.5 |
| Kvco, least to largest half-window slope (MHz/V), `vco` bench | 148 to 269 | 136 to 233 | 141 to 281 | at least 130 |
| Output buffer, least differential peak-to-peak at 0.25 pF a side (V), `vco` bench | 1.33 | 1.21 | 1.38 | at least 0.8 |
| Control voltage at lock over channels (V), `model` bench | 0.70 to 0.89 | 0.65 to 0.86 | 0.77 to 0.93 | inside 0.4 to 1.3 |
| Oscillator after `vco_en`, wait to an eighth of a band count (us), `model` bench | 0.09 | 0.09 | 0.09 | under the logic's 48 cycles |
| Divider codes searched at 45.8 and 48.0 MHz, `ilfd` bench's replay of the search, extracted (`fb` counts the divider exactly at every code, `search_count` bench) | 36 to 37, 39 | 44 to 45, 46 to 47 | 28 to 29, 31 to 32 | |
| Divider free-running at codes 0 and 63 (GHz), `ilfd` bench, extracted | 0.3931, 1.1729 | 0.3542, 1.0094 | 0.4388, 1.3605 | |
| Divider current at its searched code (mA), `ilfd` bench, extracted | 1.37 | 1.30 | 1.44 | 2.5 |
| Divider trim steps over all 64 codes (%), plant parameters measured on the cells of commit 88da1a7, extracted | 1.51 to 1.93 | 1.31 to 2.18 | 1.75 to 1.92 | at most 2.5, none backwards |
| Divider lock phase against its bias (ps for 1 %), `ilfd` bench, extracted | -3.86 | -4.33 | -2.96 | |
| Bias outputs `iref_cp`, `iref_vco`, `iref_ilfd`, `iref_buf` (uA), `bias` bench of commit bec671b | 20.0, 49.2, 63.9, 20.0 | 17.1, 53.3, 58.4, 17.1 | 23.7, 47.9, 69.3, 23.7 | |
| Bias start after an enable toggle (us), same runs | 0.34 | 0.43 | 0.26 | under 48 reference cycles, 1.00 to 1.05 |
| Largest device voltage: `vco`, `ilfd`, `pfdcp` benches (V) | 1.78, 1.81, 2.16 | 1.70, 1.71, 2.01 | 1.89, 1.89, 2.29 | at most 1.95 |
| Divide-by-16, highest input divided, driven by the free-running divide-by-2 at every trim code (least swing 0.36 to 0.43 V differential peak), every code below it counted right (GHz), `search_count` bench, extracted divide-by-2, schematic divide-by-16 | 1.169 | 1.002 | 1.359 | the divider's whole free-running range |
| Divide-by-16, highest input divided with 0.8 V a side through 200 ohm, the divide-by-2's swing in lock (GHz), `tspc16` bench of commit 88da1a7, schematic | 1.4 | 1.4 | 1.4 | 1.4 |

## Logic implementation

The logic in `rtl/` goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform
sky130hd) by `benches/flow.py` with `benches/flow/config.mk`. The flow synthesises the
SystemVerilog with Yosys's `read_slang`, places and routes it, and repairs and reports timing at
three library corners at once with the 5 % derate of `rtl/sahclk_logic.sdc` on every late and
early delay: ss_100C_1v60 and ss_n40C_1v60 (the slow corner at both ends of the temperature range,
since at 1.60 V the ss cells are slower cold) and ff_n40C_1v95. The slow rows of the table above
take the worse of the two ss libraries. The constraints time the reference at 20 ns, 4 % faster
than 48.0 MHz, and the divided clock as its own domain at 12.5 ns, because the divider free-runs
up to 1.22 GHz (76 MHz at `fb`) at code 63 during the trim search. The Gray count's crossings are
bounded by a maximum delay of one divided period, since the count and the synchronisers' first
flops must see their data within one period even though the clocks are asynchronous. The flow's
`make lvs` fails as installed, so it is not run, and the logic's layout is not compared with its
netlist here. The figures come from the routed layout with the flow's extracted parasitics, in the
`flow` bench run of commit 5ff3fad (`python3 benches/flow.py`, 12 minutes on two threads); the
clean-clone CI runs of commits bab2fff, deb2b51, 27679b8 and c3cae2d printed the same:

| Figure | Value | Limit |
|---|---|---|
| Routing and antenna violations | 0 | 0 |
| Setup slack at ss_100C_1v60 (ns) | +3.133 | at least 0 |
| Setup slack at ss_n40C_1v60 (ns) | +0.682 | at least 0 |
| Hold slack at ss_100C_1v60 (ns) | +0.328 | at least 0 |
| Hold slack at ss_n40C_1v60 (ns) | +0.233 | at least 0 |
| Setup slack at ff_n40C_1v95 (ns) | +5.079 | at least 0 |
| Hold slack at ff_n40C_1v95 (ns) | +0.161 | at least 0 |
| Cell area, well taps and inserted buffers included, fill left out (um2) | 14,882 | |
| Cells, well taps included | 2,008 | |
| Power at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 (mW) | 1.04, 1.02, 1.51 | |

The core is about 195 um square at 35 % utilisation. The worst setup path is at ss_n40C_1v60 and
runs in the reference domain, from the registered count difference through the band search's sum
into `flat_level`, in one whole period of 20 ns. Before routing the repair had brought it only to
+3 ps, so this is the logic's thinnest margin. The hold slack at the fast corner is what the flow's
repair left above its 50 ps margin.

## Plots

![Tuning curves](tuning_curves.png)

Every band's frequency at 0.4, 0.85 and 1.3 V of control at the three corners (`vco` bench,
schematic, drawn by `doc/plots/tuning_curves.py` from the runs' logs). The grey band is the
channel, 1.4656 to 1.536 GHz.

![Longest path to lock](lock_sequence.png)

The longest path from `enable` to `locked` at each corner and at five reference frequencies
from 45.8 to 48.0 MHz, as the model replays the sequencer (`model` bench, drawn by
`doc/plots/lock_sequence.py`).

![Phase error after the 30 degree step](lock_transient.png)

The phase error and control voltage after a 30 degree reference step at tt, from the `loop`
bench's settling run (transistor detector, pump, filter and bias, with the oscillator and
dividers behavioural and fitted to their benches), drawn by `doc/plots/lock_transient.py`.

![Phase noise by source](phase_noise.png)

The output's phase noise at tt by source (`model` bench, an estimate from simulated device noise,
drawn by `doc/plots/phase_noise.py`). The dividers' edges are the largest source, and the
divide-by-2's bias, acting through its lock phase, is smaller than the detector and pump. The
shaded band is the specification's 10 kHz to 20 MHz. Each plot's title names the run it was drawn
from.

![Layout of the divide-by-2](ilfd_layout.png)

The drawn divide-by-2 (`layout/ilfd.py`, drawn by `doc/plots/layout.py` from its GDS). Its area,
the bounding box as signoff's LVS reports it, is 13,020 um2 (221.1 by 58.9 um), reported and not
binding. `doc/divider.md` describes the cell and its floorplan.

## Open items

`signoff/pending` lists every figure not yet met, with its cause. In short:

- The quadrature output and the drawn oscillator core are not built yet.
- At the crossings the least Kvco falls to 119.5 MHz/V with ff devices and slow passives, under
  the plan's 130 MHz/V.
- With ff devices at 1.71 V and 125 C the transistor loop bench stops in its ten transistor cycles.
  The edge error falls for three cycles and then grows by about 2.3 ps a cycle while the pump
  charges the filter the right way, and the settling run's time is 21.2 % off the model's. The
  divider holds lock there 8 % past both ends of the channel in its own bench, and the cause is
  not found yet.
- The detector puts up to 2.29 V across some devices at ff_cold, over the plan's 1.95 V. A
  detector with a faster clear reaches 1.949 V there (`pfdcp` bench, schematic, a cell not yet
  committed) but has not yet run at every crossing, with mismatch or in the loop, so it is not in
  the design.
- The reference spur is taken from runs that start from preset states. A settled start whose two
  fit windows agree within 1 dB was built, and it did not agree at ss_hot and ff_cold.
- The oscillator's band step is 2.75 % at ss_hot against the plan's 2.5 %, and its frequency
  drifts a little after `vco_en` at ss_hot and ff_cold.
