// Runs the loop from enable to lock and watches it there. After the bias settles, a binary search
// centres the divider's trim on the reference, a second one picks the oscillator band, and the
// loop then acquires with the pump enabled. When the band search's three counts are flat, bands 0
// and 7 are counted as well, because the divider may be injection-locked only at an end band.
// Lock detection judges back-to-back windows of LockWindow reference cycles, and a loss of lock
// reruns both searches when auto_relock is set. Acquisitions that time out AcquireAttempts times
// in a row park the loop with acquire_fail.
module sequencer #(
  parameter int StartupCycles    = 48,
  parameter int BandSettleCycles = 48,
  parameter int AcquireCycles    = 256,
  parameter int AcquireAttempts  = 3,
  parameter int LockWindow       = 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] fb_delta,
  input  logic       phase_ok,
  input  logic       start,
  input  logic       stop,
  input  logic       manual,
  input  logic       auto_relock,
  input  logic       reference_lost,
  input  logic       trim_write,
  input  logic [5:0] trim_data,
  input  logic       band_write,
  input  logic [2:0] band_data,
  output logic [5:0] ilfd_trim,
  output logic [2:0] band,
  output logic [7:0] ilfd_count,
  output logic [7:0] band_count,
  output logic       bias_en,
  output logic       vco_en,
  output logic       inj_en,
  output logic       pfd_en,
  output logic       vctrl_hold,
  output logic       locked,
  output logic       busy,
  output logic       ilfd_fail,
  output logic       band_fail,
  output logic       vco_fail,
  output logic       acquire_fail,
  output logic       lock_lost
);

  localparam int SettleCycles = 4;
  localparam int TrimWindow   = 64;
  localparam int BandWindow   = 128;
  localparam int ConfirmStep  = 6;

  typedef enum logic [3:0] {
    Idle, Startup, TrimSettle, TrimCount, BandWait, BandSettle, BandCount, Acquire, Track, Park
  } state_t;

  state_t     state;
  logic [8:0] timer;
  logic [8:0] measure;
  logic [8:0] total;
  logic [2:0] trim_step;
  logic [5:0] trim_low;
  logic [5:0] trim_high;
  logic [2:0] band_step;
  logic [2:0] band_low;
  logic [2:0] band_high;
  logic [8:0] count_min;
  logic [8:0] count_max;
  logic [9:0] flat_level;
  logic [8:0] end_count;
  logic [5:0] window_timer;
  logic [6:0] window_count;
  logic [6:0] window_total;
  logic       window_phase;
  logic       phase_sampled;
  logic [1:0] timeouts;
  logic       loss_counted;
  logic       window_end;
  logic       window_good;
  logic       last_good;
  logic       last_bad;

  logic       trim_reached;
  logic [5:0] trim_next_low;
  logic [5:0] trim_next_high;
  logic       band_reached;
  logic [2:0] band_next_low;
  logic [2:0] band_next_high;
  logic [8:0] spread_min;
  logic [8:0] spread_max;
  logic       spread_flat;
  logic [9:0] low_departure;
  logic [9:0] high_departure;
  logic       searching;
  logic       tracking;
  logic       running;

  // phase_ok moves 1.5 ns after the rising edge, so it is taken once a cycle on the falling edge
  // and every flop that judges a window sees the same value.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) phase_sampled <= 1'b0;
    else        phase_sampled <= phase_ok;
  end

  // Counts with the current cycle, saturating
  always_comb begin
    total = (measure + 9'(fb_delta) < measure) ? 9'h1ff : measure + 9'(fb_delta);
    window_total = (window_count + 7'(fb_delta) < window_count) ? 7'h7f : window_count + 7'(fb_delta);
    window_end  = window_timer == 6'(LockWindow - 1);
    window_good = window_total == 7'(LockWindow) && window_phase && phase_sampled;
  end

  // Search steps
  always_comb begin
    trim_reached   = total >= 9'(TrimWindow);
    trim_next_low  = trim_reached ? trim_low : ilfd_trim + 6'd1;
    trim_next_high = trim_reached ? ilfd_trim : trim_high;
    band_reached   = total >= 9'(BandWindow);
    band_next_low  = band_reached ? band_low : band + 3'd1;
    band_next_high = band_reached ? band : band_high;
    spread_min     = (band_step == 3'd0 || total < count_min) ? total : count_min;
    spread_max     = (band_step == 3'd0 || total > count_max) ? total : count_max;
    spread_flat    = spread_max - spread_min < 9'd2;
  end

  // Distance of each end band's count from the flat counts, both doubled
  always_comb begin
    low_departure  = {end_count, 1'b0} > flat_level ? {end_count, 1'b0} - flat_level
                                                    : flat_level - {end_count, 1'b0};
    high_departure = {total, 1'b0} > flat_level ? {total, 1'b0} - flat_level
                                                : flat_level - {total, 1'b0};
  end

  // The states are listed in the order they run, so a range of them is one comparison
  assign searching = state >= TrimSettle && state <= BandCount;
  assign tracking  = state == Acquire || state == Track;
  assign running   = state != Idle && state != Park;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= Idle;
      timer        <= '0;
      measure      <= '0;
      trim_step    <= '0;
      trim_low     <= '0;
      trim_high    <= '0;
      band_step    <= '0;
      band_low     <= '0;
      band_high    <= '0;
      count_min    <= '0;
      count_max    <= '0;
      flat_level   <= '0;
      end_count    <= '0;
      window_timer <= '0;
      window_count <= '0;
      window_phase <= 1'b0;
      last_good    <= 1'b0;
      last_bad     <= 1'b0;
      timeouts     <= '0;
      loss_counted <= 1'b0;
      ilfd_trim    <= 6'd31;
      band         <= 3'd3;
      ilfd_count   <= '0;
      band_count   <= '0;
      locked       <= 1'b0;
      ilfd_fail    <= 1'b0;
      band_fail    <= 1'b0;
      vco_fail     <= 1'b0;
      acquire_fail <= 1'b0;
      lock_lost    <= 1'b0;
    end else begin
      ilfd_fail    <= 1'b0;
      band_fail    <= 1'b0;
      vco_fail     <= 1'b0;
      acquire_fail <= 1'b0;
      lock_lost    <= 1'b0;
      timer        <= timer + 9'd1;

      if (trim_write && !searching) ilfd_trim <= trim_data;
      if (band_write && !searching) band <= band_data;

      // Lock windows, back to back from the start of acquisition
      if (tracking) begin
        window_timer <= window_timer + 6'd1;
        window_count <= window_total;
        window_phase <= window_phase & phase_sampled;
        if (window_end) begin
          window_timer <= '0;
          window_count <= '0;
          window_phase <= 1'b1;
          last_good    <= window_good;
          last_bad     <= !window_good;
          if (window_good && last_good) begin
            locked       <= 1'b1;
            loss_counted <= 1'b0;
          end
          if (!window_good) locked <= 1'b0;
        end
      end

      case (state)
        Idle: ;

        Startup:
          if (timer == 9'(StartupCycles - 1)) begin
            if (manual) enter_acquire();
            else        enter_trim_search();
          end

        // Divider search, then the confirming count at an end code
        TrimSettle: begin
          measure <= '0;
          if (timer == 9'(SettleCycles - 1)) begin
            state <= TrimCount;
            timer <= '0;
          end
        end

        TrimCount: begin
          measure <= total;
          if (timer == 9'(TrimWindow - 1)) begin
            ilfd_count <= total[8] ? 8'hff : total[7:0];
            timer      <= '0;
            if (trim_step == 3'(ConfirmStep)) begin
              if (total > 9'(TrimWindow + 1) || total < 9'(TrimWindow - 1)) begin
                ilfd_fail <= 1'b1;
                state     <= Park;
              end else begin
                enter_band_search();
              end
            end else if (trim_step == 3'(ConfirmStep - 1)) begin
              ilfd_trim <= trim_next_low;
              if (trim_next_low == 6'd0 || trim_next_low == 6'd63) begin
                trim_step <= 3'(ConfirmStep);
                state     <= TrimSettle;
              end else begin
                enter_band_search();
              end
            end else begin
              trim_low  <= trim_next_low;
              trim_high <= trim_next_high;
              ilfd_trim <= 6'((7'(trim_next_low) + 7'(trim_next_high)) >> 1);
              trim_step <= trim_step + 3'd1;
              state     <= TrimSettle;
            end
          end
        end

        // Band search, after the oscillator's varactor bias has settled
        BandWait:
          if (timer + 9'd1 >= 9'(BandSettleCycles)) begin
            state <= BandSettle;
            timer <= '0;
          end

        BandSettle: begin
          measure <= '0;
          if (timer == 9'(SettleCycles - 1)) begin
            state <= BandCount;
            timer <= '0;
          end
        end

        BandCount: begin
          measure <= total;
          if (timer == 9'(BandWindow - 1)) begin
            band_count <= total[8] ? 8'hff : total[7:0];
            count_min  <= spread_min;
            count_max  <= spread_max;
            timer      <= '0;
            if (band_step == 3'd2) begin
              // A live oscillator moves about three counts a band, and the three bands counted
              // always span at least two. Flat counts mean either no oscillator or a divider
              // that free-runs because the channel sits in an end band, beyond its lock range
              // from every band counted, so both end bands are counted before deciding.
              if (spread_flat) begin
                flat_level <= 10'(spread_min) + 10'(spread_max);
                band       <= 3'd0;
                band_step  <= 3'd3;
                state      <= BandSettle;
              end else begin
                band <= band_next_low;
                enter_acquire();
              end
            end else if (band_step == 3'd3) begin
              end_count <= total;
              band      <= 3'd7;
              band_step <= 3'd4;
              state     <= BandSettle;
            end else if (band_step == 3'd4) begin
              // All five counts flat is a dead oscillator. Otherwise the divider is locked at one
              // end band, whose count has left the free-running level of the other bands. That
              // count can lie further from the target than the free-running one, so the search's
              // lowest-band-reaching-the-target rule would pick the wrong end here.
              if (spread_flat) begin
                vco_fail <= 1'b1;
                state    <= Park;
              end else begin
                band <= low_departure > high_departure ? 3'd0 : 3'd7;
                enter_acquire();
              end
            end else begin
              band_low  <= band_next_low;
              band_high <= band_next_high;
              band      <= 3'((4'(band_next_low) + 4'(band_next_high)) >> 1);
              band_step <= band_step + 3'd1;
              state     <= BandSettle;
            end
          end
        end

        Acquire:
          if (window_end && window_good && last_good) begin
            state    <= Track;
            timeouts <= '0;
          end else if (timer == 9'(AcquireCycles - 1)) begin
            if (band == 3'd0 || band == 3'd7) begin
              band_fail <= 1'b1;
              state     <= Park;
            end else if (timeouts == 2'(AcquireAttempts - 1)) begin
              acquire_fail <= 1'b1;
              state        <= Park;
            end else begin
              timeouts <= timeouts + 2'd1;
              restart();
            end
          end

        // Two bad windows in a row are a loss of lock. A loss is counted once, however many bad
        // windows or reference losses follow it before lock returns.
        Track:
          if (window_end && !window_good && last_bad && !loss_counted) begin
            lock_lost    <= 1'b1;
            loss_counted <= 1'b1;
            if (auto_relock) restart();
          end

        Park: ;

        default: state <= Idle;
      endcase

      if (reference_lost && running) begin
        locked       <= 1'b0;
        lock_lost    <= !loss_counted;
        loss_counted <= 1'b1;
        if (auto_relock) restart();
      end

      if (start && (state == Idle || state == Park)) begin
        state        <= Startup;
        timer        <= '0;
        timeouts     <= '0;
        loss_counted <= 1'b0;
        locked       <= 1'b0;
      end

      if (stop) begin
        state  <= Idle;
        locked <= 1'b0;
      end
    end
  end

  // Analog controls, registered so that they never glitch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en    <= 1'b0;
      vco_en     <= 1'b0;
      inj_en     <= 1'b0;
      pfd_en     <= 1'b0;
      vctrl_hold <= 1'b1;
    end else begin
      bias_en    <= state != Idle;
      vco_en     <= state >= BandWait;
      inj_en     <= state >= TrimSettle;
      pfd_en     <= tracking;
      vctrl_hold <= !tracking;
    end
  end

  assign busy = running && state != Track;

  task automatic enter_trim_search();
    state     <= TrimSettle;
    timer     <= '0;
    trim_step <= '0;
    trim_low  <= 6'd0;
    trim_high <= 6'd63;
    ilfd_trim <= 6'd31;
  endtask

  task automatic enter_band_search();
    state     <= BandWait;
    timer     <= '0;
    band_step <= '0;
    band_low  <= 3'd0;
    band_high <= 3'd7;
    band      <= 3'd3;
  endtask

  task automatic enter_acquire();
    state        <= Acquire;
    timer        <= '0;
    window_timer <= '0;
    window_count <= '0;
    window_phase <= 1'b1;
    last_good    <= 1'b0;
    last_bad     <= 1'b0;
    locked       <= 1'b0;
  endtask

  task automatic restart();
    locked <= 1'b0;
    if (manual) enter_acquire();
    else        enter_trim_search();
  endtask

endmodule
