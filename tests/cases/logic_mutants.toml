# Deliberate test bugs: single-line mutants of the logic, each applied by benches/logic/mutants.py
# to a copy of rtl/ and run through the logic bench, which should fail on it. A mutant replaces one
# whole line (its indentation included) that must occur exactly once in its file, or the
# occurrence named.

[[mutant]]
name = "lock_window_31_to_33"
file = "rtl/sequencer.sv"
find = "    window_good = window_total == 7'(LockWindow) && window_phase && phase_sampled;"
replace = "    window_good = window_total >= 7'(LockWindow - 1) && window_total <= 7'(LockWindow + 1) && window_phase && phase_sampled;"

[[mutant]]
name = "phase_judged_at_window_end"
file = "rtl/sequencer.sv"
find = "    window_good = window_total == 7'(LockWindow) && window_phase && phase_sampled;"
replace = "    window_good = window_total == 7'(LockWindow) && phase_sampled;"

[[mutant]]
name = "phase_taken_unsampled"
file = "rtl/sequencer.sv"
find = "    window_good = window_total == 7'(LockWindow) && window_phase && phase_sampled;"
replace = "    window_good = window_total == 7'(LockWindow) && window_phase && phase_ok;"

[[mutant]]
name = "confirm_tolerance_2"
file = "rtl/sequencer.sv"
find = "              if (total > 9'(TrimWindow + 1) || total < 9'(TrimWindow - 1)) begin"
replace = "              if (total > 9'(TrimWindow + 2) || total < 9'(TrimWindow - 2)) begin"

[[mutant]]
name = "confirm_at_code_63_only"
file = "rtl/sequencer.sv"
find = "              if (trim_next_low == 6'd0 || trim_next_low == 6'd63) begin"
replace = "              if (trim_next_low == 6'd63) begin"

[[mutant]]
name = "flat_threshold_3"
file = "rtl/sequencer.sv"
find = "    spread_flat    = spread_max - spread_min < 9'd2;"
replace = "    spread_flat    = spread_max - spread_min < 9'd3;"

[[mutant]]
name = "trim_search_needs_more_than_target"
file = "rtl/sequencer.sv"
find = "    trim_reached   = total >= 9'(TrimWindow);"
replace = "    trim_reached   = total > 9'(TrimWindow);"

[[mutant]]
name = "band_search_needs_more_than_target"
file = "rtl/sequencer.sv"
find = "    band_reached   = total >= 9'(BandWindow);"
replace = "    band_reached   = total > 9'(BandWindow);"

[[mutant]]
name = "end_band_departure_swapped"
file = "rtl/sequencer.sv"
find = "                band <= low_departure > high_departure ? 3'd0 : 3'd7;"
replace = "                band <= low_departure > high_departure ? 3'd7 : 3'd0;"

[[mutant]]
name = "dead_oscillator_not_flagged"
file = "rtl/sequencer.sv"
find = "              if (spread_flat) begin"
occurrence = 2
replace = "              if (1'b0) begin"

[[mutant]]
name = "no_relock_after_lost_reference"
file = "rtl/sequencer.sv"
find = "        if (auto_relock) restart();"
replace = "        if (1'b0) restart();"

[[mutant]]
name = "band_write_during_search"
file = "rtl/sequencer.sv"
find = "      if (band_write && !searching) band <= band_data;"
replace = "      if (band_write) band <= band_data;"

[[mutant]]
name = "trim_write_during_search"
file = "rtl/sequencer.sv"
find = "      if (trim_write && !searching) ilfd_trim <= trim_data;"
replace = "      if (trim_write) ilfd_trim <= trim_data;"

[[mutant]]
name = "enable_ignored_in_searches"
file = "rtl/sequencer.sv"
find = "      if (stop) begin"
replace = "      if (stop && !searching) begin"

[[mutant]]
name = "manual_ignored"
file = "rtl/sequencer.sv"
find = "            if (manual) enter_acquire();"
replace = "            if (1'b0) enter_acquire();"

[[mutant]]
name = "startup_16_cycles"
file = "rtl/sequencer.sv"
find = "  parameter int StartupCycles    = 48,"
replace = "  parameter int StartupCycles    = 16,"

[[mutant]]
name = "settle_1_cycle"
file = "rtl/sequencer.sv"
find = "  localparam int SettleCycles = 4;"
replace = "  localparam int SettleCycles = 1;"

[[mutant]]
name = "lock_after_one_good_window"
file = "rtl/sequencer.sv"
find = "          if (window_good && last_good) begin"
replace = "          if (window_good) begin"

[[mutant]]
name = "loss_after_one_bad_window"
file = "rtl/sequencer.sv"
find = "          if (window_end && !window_good && last_bad && !loss_counted) begin"
replace = "          if (window_end && !window_good && !loss_counted) begin"

[[mutant]]
name = "loss_counted_every_window"
file = "rtl/sequencer.sv"
find = "          if (window_end && !window_good && last_bad && !loss_counted) begin"
replace = "          if (window_end && !window_good && last_bad) begin"

[[mutant]]
name = "window_timer_not_cleared"
file = "rtl/sequencer.sv"
find = "          window_timer <= '0;"
replace = "          window_timer <= window_timer + 6'd1;"

[[mutant]]
name = "band_fail_only_at_band_0"
file = "rtl/sequencer.sv"
find = "            if (band == 3'd0 || band == 3'd7) begin"
replace = "            if (band == 3'd0) begin"

[[mutant]]
name = "acquisitions_retried_for_ever"
file = "rtl/sequencer.sv"
find = "            end else if (timeouts == 2'(AcquireAttempts - 1)) begin"
replace = "            end else if (1'b0) begin"

[[mutant]]
name = "acquisitions_parked_after_two"
file = "rtl/sequencer.sv"
find = "            end else if (timeouts == 2'(AcquireAttempts - 1)) begin"
replace = "            end else if (timeouts == 2'(AcquireAttempts - 2)) begin"

[[mutant]]
name = "timeouts_kept_after_lock"
file = "rtl/sequencer.sv"
find = "            timeouts <= '0;"
replace = "            timeouts <= timeouts;"

[[mutant]]
name = "line_held_in_acquisition"
file = "rtl/sequencer.sv"
find = "      vctrl_hold <= !tracking;"
replace = "      vctrl_hold <= 1'b1;"

[[mutant]]
name = "injection_off_in_divider_search"
file = "rtl/sequencer.sv"
find = "      inj_en     <= state >= TrimSettle;"
replace = "      inj_en     <= state >= BandWait;"

[[mutant]]
name = "watchdog_4_cycles"
file = "rtl/reference_watchdog.sv"
find = "      if (quiet == 4'd7 && !seen)                        missing <= 1'b1;"
replace = "      if (quiet == 4'd3 && !seen)                        missing <= 1'b1;"

[[mutant]]
name = "watchdog_9_cycles"
file = "rtl/reference_watchdog.sv"
find = "      if (quiet == 4'd7 && !seen)                        missing <= 1'b1;"
replace = "      if (quiet == 4'd8 && !seen)                        missing <= 1'b1;"

[[mutant]]
name = "missing_never_released"
file = "rtl/reference_watchdog.sv"
find = "      else if (missing && acknowledge_sync[1] && seen)   missing <= 1'b0;"
replace = "      else if (missing && acknowledge_sync[1] && seen)   missing <= 1'b1;"

[[mutant]]
name = "lock_output_ignores_watchdog"
file = "rtl/sahclk_logic.sv"
find = "      locked      <= locked_sync[1] & ~reference_missing;"
replace = "      locked      <= locked_sync[1];"

[[mutant]]
name = "status_locked_inverted"
file = "rtl/registers.sv"
find = "        Status:    prdata = {1'b0, acquire_fail, lost_lock, vco_fail, band_fail, ilfd_fail, busy, locked};"
replace = "        Status:    prdata = {1'b0, acquire_fail, lost_lock, vco_fail, band_fail, ilfd_fail, busy, !locked};"

[[mutant]]
name = "lost_lock_never_cleared"
file = "rtl/registers.sv"
find = "        if (pwdata[5]) lost_lock    <= 1'b0;"
replace = "        if (pwdata[5]) lost_lock    <= lost_lock;"

[[mutant]]
name = "clear_wins_over_new_event"
file = "rtl/registers.sv"
find = "      if (ilfd_failed)    ilfd_fail    <= 1'b1;"
replace = "      if (ilfd_failed && !(write && paddr == Status && pwdata[2])) ilfd_fail <= 1'b1;"

[[mutant]]
name = "auto_relock_off_after_reset"
file = "rtl/registers.sv"
find = "      auto_relock  <= 1'b1;"
replace = "      auto_relock  <= 1'b0;"

[[mutant]]
name = "loss_count_not_saturating"
file = "rtl/registers.sv"
find = "      if (lock_lost && lol_count != 8'hff) lol_count <= lol_count + 8'd1;"
replace = "      if (lock_lost) lol_count <= lol_count + 8'd1;"

[[mutant]]
name = "binary_count_crossing"
file = "rtl/gray_counter.sv"
find = "      gray  <= next ^ (next >> 1);"
replace = "      gray  <= next;"

[[mutant]]
name = "first_sample_on_rising_edge"
file = "rtl/edge_sampler.sv"
find = "  always_ff @(negedge clk or negedge rst_n) begin"
replace = "  always_ff @(posedge clk or negedge rst_n) begin"
