Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation against the
specification and its limits. Reviewers who had no part in the plan worked concrete cases through
it at the worst corner and reported only faults they could show. A second reading of the plan
added cases C1 to C4. Each row below gives the failing case, how serious it was, what was changed,
and the test or run that covers it now. Where that test does not exist yet, the row says so, and
the part stands in ``signoff/pending``. The first landing was then read again as netlists,
benches, logs and waveforms, which gave D1 to D15 in the second table, and the benches built for
those found B1 to B6 in the third. After the divider was drawn, the cells, the model's rows, the
RTL and the tests were read again, with the RTL timed at three sky130hd corners and single-line
mutants run against the logic bench and the tests, which gave D16 to D26 in the fourth table.
Later reviews of the bias over temperature and of the quadrature plan gave D27 to D36, and a
review of the divider's trim, start-up and jitter gave D37 to D40, and the divider search's own
state gave D41. They are listed with the work
they belong to and are not built yet unless a row says so.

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
     - ``vco`` bench (band span, step and Kvco on every band). ``model`` bench sweeps twelve
       channels from 45.8 to 48.0 MHz over every band the search can end on and prints the
       control voltage at lock (``vctrl_lock_min_v``, ``vctrl_lock_max_v``).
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
     - ``logic`` bench cases ``end_band_0_below_preset``, ``end_band_7_above_preset`` and
       ``end_band_{0,7}_flat_search`` at every corner's parameters.
   * - R4
     - A 2.4 MHz crossover is a 4.4 MHz closed-loop -3 dB bandwidth, so the bandwidth row was
       ambiguous.
     - serious
     - Bandwidth is the open loop's unity-gain frequency. The -3 dB figure is printed beside it.
     - ``tests/test_model.py`` checks unity-gain frequency, margin and -3 dB frequency
       against the closed forms of second-order loops. The ``model`` bench prints both
       bandwidths.
   * - R5
     - With a search that can end one code low, the centre lies 2.8 % low at 45.8 MHz and the
       divider needs +8.9 %.
     - minor
     - The search ends on the lowest code whose count reaches 64, which leaves -1.6 to +1.2 %.
       Lock range budget 8.5 %.
     - ``sahclk.search`` unit tests, the ``ilfd`` bench's searches at both reference ends,
       and the ``logic`` bench case ``codes_straddling_target``.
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
     - ``logic`` bench cases ``divider_unlocks_-0.8pct`` and ``divider_unlocks_+0.8pct`` at
       every corner's parameters.
   * - R8
     - A 0.55 to 1.0 GHz trim reaches only about 0.73 GHz at ss_hot, which counts 60.6 at
       48.0 MHz.
     - serious
     - Trim 0.6 to 1.1 GHz at tt with wire loads, code 63 at least 0.79 GHz at ss_hot and code 0
       under 0.71 GHz at ff_cold after extraction.
     - ``ilfd`` bench prints the free-running frequency at codes 0 and 63 at every corner on
       the extracted divider, which every bench of ``signoff/sahclk.toml`` now simulates, and
       the divider's own bench (``signoff/ilfd.toml``) prints them for the extracted cell alone.
   * - R9
     - If the reference stops while locked, the logic stops with it and ``locked`` stays high.
     - serious
     - A watchdog clocked by ``fb`` clears ``locked`` and sets ``lost_lock`` after eight ``fb``
       cycles with no reference edge.
     - ``logic`` bench case ``reference_lost`` at every corner's parameters.
   * - R10
     - At ss_hot and 1.3 V a 680 ps on-time with 5 % mismatch and 10 ps skew gives 44 ps before
       random mismatch, so 50 ps is missed.
     - serious
     - On-time 150 to 500 ps over corners, up and down matched within 2 % over the window at
       1.71 V.
     - ``pfdcp`` bench at 0.4, 0.85 and 1.3 V, at each corner and in the 20-sample mismatch run. The pump's benches carry the loop's routes between detector and pump, which showed the runt up pulse mended in the detector's outputs (``doc/failures.md``).
   * - R11
     - At ff_cold the tank peaks near 2.4 V with its centre tap at vdd, and the bank switches see
       2.3 V.
     - minor
     - Devices kept within 1.95 V between any two of gate, drain and source at 1.89 V. The bank's
       off nodes are biased away from the rails and the varactors are AC-coupled.
     - Every block bench prints ``device_voltage_max_v`` over its transistors. The detector,
       the TSPC stages and the divider's bias core still exceed it at ff_cold, which
       ``signoff/pending`` lists.
   * - R12
     - The jitter budget counted a reference buffer that no block held.
     - minor
     - The input buffers for ``ref`` and ``fb`` belong to the ``pfd`` cell, its current and its
       noise.
     - ``model`` bench prints jitter by source at tt (the detector row follows ``ref`` and
       ``fb`` through the input buffers) and the power by block.
   * - C1
     - If ``fb`` leads ``ref`` by 5 ns, ``dn`` is reset by the ``ref`` edge within 500 ps, so a
       sample taken 1.5 ns after ``ref`` sees both outputs low. With the oscillator dead and the
       divider free-running 0.5 % fast, most windows count 32 with ``phase_ok`` high and
       ``locked`` is set.
     - serious
     - ``phase_ok`` needs two samples of NOR(up, dn), one 1.5 ns after ``ref`` and one 1.5 ns
       after ``fb``, both high.
     - ``logic`` bench cases ``dead_oscillator`` at 0, +-0.1 and +-0.5 % at every corner's
       parameters.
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
     - ``vco`` bench prints the band step in that order, and the logic and both of its
       searches use the same order (``logic`` bench channel cases).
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

The second table holds the findings from the first landing.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ff_cold the divider's tail followed 1/R of the poly, code 0 free-ran at 0.7565 GHz, and at the searched code under a 1.37 V tank swing the ring followed the input 1:1 near 1.38 GHz.
     - serious
     - The divider's current comes from a core of its own with a triode NMOS in place of the resistor (19.6 to 21.7 uA over corners), and the injector is biased into conduction so its pull moves little with swing.
     - ``ilfd`` bench at every corner walks both edges at every searchable code at the least and the largest tank swing of its corner, on the extracted divider. The divider's own bench (``signoff/ilfd.toml``) does the same on the extracted cell alone at 0.9 and 1.5 V.
   * - D2
     - After the 30 degree step 55.6 ps were left after 1.8 us at tt, from a zero twelve times below the crossover and a varactor bias relaxation.
     - serious
     - Filter re-balanced with the zero about 6.5 times below the crossover. The model takes the control input's capacitance, fast gain share and time constant (about 1 us) from the bench.
     - ``loop`` bench settling run and its agreement with the model's cycle model (``settling_error_pct``, ``overshoot_error_pct``). Settling agrees within 11.4 and 3.0 % at tt and ff_cold and misses by 20.7 % at ss_hot, which ``signoff/pending`` lists.
   * - D3
     - With 400 uA and R2 = 5.5 kohm the lowest gain gave a 1.34 MHz crossover.
     - serious
     - Pump current, R2 and C2 set with the model over every band's local gain at its lock point.
     - ``model`` bench rows ``loop_bandwidth_low``, ``loop_bandwidth_high`` and ``phase_margin`` over every band and channel at every corner.
   * - D4
     - The transistor loop bench took 35 to 39 minutes a corner (58 on a slower machine).
     - serious for CI
     - The ``loop`` bench takes the specification's two-run form: a settling run with the oscillator and dividers behavioural and fitted at the corner, and ten cycles of the whole loop on transistors started in lock. The whole loop through the step is ``make whole-loop``.
     - CI log of the ``loop`` bench (``bench_minutes``).
   * - D5
     - The spur bench loaded the filter with 1 pF where the oscillator gives 3.2 to 6.1 pF.
     - minor
     - The ripple run has the ``vco`` cell with its coil, bias, divider and buffer running on the filter.
     - ``pfdcp`` bench ``spur_dbc`` at every corner.
   * - D6
     - Bias, TSPC divider and output buffer had no bench of their own.
     - serious
     - ``bias`` bench (output currents, starts from 1 us and 100 us ramps and an enable toggle, with the pump as the load of ``iref_cp``), ``tspc16`` bench (division from 0.4 to 1.4 GHz), ``outbuf`` bench (swing at the converter's load). The bias bench found the pump's reference resting off after both ramps, mended with a start-up kick in the pump; the divider's bias core was slower than the sequencer's start-up step after an enable toggle (2.79 us at ss_hot). Its devices are now a quarter of the area, and its start-up kick holds to about half the current, so ``iref_ilfd`` comes within 5 % in 0.40 us at tt, 0.63 us at ss_hot and 0.15 us at ff_cold (``bias`` bench on the cells of commit 291df5e).
     - Those three benches at every corner, and at the four crossings for the bias bench.
   * - D7
     - TSPC stack 2.22 V, detector flip-flop 2.03 V, divider park switch 2.02 V at ff_cold.
     - minor
     - Divider mended (one park switch on the bias node, wider trim buffers), and the divider's bias core holds its source node while off (1.9125 V in the ``bias`` bench at ff_cold). Detector and TSPC not mended.
     - ``device_voltage_max_v`` of every block bench. The open ones stand in ``signoff/pending``.
   * - D8
     - Tank swing spread 0.89 to 1.53 V.
     - serious
     - Oscillator tail from the PTAT part of the bias alone, with 5 tail units a band step. That still spread the swing over 0.57 to 1.96 V at the crossings of the specification's ranges, so the tail is now set by an amplitude loop in the oscillator: a peak detector against a replica at a fixed share of vdd takes back up to 120 tail units.
     - ``vco`` bench ``swing_min_v`` and ``swing_max_v`` over every band and the window at every corner, and at the four crossings (``make crossings``, ``doc/corners.md``).
   * - D9
     - A failed ``meas`` left the run index as a frequency in the oscillator deck.
     - minor
     - Every vector starts at -1, and the deck stops with an error on any failed or missing figure.
     - ``tests/test_blocks_vco.py`` plants a failed measure in a copy of the deck.
   * - D10
     - Divider lock edges were taken at different codes and walked from the free-running point.
     - serious
     - Both edges at every code the search can select, at both swings, walked outward from 32 times the reference.
     - ``ilfd`` bench on the extracted divider, the divider's own bench (``signoff/ilfd.toml``, ``benches/ilfd_alone.py``), which prints ``ilfd.lock_excess_pct`` over every searchable code at 0.9 and 1.5 V on the extracted cell alone, and the tests in ``tests/test_divider.py``.
   * - D11
     - A dead oscillator could set ``locked`` while the divider free-ran within the ``phase_ok`` window.
     - serious
     - The band search flags ``vco_fail`` when its counts do not move with the band.
     - ``logic`` bench ``dead_oscillator`` cases at 0, +-0.1 and +-0.5 %.
   * - D12
     - 400 uA cannot hold bandwidth and margin with the 4 to 7 pF on the control line.
     - serious
     - Pump of 45 units of 20 uA a side (0.9 mA DC), whose net charge near lock rises 1.3 to 1.6 times as fast (``model`` bench, commit 25aae2f), with a class-AB follower, and R2 = 1.75 kohm.
     - ``model`` bench rows and power, ``pfdcp`` spur at the new current.
   * - D13
     - The divider's trim bound did not survive extraction, and an end code was never counted.
     - serious
     - Code 63 above 0.99 GHz at ss_hot and code 0 under 0.71 GHz at ff_cold in the schematic, and a seventh confirming count at an end code.
     - ``ilfd`` bench codes 0 and 63 at every corner, ``logic`` bench ``divider_too_slow`` and ``divider_too_fast``.
   * - D14
     - The first band count ran while the varactor bias settled after ``vco_en``.
     - moderate
     - The oscillator's varactor ladder runs from ``bias_en`` (a port of the ``vco`` cell), so the varactor gates and bank nodes are at their taps before ``vco_en`` rises. The model bench starts the oscillator as the band search does, from ``vco_en`` low with the pump's hold on the control line, and needs a wait of 16 cycles at every corner against the logic's 48; the model's lock time counts the longer of the two. The hold level is 0.471 of vdd in the model. A drift of about 0.1 % over the first microsecond at ss_hot remains (``signoff/pending``).
     - ``tests/test_cells.py`` (``test_varactor_bias_runs_from_bias_en``, ``test_every_oscillator_placement_has_the_cell_ports``), ``tests/test_measure.py`` (the band-search start deck and ``held_control``), ``tests/test_model.py`` (``test_the_model_waits_as_long_as_the_sequencer``), ``model`` bench ``vco_enable_error_pct``, ``vco_settle_wait_cycles`` and ``band_wait_cycles``, ``vco`` bench start from ``en`` low, ``logic`` bench ``first_band_just_above_target``.
   * - D15
     - The logic bench's plant parameters could go stale.
     - moderate
     - The generated parameters carry a sha256 of the circuit lines of the cells they were measured on, and the bench fails when the cells no longer match.
     - ``logic`` bench digest lines and ``tests/test_logic.py``.

The third holds what the new benches found.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Under a sustained edge offset the scaled pump's net charge fell to zero within twelve cycles, because the switch drivers drained the cascode rails, so the loop had no gain near lock.
     - serious
     - Rails at six and twelve times their first current.
     - ``loop`` bench settling run (``settling_run_settled``) and its lock error.
   * - B2
     - The pump's net charge rose 1.6 to 2.2 times faster than its DC current within 30 ps of zero, which put the crossover at 4.2 to 6.1 MHz.
     - serious
     - Source units halved to 45 a side. The cause (source drains moving while the current steers) is not removed.
     - ``model`` bench, which fits the loop to the measured charge against offset.
   * - B3
     - With the channel in an end band the first band counted can sit 10 % from the target, outside the divider's lock range, so the counts stay flat and ``vco_fail`` fires on a live oscillator.
     - serious
     - Flat counts are followed by counts of bands 0 and 7, and the end band whose count moved is taken. It adds 264 cycles in that case only.
     - ``logic`` bench ``end_band_7_above_preset`` at ff_cold and ``end_band_{0,7}_flat_search`` at every corner.
   * - B4
     - With the loop's 6 fF routes between detector and pump, the detector's up pulse near zero offset was a runt (1.44 V peak at ss_hot), and the net charge rose at 2.9 to 3.7 mA near zero against 0.78 to 1.07 mA of pump current. The pump's benches had no routes and read 1.5 to 1.7 mA, and the settling run disagreed with the model by 20.7 % at ss_hot.
     - serious
     - Detector output pair with last stages three times as wide; the pump's benches carry the loop's routes; the settling run's feedback edge rises in 100 ps like the benches' clocks.
     - ``pfdcp`` and ``model`` benches (charge against offset with the routes), ``loop`` bench ``settling_error_pct`` at every corner, ``tests/test_settling.py`` (``test_feedback_edge_takes_the_bench_clock_edge``), ``tests/test_pump.py`` (``test_current_sweep_leaves_no_floating_node``).
   * - B5
     - After a 1 us or 100 us supply ramp the pump's cascoded reference and its ``cascode_n`` rail held each other off, so the pump carried no current for 35 us or more, or never at ss_hot.
     - serious
     - A start-up kick on ``cascode_n``, gated on while ``ibias`` is present and ``vbias_p_ref`` still high, and off in operation.
     - ``bias`` bench ``start_ramp1us_ok`` and ``start_ramp100us_ok`` at every corner and at the four crossings.
   * - B6
     - In the 20-sample mismatch run the detector could rest with a pump switch on at the operating point, and at 0.4 V the dummy-leg follower needed over 25 ns to recover from carrying the whole current, which left 87 to 110 ps in four samples.
     - serious
     - The follower's PMOS pair tail doubled and its output stage four times larger.
     - ``pfdcp`` bench, 20-sample mismatch run at tt (``make mismatch``).

The fourth holds the findings from the review of the drawn divider.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D16
     - On a fresh machine ``make setup test`` failed: ``charge_slope`` took a parabola's roots in seconds and coulombs, which put the zero of a straight table up to 100 ps off (the code of commit dd658f8 on hand-made straight tables), and the test's zero sat on the 100 ps margin. The machine's numpy satisfied a version range, so it was never replaced.
     - serious
     - The parabola is fitted in ps and fC, its small root taken as c/q. Every package that ``make setup`` and CI install, dependencies included, has an exact version, and CI checks the tools' versions and installs its Debian packages at named versions.
     - ``tests/test_measure.py`` (``test_charge_slope_of_a_nearly_straight_pump`` over 36 tables checked to 0.1 ps, ``test_charge_slope_refuses_a_zero_beyond_the_margin`` 20 ps past each side); a clean-clone ``.ci/run`` with an empty HOME.
   * - D17
     - A divider calibrated cold drifts out of lock as the die warms: its bias current rises with temperature, so the ring's free-running frequency at a fixed code moves 24 to 32 % from -40 to 125 C.
     - serious
     - The divider's bias comes from a short resistorless core whose current is 4 to 8 % lower at 125 C than at -40 C and rises about 9 % with supply. At tt and ss the divider now keeps lock after the temperature move. With ff devices the ring still runs 5 to 7 % faster hot and its lock range at 125 C reaches only 1.5 % below its centre, so the margin is -6.57 % (``signoff/pending``, three attempts in ``doc/failures.md``).
     - ``ilfd_drift`` bench (search at -40 C and walk at 125 C and the reverse, tt, ss and ff devices at 1.71 and 1.89 V, both reference ends, extracted divider): ``drift_margin_min_pct`` -6.57 on commit 50d01fb, -28.25 on the earlier bias (commit fc23034).
   * - D18
     - The hold is a divider of about 9.6 kohm with no decoupling, so after a rail the line is still 35 to 40 mV off its level at the first band count at ss_hot.
     - moderate
     - The hold's divider is about 1.9 kohm, switched on only while ``hold`` is asserted, and its switch is a 20 um low-Vt NMOS with a 20 um PMOS. A restart holds the line for 459 reference cycles before the first band count (9.56 us at 48.0 MHz), read from the RTL's constants. The old hold was 71 and 90 mV off there at ss_hot and up to 211 mV at ss_cold; the new one is at most 0.45 mV off (0.011 of a count) at every corner and crossing. The drivers that fold in ``hold`` restore their stack nodes while it is asserted, so its rise no longer kicks them below ground.
     - ``hold`` bench (pump, filter, bias and the oscillator's control input, started at 0 V and at vdd, error at the first band count in mV and in counts, settling time, release step), run at tt, ss_hot, ff_cold and the four crossings on commit 137a70e (schematic), the pump's largest device voltage 1.731 to 1.923 V over those runs (2.038 V on commit 875faf2). ``logic`` bench cases ``relock_from_0v`` and ``relock_from_vdd``, whose plant returns the held line with the bench's largest time constant (1.28 us); with the old hold's 4.15 us the ss_hot case fails, 75.8 mV off. ``tests/test_hold.py``.
   * - D19
     - At ss_100C_1v60 with a 5 % derate the path from the falling-edge Gray sample through decode, subtraction, saturating add and compare into the rising-edge flops had half a period. The review's timing gave -10.7 ns, and ``make logic-timing`` on the RTL of commit dd658f8 -8.07 ns.
     - serious for the flow
     - The second sample and the registered difference run on the rising edge, and ``phase_ok`` is taken once a cycle on the falling edge. The fault patch ``tests/faults/logic_rising_edge_sampling.patch`` was made again for the new sampler.
     - ``make logic-timing`` on commit e1575a1 (Yosys and OpenSTA on the synthesised netlist, no placement): setup slack +1.565 ns at ss_100C_1v60 and +4.888 ns at ff_n40C_1v95, hold +0.269 and +0.175 ns, with ``rtl/sahclk_logic.sdc``. The ``flow`` bench (the stock OpenROAD flow, routed, with the flow's extracted parasitics and the same 5 % derate) gives setup slack +3.133, +0.682 and +5.079 ns and hold slack +0.328, +0.233 and +0.161 ns at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95, with no routing or antenna violation (run of commit 5ff3fad). Without the cold library the routed logic of commit e1a8ce6 had -0.934 ns at ss_n40C_1v60, which the flow had not been asked to repair. The fault is caught by the ``logic`` bench (73 of 108 cases failed on the same change as the mutant ``first_sample_on_rising_edge``, run of commit e1575a1).
   * - D20
     - ``window_timer`` was never cleared, a loss of lock was counted in every bad window with ``auto_relock`` clear, an acquisition that never locked retried for ever, a reference above the oscillator's reach raised the dead oscillator's flag, ``locked`` ANDed a reference-domain flop with an unsynchronised ``fb``-domain flag, ``phase_ok`` fed several flops in one cycle, and both domains released reset asynchronously.
     - moderate
     - Timer cleared at each window's end. A loss counted once until lock returns. Three timeouts in a row on middle bands park the loop with ``acquire_fail`` (STATUS bit 6). ``vco_fail`` is stated to mean a dead oscillator or a reference beyond its reach, since flat counts cannot tell them apart, and the bench checks the exact flag in each case. ``locked`` is a flop of the ``fb`` domain, set through a synchroniser and cleared at once by the sequencer. ``phase_ok`` is taken once a cycle. One reset synchroniser a domain.
     - ``logic`` bench cases ``lock_window_31`` (the RTL built with a 31-cycle window), ``loss_counted_once_without_relock``, ``loss_count_saturates``, ``acquisition_never_locks``, ``timeouts_cleared_by_lock``, ``reference_above_oscillator`` and ``dead_oscillator_*`` (``vco_fail`` alone), ``reference_below_oscillator``, ``end_band_{0,7}_cannot_acquire`` (``band_fail`` alone), ``reference_lost`` (lock cleared 12 or 13 ``fb`` cycles after the reference stops), ``phase_slip_in_one_cycle``, and the reset test; all passed in the clean-clone CI run of commit ad04f70, on the plant parameters measured on the schematic blocks and the extracted divider of commit b65469e.
   * - D21
     - A run with no case printed ``failures = 0``, and 15 of 25 single-line RTL mutants left the bench at no failure.
     - moderate
     - The bench writes its planned cases before it simulates, and fails on a planned case with no result, a result that was not planned, no planned case, and a case past its cycle limit. Cases and checks were added for the survivors, among them an assertion that the ``fb`` count changes one bit an edge and that the analog controls always form one of the sequencer's steps.
     - ``tests/test_logic.py`` (summary tests), ``make logic-mutants`` on the 38 mutants of ``tests/cases/logic_mutants.toml`` (run of commit e1575a1): 37 caught, 1 survived. The survivor, ``phase_taken_unsampled``, judges the window on ``phase_ok`` itself rather than its falling-edge sample. In the RTL simulation ``phase_ok`` never moves near a rising edge, so the two are the same there; the sample matters only for the timing of the real detector's output.
   * - D22
     - The model's lock time counts three band steps and acquisitions up to 1024 cycles, while the sequencer adds the flat-count path, parks on a failure and restarts after 256 cycles; its worst path is 1488 cycles, 32.5 us at 45.8 MHz.
     - moderate
     - The model reads the sequencer's constants from ``rtl/sequencer.sv`` and the top's overrides from ``rtl/sahclk_logic.sv``, and replays every way the trim search, its confirming count, the band search and the count of both end bands can run over the starting phase, with the divider free-running beyond the plan's ±8.5 % injection range. Acquisition is judged at window ends up to the 256-cycle timeout. A timeout at an end band parks with ``band_fail``, and at a middle band both searches run again up to three attempts and then park with ``acquire_fail``. Every park counts as no lock, and the lock flag's three ``fb`` cycles are added. The power row measures both dividers at the code the search ends on, with the bias cell's ``iref_ilfd`` loaded in every run.
     - ``tests/test_calibration.py``: constants read from the RTL and from a changed copy, both searches' ends worked by hand, the flat counts with either end band departing, a dead oscillator, the path lengths (1491 cycles, 32.6 us at 45.8 MHz for a confirmed end code, flat counts and a whole acquisition with no timeout), an acquisition locking at the timeout's last window, and each park. The ``model`` bench prints the paths at each channel: in the clean-clone CI run of commit 860fd36 (model fitted to the extracted divider and the schematic blocks, and the same in the run of commit 61ec786) every channel at tt, ss_hot and ff_cold took ``trim > bands > locked`` on 2 to 6 paths with no park, the longest 1031 cycles (lock 22.511 us at each corner), and the power at tt was 23.328 mW.
   * - D23
     - ``pytest.approx`` keeps an absolute tolerance of 1e-12, larger than figures in seconds, farads and A²/Hz, so 18 of 23 single-line mutants in ``model/`` and ``sahclk/`` passed every test.
     - moderate
     - Every comparison of a figure in seconds, farads, coulombs, A²/Hz or V²/Hz compares in scaled units (ps, fs, fF, fC, us, mW) or with ``abs=0`` beside ``rel``. Tests with hand-worked answers were added for each survivor: every jitter row of a flat loop alone and all together, edge jitter from known node noise, the crossover where the gain last falls through unity, the control-input capacitance of a known admittance, the power sum with a block missing or negative, the hold check at ±12 mV, and more. One expected value that the old tolerance hid was wrong: the pump's window integral of a sin² current over 4 ns is 3064.5 fC, not 4000 fC, and the case now checks that figure.
     - ``make model-mutants`` (``benches/python_mutants.py``) runs the suite on each single-line mutant of ``tests/cases/model_mutants.toml``: 45 in the noise, loop, step and measurement code, among them the jitter band from 1 kHz, a halved edge-jitter density, the oscillator or the pump row left out of the total, the control-input capacitance without its 2 pi, the farthest zero-charge root and the power sum without the detector and bias, and 10 in the replay of the sequencer (D22). Of the first 45, 22 were caught and 23 survived on the working tree after commit 00f24eb, before the new tests. With them, the run on the code of commit 860fd36 caught all 55, and a rerun of the three mutants of the acquisition and path lengths on commit d03bd7b caught all three.
   * - D24
     - A zero noise density is dropped or floored at 1e-300, three comparisons let a NaN through, and three output files are read without removing an old copy.
     - minor
     - A noise density that is zero, negative or not a number at any frequency fails the jitter, the row's interpolation and the white and 1/f fit. Only a device that reads exactly zero at every frequency is left out, since its noise cannot reach that output. Seven guards are written so that a NaN fails them (the filter fit's ``worst``, the varactor transfer's misfit, the filter noise run's settled level, the hold level of the enable run, the pump's currents in two places and the third terminal of a device's noise). The filter's AC table, the pump's DC sweeps, each noise run's operating point and the bias bench's start tables are removed before their runs.
     - ``tests/test_loud_failures.py``, 14 tests, each failing on the code before the change: zero, negative and NaN densities, a NaN from each guarded fit or run, and each run made with an ngspice that writes nothing beside a stale copy of its output.
   * - D25
     - Between about 41 and 53 MHz the divider centres and a band is found, so a reference of 48.5 MHz locks at 1.552 GHz with no flag.
     - minor
     - Stated in the datasheet (Logic): a reference is flagged only outside the oscillator's reach, since the logic has no other yardstick.
     - ``logic`` bench ``reference_48p5mhz``, which records the outcome and accepts either lock with no flag or the park with one flag: in the clean-clone CI run of commit ad04f70 it locks at tt and ff_cold and ends in ``vco_fail`` at ss_hot.
   * - D26
     - In the locked transistor run at tt the control line swings 150 mV peak to peak at twice the oscillator frequency, because the varactor wells have only C3 and wire to ground.
     - moderate
     - The wells are fed from the ``vctrl`` pin through 500 ohm of the filter's poly, and the pin is decoupled inside the oscillator by 1 pF (ceiling 4 pF). A capacitor on the wells themselves raised the ripple in the lower bands up to about 10 pF. The model puts the pin's capacitance beside C3 and the wells behind the resistor with their own pole, 2.9 to 4.1 degrees in all.
     - ``vco`` bench ``vctrl_ripple_2f0_mv`` and ``filter_input_ripple_2f0_mv`` (2f0 amplitude, worst over bands 0, 3 and 7 at 0.4, 0.85 and 1.3 V): 82 to 90 mV and 14 to 21 mV before, 3.5 to 6.6 mV and 0.75 to 1.8 mV after (runs of commits e8a8a7d and e8739d9 at the three corners). ``loop`` bench at tt on commit e8739d9: 10 mV peak to peak on ``vctrl`` in the locked transistor cycles (``transistor_vctrl_ripple_pp_mv``), every loop row met. ``model`` bench: least margin 55.5 to 57.0 degrees.


The bias over temperature and the quadrature and drawn-oscillator plans were reviewed after that,
which gave D27 to D36, and the divider's trim span, start-up and jitter after them, which gave D37
to D40. D41 came from a run of the divider search's own state. Several belong to work not yet built, and their rows name the entry of
``signoff/pending`` that holds them until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 28 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D27
     - The ripple runs start from a preset state, and at ss_hot and 0.4 V with the extracted divider the fitted reference-rate ripple is the tail of a start-up jump (-54.8 dBc against -64.9 dBc with the schematic divider), so the spur figure moves 10 dB with the start state.
     - moderate
     - Not taken. A settled start (searched code, held first cycle, drift bound, two windows within 1 dB) met at tt but its windows differed by 1.34 to 2.70 dB at ss_hot and 1.10 dB at ff_cold, so the bench would fail there; three attempts are in the failure notes. The jump itself was not reproduced on these cells (61.9 uV at ss_hot, 0.4 V). The runs' length stays a count of reference cycles (four).
     - ``spur_start_state`` in ``signoff/pending``; ``tests/test_pump.py`` (``ripple_stop``).
   * - D28
     - The jitter estimate leaves out the divider's bias noise acting through the lock, about 0.38 ps rms by a locked run and the bias cell's ``.noise``.
     - moderate
     - The model's jitter by source has a row for the divider's bias: the relative tail-current density of a ``.noise`` run of the ring's tails fed from the bias cell, times the lock-phase slope of a locked run with a 1 % step of the ring's bias each way, shaped like reference noise. The phase-noise plot shows it. The source is second in the budget (0.447 ps of 0.786 ps at tt); a filter on the ring's tail gates was not designed.
     - ``ilfd`` bench ``bias_slope_ps_per_pct`` at the searched codes and both channel ends: -1.856, -1.928 and -1.964 ps/% at tt, ss_hot and ff_cold (commit 14f8d37, extracted divider). ``model`` bench at tt: slope -1.44 ps/%, bias noise 2.654e-3 rms over 10 kHz to 2 MHz, row 0.447 ps, jitter 0.786 ps (commit 5698fc3). ``tests/test_divider.py`` (``test_bias_slopes_with_known_shifts_in_both_signs``, ``test_edge_shift_with_missing_edges_fails``) and ``tests/test_noise_measure.py`` (``test_band_rms_of_a_known_density``, ``test_divider_bias_row_needs_its_density_and_slope``).
   * - D29
     - The divider bias's mismatch (20.4 % sigma as written, 11.8 % with ``mult`` set) is several times the trim's headroom at ss_hot's top channel.
     - serious
     - ``mult`` is set with ``m`` on every multiplied device of every cell and of the merged extracted divider. The ``ilfd_trim`` bench gives the cover at codes 0 and 63 on the bias cell in one session a sample. A core at 16 times the area met the row but took 4.8 to 5.9 us to start, so it was not taken (failure notes). The row was met by the held-swing ring with a wider trim span, its reference device in four fingers and the new bias core (D37).
     - ``ilfd_trim`` bench, 20 samples at ss_hot and ff_cold: least cover -17.783 % and -1.347 % on the earlier cells (commit 2985b89), 19.598 % and 37.011 % on the held-swing ring (clean-clone CI run of commit 27679b8, extracted divider); ``tests/test_divider.py`` (``test_trim_cover_*``, ``test_trim_ends_*``).
   * - D30
     - Code 63 at ss_hot is 0.7807 GHz, under the plan's 0.79 GHz, and the README's divider figures describe an earlier bias.
     - moderate
     - The divider-alone bench feeds the bias cell's own current at each corner and crossing (63.85, 58.44 and 69.31 uA at tt, ss_hot and ff_cold). The trim's span was widened with the held-swing ring (D37). The README's and datasheet's divider figures come from one run of the final cells.
     - ``ilfd_trim`` bench at ss_hot nominal: code 63 at 0.7766 GHz, cover 1.116 % (commit 2985b89) before the change; the clean-clone CI run named in the README after it. ``tests/test_divider.py`` (``test_alone_circuit_feeds_the_bias_cells_current_at_each_corner``).
   * - D31
     - No bench steps the band during a run or runs the amplitude loop where its comparator has least headroom.
     - moderate
     - Not built yet.
     - ``vco_amplitude_loop_stability`` in ``signoff/pending``.
   * - D32
     - The quadrature loads would push code 63 below the top channel at ss_hot.
     - serious
     - Not built yet (the quadrature output is not built). The held-swing ring's code 63 now has about 20 % to spare at ss_hot over mismatch (D37), against the 2.84 % the trial loads took.
     - ``quadbuf`` in ``signoff/pending``.
   * - D33
     - ``quad_en`` written after the search moves the ring by about one trim step.
     - moderate
     - Not built yet.
     - ``quadbuf`` in ``signoff/pending``.
   * - D34
     - The drawn core's held swing would follow the detector gates' wiring, about 1.7 % a femtofarad.
     - moderate
     - Not built yet (the core is not drawn).
     - ``vco_cover_extracted`` in ``signoff/pending``.
   * - D35
     - Local decoupling of the varactor wells sits across C1 and costs phase margin.
     - serious
     - The decoupling is 1 pF on the pin with the wells behind 500 ohm, ceiling 4 pF, and the model counts both (D26). The model run does not print the 2f0 ripple beside the margin yet.
     - ``model`` bench least margin 55.5 to 57.0 degrees (commit e8739d9); ``tests/test_model.py`` for the wells' pole. The ripple beside the margin: ``vco_cover_extracted`` in ``signoff/pending``.
   * - D36
     - Capacitance-only extraction would hide the tank straps' resistance.
     - risk
     - Not built yet (the core is not drawn).
     - ``vco_cover_extracted`` in ``signoff/pending``.
   * - D37
     - The trim's span (code 63 over code 0, 1.64 to 1.67, 1.36 with ff devices at 1.71 V and 125 C) cannot cover three sigma of the bias and ring spread with 2 % at each end, and the crossings are tighter than the row's corners.
     - serious
     - The ring's swing is held by triode loads whose gate a common-mode loop sets, so span and lock range keep their size at ff and 125 C. The trim spans 2.8 to 3.1 from code 0 to 63 (the tail 1.77, the switched capacitors the rest), the reference device is four fingers among the tail's, and the bias core is the short resistorless core of the Bias section. Attempts are in the failure notes.
     - ``ilfd_trim`` bench, 20 samples: least cover 19.598 % at ss_hot and 37.011 % at ff_cold (clean-clone CI run of commit 27679b8), and 22.469 % or more at the four crossings by ``make crossing-trim`` (commit c4114c0, ``doc/corners.md``). ``ilfd`` bench at the four crossings: every searchable code holds lock 8 % past both ends of the channel, the end of the walk (commit d5a2bca); the divider-alone bench at the crossings at 0.9 and 1.5 V: 10.917 % or more (commit bec671b). ``ilfd_drift``: 1.58 % (commit c4114c0). Steps between codes from the logic plant parameters (``doc/divider.md``).
   * - D38
     - The 16-times core starts in 5.9 us, and the ``bias`` bench passed any start before its run's end, so a start of 1.03 to 1.29 us passed against a 1.0 us step.
     - serious
     - The core that starts fast is kept, and each start after an enable toggle is judged against ``StartupCycles`` over the reference frequency read from the RTL (``sahclk/blocks.py``, ``startup_limit``).
     - ``bias`` bench at the three corners and the four crossings: ``start_enable_us`` 0.259 to 0.462 against ``start_limit_us`` 1.000 to 1.048, ``start_enable_ok`` 1 at all seven (corners on commit bec671b, crossings on commit d5a2bca in ``doc/corners.md``, the same bias cell); ``tests/test_blocks.py`` (``startup_limit`` with a known count and frequency, and a missing constant, which fails).
   * - D39
     - The divider-bias jitter row, the phase-noise plot and the README's jitter table belonged to the earlier core and ring.
     - moderate
     - The ``model`` bench measures the lock phase's slope and the tail noise again on the held-swing ring and its new bias core at every run.
     - ``model`` bench at tt (clean-clone CI run of commit 27679b8): slope -3.17 ps/%, relative tail noise 7.32e-4 rms (53 % from the bias cell, 45 % from the ring's reference device), ``jitter_divider_bias_ps`` 0.284, jitter 0.904 ps in all, against 0.447 and 0.786 ps on the earlier core and ring. The README's jitter table, the datasheet and the phase-noise plot come from the same run.
   * - D40
     - The divide-by-16's rail resistor was called about 500 ohm, while ``res_high_po`` w=1 l=1.6 is about 900 ohm by the kit's model.
     - minor
     - The comment in ``cells/tspc16.spice`` now gives about 900 ohm (300 of head, 600 of body) and 1.05 kohm at ss_hot. The benches always simulated the kit's model, so no figure changes.
     - ``tspc16`` bench at ss_cold and the other three crossings: every input from 0.4 to 1.4 GHz divided with no failure, the largest device voltage 1.77 V at ss_cold and 1.94 V with ff devices at 1.89 V (commit bec671b, ``doc/corners.md``).
   * - D41
     - fb miscounted the free-running divider (0.42 V) with ss devices at 1.71 V and -40 C.
     - serious
     - Low-threshold gain inverters, longer latch.
     - ``search_count`` bench, rows ``divider_search_count`` and ``divider_search_count_cold``: no code miscounted (commit 88da1a7).
