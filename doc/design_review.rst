Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation against the
specification and its limits. Reviewers who had no part in the plan worked concrete cases through
it at the worst corner and reported only faults they could show. A second reading of the plan
added cases C1 to C4. Each row below gives the failing case, how serious it was, what was changed,
and the test or run that covers it now. Where that test does not exist yet, the row says so, and
the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_hot and 48.0 MHz, a 3 % band step plus the count's 0.8 % leaves the lock point at
       1.38 to 1.52 V with 110 MHz/V, outside the 0.4 to 1.3 V window where the up source has
       0.19 V left.
     - serious
     - Band step at most 2.5 %, each band at least 8.6 % wide over the window, Kvco averaging
       at least 145 MHz/V on every band and corner.
     - ``vco`` bench (band span, step and Kvco on every band). The model's sweep of control
       voltage at lock over channels is not built yet.
   * - R2
     - At tt a 3 mA tail into the 377 ohm tank gives about 0.72 V differential, so the divider's
       lock range falls to 5 to 7 %.
     - serious
     - 6 mA tail and at least 0.9 V differential peak at every corner and band. Power budget
       27.4 mW.
     - ``vco`` bench (``swing_min_v``). The ``ilfd`` bench drives the divider at the least
       swing that the VCO gives over its bands at the same corner.
   * - R3
     - At ff_cold and 45.8 MHz band 0 sits 2 % above the target at the preset, and an end-band
       flag would fail a chip that locks at 0.56 V.
     - serious
     - The band search never flags an end band. Only an acquisition time-out on an end band
       flags ``band_fail``.
     - Logic bench case with a target inside an end band. The logic is not built yet.
   * - R4
     - A 2.4 MHz crossover is a 4.4 MHz closed-loop -3 dB bandwidth, so the bandwidth row was
       ambiguous.
     - serious
     - Bandwidth is the open loop's unity-gain frequency. The -3 dB figure is printed beside it.
     - Model unit test on a loop with a known answer. The model is not built yet.
   * - R5
     - With a search that can end one code low, the centre lies 2.8 % low at 45.8 MHz and the
       divider needs +8.9 %.
     - minor
     - The search ends on the lowest code whose count reaches 64, which leaves -1.6 to +1.2 %.
       Lock range budget 8.5 %.
     - ``sahclk.search`` unit tests (codes straddling the target). The ``ilfd`` bench searches
       at both reference ends. The logic bench case is not built yet.
   * - R6
     - Calibrating with the injection gate off leaves the ring without the load it has in
       operation, so the searched code is off by that shift.
     - serious
     - The divider is searched with the VCO off and the injection gate at its working bias.
     - ``ilfd`` bench and the loop bench's preset search run in that state.
   * - R7
     - At ss_hot the divider can drop out of lock and free-run 0.8 % slow while three windows in
       four still count 32, so ``locked`` stays high as the control voltage rails.
     - serious
     - The PFD gives ``phase_ok``. A window is good only with an exact count and ``phase_ok``
       on every cycle, and one bad window clears ``locked``.
     - ``phase_ok`` is in the ``pfd`` cell. The logic bench cases at -0.8 % and +0.8 % are not
       built yet.
   * - R8
     - A 0.55 to 1.0 GHz trim reaches only about 0.73 GHz at ss_hot, which counts 60.6 at
       48.0 MHz.
     - serious
     - Trim 0.6 to 1.1 GHz at tt with wire loads, code 63 at least 0.79 GHz at ss_hot and code 0
       under 0.71 GHz at ff_cold after extraction.
     - ``ilfd`` bench prints the free-running frequency at codes 0 and 63 at every corner. The
       extracted divider is not drawn yet.
   * - R9
     - If the reference stops while locked, the logic stops with it and ``locked`` stays high.
     - serious
     - A watchdog clocked by ``fb`` clears ``locked`` and sets ``lost_lock`` after eight ``fb``
       cycles with no reference edge.
     - Logic bench case stopping the reference. The logic is not built yet.
   * - R10
     - At ss_hot and 1.3 V a 680 ps on-time with 5 % mismatch and 10 ps skew gives 44 ps before
       random mismatch, so 50 ps is missed.
     - serious
     - On-time 150 to 500 ps over corners, up and down matched within 2 % over the window at
       1.71 V.
     - ``pfdcp`` bench at 0.4, 0.85 and 1.3 V, at each corner and in the 20-sample mismatch run.
   * - R11
     - At ff_cold the tank peaks near 2.4 V with its centre tap at vdd, and the bank switches see
       2.3 V.
     - minor
     - Devices kept within 1.95 V between any two of gate, drain and source at 1.89 V. The bank's
       off nodes are biased away from the rails and the varactors are AC-coupled.
     - ``vco`` bench prints ``device_voltage_max_v``. No signoff row holds it yet, and the
       detector, divide-by-2 and TSPC stages still overshoot it briefly at ff_cold (listed in
       ``signoff/pending``).
   * - R12
     - The jitter budget counted a reference buffer that no block held.
     - minor
     - The input buffers for ``ref`` and ``fb`` belong to the ``pfd`` cell, its current and its
       noise.
     - ``pfd`` cell. The model's jitter and power by source are not built yet.
   * - C1
     - If ``fb`` leads ``ref`` by 5 ns, ``dn`` is reset by the ``ref`` edge within 500 ps, so a
       sample taken 1.5 ns after ``ref`` sees both outputs low. With the oscillator dead and the
       divider free-running 0.5 % fast, most windows count 32 with ``phase_ok`` high and
       ``locked`` is set.
     - serious
     - ``phase_ok`` needs two samples of NOR(up, dn), one 1.5 ns after ``ref`` and one 1.5 ns
       after ``fb``, both high.
     - ``pfd`` cell. The logic bench case with a stopped oscillator is not built yet.
   * - C2
     - With the VCO off the tank's DC level is undefined, so an injection gate driven straight
       from the tank has no working bias during the divider search.
     - serious
     - The injection gate is AC-coupled from the tank and biased inside the ``ilfd`` cell,
       independent of the VCO. ``inj_en`` is high during the search and parks the gate at ground
       when low.
     - ``ilfd`` bench and the loop's preset search run with the real VCO switched off.
   * - C3
     - The direction of the band code was not stated, and a search that assumes the other
       direction ends on the wrong end band.
     - serious
     - Frequency rises with ``band[2:0]``, as it rises with the divider trim code. The model's
       bands are indexed by the pin values of the ``vco`` bench.
     - ``vco`` bench prints the band step in that order. The logic and model are not built yet.
   * - C4
     - A search whose counts can round either way can end on one of two codes, and the bench
       tried only one of them.
     - serious
     - The ``ilfd`` bench finds every code the search can end on at each reference end, over
       every starting phase, and reports the worst lock edge over those codes.
     - ``sahclk.search`` unit tests and the ``ilfd`` bench.

The reviewers also worked through and found sound: the power sum, the lock-time count of 916
reference cycles (20.0 us at 45.8 MHz) plus acquisition, the falling-edge sampling of the Gray
counter, the leakage spur, the output buffer's drive, the 30 degree step within a 2 us run, and a
55 degree phase margin over a 2:1 bandwidth spread with C2/C1 near 100 and the third pole near 20
times the unity-gain frequency.
