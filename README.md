# sahclk

sahclk is a 1.5 GHz integer-N charge-pump PLL on SKY130, built as clock IP for the sampling clock
of a data converter. A 45.8 to 48.0 MHz reference is multiplied by 32 to 1.4656 to 1.536 GHz. An
NMOS LC oscillator of eight bands, its swing held by an amplitude loop, drives the converter's
clock input through a CML buffer. The feedback path starts with an injection-locked divide-by-2, a
two-stage ring of CML latches whose swing a common-mode loop holds, locked to the tank at a
fraction of a CML divider's power and followed by a TSPC divide-by-16. The ring is centred by its
own 6-bit calibration, and the centred ring is then the yardstick for the oscillator's band
search. Logic at the reference rate runs both calibrations, detects lock and its loss, and holds
the registers. It runs from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C.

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

Every row below comes from the clean-clone CI run of commit c3cae2d (`.ci/run`, empty HOME, the
locked files beside it, 56 minutes). It ended SIGNOFF PASS for `signoff/ilfd.toml` and
SIGNOFF OPEN for `signoff/sahclk.toml`: every built row was met and the three planted faults were
caught, and the quadrature rows, whose output is not built yet, stand in `signoff/pending`. The
`ilfd`, `ilfd_trim`, `search_count`, `model` and `loop` benches simulate the extracted divider with every other
block on its schematic, and the loop model is fitted to the same blocks. `doc/datasheet.md` gives
the same rows with their margins. The clean-clone CI run of commit 725ecb4, whose `search_count`
bench runs on one core, printed the same figures in 59 minutes.

| Row | Limit | tt | ss_hot | ff_cold | Source | Status |
|---|---|---|---|---|---|---|
| Lowest frequency covered (GHz) | at most 1.4656 | 1.2989 | 1.2812 | 1.3195 | `vco` bench, schematic | met |
| Highest frequency covered (GHz) | at least 1.536 | 1.7064 | 1.6942 | 1.7033 | `vco` bench, schematic | met |
| Least overlap of adjacent bands (%) | at least 0 | 9.13 | 7.84 | 9.40 | `vco` bench, schematic | met |
| Divider lock, lowest input (GHz) | at most 1.4509 | 1.3484 | 1.3484 | 1.3484 | `ilfd` bench, extracted divider | met |
| Divider lock, highest input (GHz) | at least 1.5514 | 1.6589 | 1.6589 | 1.6589 | `ilfd` bench, extracted divider | met |
| Divider alone, least lock range beyond the channel (%) | at least 1 | 15.00 | 12.49 | 15.00 | `ilfd` bench of `signoff/ilfd.toml`, extracted divider alone | met |
| Divider trim cover, least of nominal and 20 mismatch samples (%) | at least 2 |  | 19.60 | 37.01 | `ilfd_trim` bench, extracted divider on the bias cell | met |
| Static phase error (ps) | at most 50 | 7.06 | 20.99 | 8.54 | `pfdcp` bench, schematic | met |
| Static phase error, 20 mismatch samples at tt (ps) | at most 50 | 39.45 |  |  | `pfdcp` bench, schematic | met |
| Reference spur (dBc) | at most -40 (stretch -45) | -71.44 | -77.58 | -70.73 | `pfdcp` bench with the `vco` gain, schematic | met, stretch met |
| Loop bandwidth, least (MHz) | at least 1.5 | 2.10 | 2.31 | 1.92 | `model` bench, model | met |
| Loop bandwidth, largest (MHz) | at most 4 | 2.40 | 2.62 | 2.21 | `model` bench, model | met |
| Phase margin, least (degrees) | at least 50 | 55.64 | 54.51 | 54.75 | `model` bench, model | met |
| Lock time from enable, worst channel and path (us) | at most 30 | 22.5 | 22.5 | 22.5 | `model` bench, model of every path of the sequencer | met |
| Random jitter, 10 kHz to 20 MHz (ps rms) | at most 1.5 (stretch 1.2) | 0.79 |  |  | `model` bench, model with simulated device noise | met, stretch met |
| Power (mW) | at most 36 | 22.4 |  |  | `model` bench, block currents with the divider extracted | met |
| Transistor loop, largest edge error over ten cycles (ps) | at most 100 | 29.81 | 26.48 | 31.92 | `loop` bench, ten cycles on transistors, extracted divider | met |
| Settling time, settling run against the model (%) | at most 20 | 8.11 | 0.00 | 8.11 | `loop` bench settling run, extracted divider, and model | met |
| Overshoot, settling run against the model (%) | at most 20 | 6.35 | 4.80 | 5.75 | `loop` bench settling run, extracted divider, and model | met |
| Logic bench failures | 0 | 0 |  |  | `logic` bench, RTL in Icarus with the plant | met |
| Unknown outputs after reset | 0 | 0 |  |  | `logic` bench, RTL in Icarus | met |
| Logic's routing and antenna violations | 0 | 0 |  |  | `flow` bench, the logic's routed layout | met |
| Logic's setup slack at the slow corner (ns) | at least 0 | 0.682 |  |  | `flow` bench, same run | met |
| Logic's hold slack at the slow corner (ns) | at least 0 | 0.233 |  |  | `flow` bench, same run | met |
| Logic's setup slack at the fast corner (ns) | at least 0 | 5.079 |  |  | `flow` bench, same run | met |
| Logic's hold slack at the fast corner (ns) | at least 0 | 0.161 |  |  | `flow` bench, same run | met |
| Trim codes at which `fb` miscounts the free-running divider | 0 | 0 | 0 | 0 | `search_count` bench, extracted divider in the search's state | met |
| The same with ss devices at 1.71 V and -40 C | 0 | | 0 | | `search_count` bench at ss_hot's devices, supply and passives at -40 C | met |
| Quadrature phase error, duty cycle | | | | | not built | not built |

The divider's lock edges are walked from the channel outward, to 8 % past each end in the loop and
15 % past on the cell alone, and a figure at the end of its walk means that every searchable code
at both swings was still locked there. The trim cover is judged at ss_hot and ff_cold, where the
trim range is tightest. The quadrature rows are not built and have no figures.

Jitter at tt by source, in ps rms (`model` bench of the same run, model with simulated device
noise): detector and pump with their input buffers 0.30, filter resistors 0.11, oscillator 0.11,
dividers 0.64, bias 0.08, the divide-by-2's bias acting through its lock phase 0.29, output buffer
0.03, 0.79 in all. A typical 48 MHz crystal oscillator would add 0.21 ps beside it. The dividers'
share fell from 0.78 ps when the divide-by-16's gain inverters moved to low-threshold devices
(clean-clone CI run of commit 27679b8).

## Status

| Part | Design | Own bench | In the loop bench | Layout |
|---|---|---|---|---|
| `bias` | schematic; the divider's current from a resistorless core of its own | `bias` | yes | not drawn |
| `pfd` | schematic | `pfdcp` | yes | not drawn |
| `chargepump` | schematic, 45 units of 20 uA a side, class-AB follower, hold from a switched 1.9 kohm divider | `pfdcp`, `hold` | yes | not drawn |
| `loopfilter` | schematic, R2 1.75 kohm, C2 250 pF | `pfdcp`, `model` | yes | not drawn |
| `vco`, `coil` | schematic (the coil is a pi model), tail set by an amplitude loop, varactor wells behind 500 ohm from a decoupled control pin | `vco` | yes (behavioural in the settling run) | not drawn |
| `ilfd` | ring of CML latches with its swing held, drawn by `layout/ilfd.py`, extracted (capacitance) | `ilfd`, `ilfd_trim`, `ilfd_drift`, and `ilfd` of `signoff/ilfd.toml` on the cell alone | yes, extracted (behavioural in the settling run) | drawn, 13,020 um2; clean in signoff's DRC and LVS and in the kit's periphery poly-cut rules licon.15 and npc.4, which signoff's deck does not hold (`layout/poly_cut.py`, run by `make layout`) |
| `tspc16` | schematic, low-threshold input stage | `tspc16`, `search_count` (counting the free-running divider) | yes (behavioural in the settling run) | not drawn |
| `outbuf` | schematic | `outbuf` | yes | not drawn |
| `quadbuf` | not built | | | |
| logic | SystemVerilog in `rtl/` | `logic` (cocotb in Icarus), `flow` (the stock OpenROAD flow) | no (the bench closes its loops around the plant) | placed and routed by the `flow` bench, 14,882 um2 of cells; the flow's LVS is not run |
| loop model | Python in `model/` | `model` | fitted in `loop` | |

Of the analog blocks only the divider is drawn, and every other transistor figure comes from the
schematic with estimated wire loads. `signoff/pending` lists every row not yet met and every part
not yet built, each with its reason.

## Running it

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Icarus Verilog 13, Yosys with
`read_slang`, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 and `signoff`,
the sign-off command installed on the design machines. `signoff` is a tool of its own and not part
of this repository. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has failed nothing outside `signoff/pending`.

On a fresh machine, two commands set up and run everything:

```
make setup loop     # the loop bench at tt: fit, settling run and ten transistor cycles
make setup test     # the tests of the project's own code, netlists and logic
```

`make setup` installs exact versions of every Python package it needs, dependencies included, over
whatever the machine has, and the divider's layout environment pins its own in
`layout/requirements.txt`. CI (`.ci/run`) checks the tools' versions, runs `make test` and
`make extract`, runs `signoff run` on every configuration in `signoff/` and prints
`signoff/pending`.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.md` | Pins, power-up sequence, logic, registers, every row at every corner with its margin, power, plots |
| `doc/divider.md` | The divide-by-2: its ring, layout, benches and drift over temperature |
| `doc/benches.md` | The benches, the planted faults, the make targets and run times |
| `doc/corners.md` | Each block's shortest bench at four crossings of the specification's ranges |
| `doc/design_review.rst` | The review's findings and the test or run that covers each |
| `doc/failures.md` | Design failures met on the way, with their causes and fixes |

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
| `doc/` | The datasheet and the generator of its table, the divider's and the benches' notes, design review, failure notes, crossing runs, plots and their scripts |
