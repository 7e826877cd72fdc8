# sahclk

sahclk is a 1.5 GHz integer-N charge-pump PLL on SKY130, built as clock IP for the sampling clock
of a data converter. A 45.8 to 48.0 MHz reference is multiplied by 32 to 1.4656 to 1.536 GHz. An
NMOS LC oscillator drives the converter's clock input through a CML buffer. The feedback path
starts with an injection-locked divide-by-2, a two-stage ring locked to the tank at a fraction of a
CML divider's power, followed by a TSPC divide-by-16. The ring is centred by its own calibration,
and the centred ring is then the yardstick for the oscillator's band search.

```
 ref ──►┌─────┐ up/dn ┌──────┐   ┌─────────┐ vctrl ┌────────────┐ tank ┌────────┐
        │ pfd ├──────►│ pump ├──►│  loop   ├──────►│ vco        ├─────►│ outbuf ├──► converter clock
  fb ──►└──┬──┘       └──┬───┘   │ filter  │       │ + coil     │      └────────┘
     ▲     │ phase_ok    │ hold  └─────────┘       │ band[2:0]  │
     │     │             │                         └─────┬──────┘
     │   ┌─┴─────────────┴──────────────┐                │ injection
     │   │ logic at fref (not built)     │ trim[5:0] ┌────▼──────┐    ┌─────────┐
     │   │ sequencer, calibrations, lock ├──────────►│ ilfd ÷2   ├───►│ tspc ÷16├──┐
     │   └──────────────────────────────┘ inj_en    └───────────┘    └─────────┘  │
     └────────────────────────────────────────────────────────────────────────────┘ fb
                   bias (beta multiplier) feeds pump, vco, ilfd and outbuf
```

## Results

All figures below are from the schematic (no block is drawn yet) and come from the clean-clone
CI run of commit 58075a1 (`.ci/run`, `signoff run signoff/sahclk.toml`), unless a row says
otherwise. Rows of the loop model, the logic and its flow are not built yet and stand in
`signoff/pending`.

| Row | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| Lowest frequency covered (GHz) | at most 1.4656 | 1.3010 | 1.2817 | 1.3215 | met |
| Highest frequency covered (GHz) | at least 1.536 | 1.6962 | 1.6813 | 1.6994 | met |
| Least overlap of adjacent bands (%) | at least 0 | 8.87 | 7.85 | 9.25 | met |
| Divider lock, lowest input (GHz) | at most 1.4509 | 1.38 or lower | 1.38 or lower | no lock | pending at ff_cold |
| Divider lock, highest input (GHz) | at least 1.5514 | 1.62 or higher | 1.62 or higher | no lock | pending at ff_cold |
| Static phase error (ps) | at most 50 | 4.8 | 7.4 | 12.5 | met |
| Static phase error, 20 mismatch samples at tt (ps) | at most 50 | 4.1 to 27.3 | | | met |
| Reference spur (dBc) | at most -40 | -69.1 | -65.6 | -55.4 | met (stretch -45 met); the bench loads the filter with 1 pF where the VCO gives 3.2 to 6.1 pF, so these overstate the spur |
| Transistor loop, edge error over the last ten cycles (ps) | at most 100 | 55.6 | 72.3 | no lock | met at tt (typical row); pending at ff_cold |

The divider's lock edges are swept from 1.38 to 1.62 GHz, so "1.38 or lower" means the divider
was still locked at the end of the sweep. At ff_cold the divider leaves its divide-by-2 mode under
injection, which `doc/failures.md` describes.

Other figures of the same run, which no row of the specification holds yet:

| Figure | tt | ss_hot | ff_cold | Plan |
|---|---|---|---|---|
| Band span, least (%) | 10.24 | 9.44 | 10.45 | at least 8.6 |
| Band step, largest (%) | 2.41 | 2.73 | 2.09 | at most 2.5 |
| Kvco, least to largest half-window slope (MHz/V) | 148 to 241 | 135 to 229 | 141 to 267 | at least 130 |
| Tank swing, least differential peak (V) | 0.99 | 0.89 | 1.07 | at least 0.9 |
| Largest device voltage in the VCO (V) | 1.64 | 1.64 | 1.66 | at most 1.95 |
| Output buffer swing, least peak-to-peak differential (V) | 1.30 | 1.19 | 1.18 | at least 0.8 |
| VCO and output buffer current (mA) | 6.02, 3.94 | 5.91, 3.12 | 6.04, 4.23 | 6.0, 4.0 |
| Divider free-running at codes 0 and 63 (GHz) | 0.608, 1.102 | 0.512, 0.913 | 0.757, 1.344 | under 0.71 at ff_cold, over 0.79 at ss_hot |
| Divider codes searched at 45.8 and 48.0 MHz | 19 to 21, 24 to 26 | 37 to 39, 43 to 44 | 0, 0 to 3 | inside 0 to 63 |

![Phase error and control voltage after the 30 degree step](doc/lock_transient.png)

`doc/lock_transient.png` is drawn by `doc/plots/lock_transient.py` from the tt folder of the loop
bench in the same run.

## Status

| Block | Schematic | Own bench | In the transistor loop | Layout | Extraction |
|---|---|---|---|---|---|
| `bias` | first cut | none in the repository yet | yes | not drawn | none |
| `pfd` | first cut | `pfdcp` | yes | not drawn | none |
| `chargepump` | first cut | `pfdcp` | yes | not drawn | none |
| `loopfilter` | first cut | `pfdcp`, `vco` | yes | not drawn | none |
| `vco`, `coil` | first cut (coil is a pi model) | `vco` | yes | not drawn | none |
| `ilfd` | first cut | `ilfd` | yes | not drawn | none |
| `tspc16` | first cut | none in the repository yet | yes | not drawn | none |
| `outbuf` | first cut | `vco` | yes | not drawn | none |
| logic | not built | | | | |
| loop model | not built | | | | |

Every block is a schematic with estimated wire loads. Nothing is drawn or extracted yet, so every
figure here comes from the schematic.

## The transistor loop

The `loop` bench runs the whole loop on transistors at one corner, every block from `cells/` and
the converter's 0.25 pF a side on the output. It first replays the calibrations on the blocks
themselves: the oscillator runs in every band with the filter input held at 0.85 V, and the band
search picks the lowest band whose count of 128 divided cycles reaches 128. The chosen band's tuning
curve then gives the control voltage for 32 times the reference. The divider runs free with the
VCO off and the injection gate biased, and the trim search picks the lowest code whose count of 64
reaches 64. These searches place only the tank, dividers, filter and bias, since the detector and pump
add a third to the cost of every time step and play no part in them.

Two idle runs of the whole loop follow, with the detector held in reset. The first measures the
tank frequency at the preset and corrects the control voltage by the tuning curve's slope, and the
second gives the feedback edges. The locked run then starts from the same state with the reference
aligned to those edges, enables the detector half a cycle before the first reference edge, delays
the reference by 30 degrees after five cycles and runs 85 cycles more. `lock_error_ps` is the
largest reference-to-feedback edge error over the last ten reference cycles, and the bench refuses
a window whose feedback edge count is not exactly ten.

The bench runs longer than the 30 minutes a corner that the plan allows. In the CI run of commit
58075a1 it took 36 minutes at tt, 35 at ss_hot and 39 at ff_cold, with the three corners running
together on 8 cores. The locked run alone is about 150,000 steps at 50 steps a VCO cycle, and the
whole deck costs 8 to 14 ms a step. The run was not shortened to fit, and `loop_runtime` stands
in `signoff/pending`.

## Interfaces

The oscillator's frequency rises with `vctrl` and with the band code `b[2:0]` (a set bit removes
bank capacitance), and the divider's free-running frequency rises with its trim code `t[5:0]`.
Bit 0 is the least significant in both codes. The TSPC divider's input stage biases itself, so
the bias cell has four outputs (pump, VCO, divide-by-2 and output buffer), one fewer than the plan. The calibrations search both codes the same way:
the lowest code whose count reaches its target.

| Pin | Direction | Meaning |
|---|---|---|
| `ref` | in | Reference clock, 45.8 to 48.0 MHz, CMOS |
| `bias_en`, `vco_en`, `inj_en`, `pfd_en`, `hold` | in | Analog controls from the logic (`hold` high opens the pump and ties the control line to 0.85 V) |
| `b0`..`b2`, `t0`..`t5` | in | Band and divider trim codes |
| `clkp`, `clkn` | out | Converter clock, CML, 1.4656 to 1.536 GHz |
| `fb` | out | Divided clock at the reference rate, to the logic |
| `phase_ok` | out | Both `up` and `dn` seen low 1.5 ns after `ref` and after `fb` |
| `pump_out`, `vctrl` | test | Filter input and control voltage |
| `vdd`, `vss` | supply | 1.71 to 1.89 V |

## Running it

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3.11 and `signoff`, the
sign-off command installed on the design machines. `signoff` is a tool of its own and not part of
this repository. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF
OPEN has failed nothing outside `signoff/pending`, which lists every row not yet met and every part
not yet built.

On a fresh machine, two commands set up and run everything:

```
make setup loop     # the whole transistor loop at tt, through signoff's corner set-up
make setup test     # the tests of the project's own measurement code and netlists
```

`make bench BENCH=vco CORNER=ss_hot` runs any one bench at one corner, `make signoff` runs the
whole sign-off (about 30 minutes on 8 cores), and `make dev-loop MODELS="vco ilfd"` runs the
development loop with the named blocks swapped for the behavioural stand-ins in
`benches/dev/models.spice`. CI (`.ci/run`) installs the Python packages, runs `make test`, runs
`signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, on sky130_fd_pr devices, and `pll.spice`, which joins them |
| `benches/` | The `vco` deck and the `ilfd`, `pfdcp` and `loop` command benches |
| `benches/dev/` | Behavioural stand-ins for the development loop |
| `sahclk/` | Python used by the benches: deck building, edges and frequency, searches, lock range |
| `tests/` | Tests of that code and of the netlists |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, failure notes |
