// Digital part of sahclk, clocked by the reference: sequencer with both calibrations and lock
// detection, the fb edge counter that crosses into the reference domain, the reference watchdog
// and the register block. The lock flag for the converter is a flop in the fb domain, since fb
// keeps running when the reference stops.
module sahclk_logic #(
  parameter int BandSettleCycles = 48,
  parameter int LockWindow       = 32
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb_clk,
  input  logic       phase_ok,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       bias_en,
  output logic       vco_en,
  output logic       inj_en,
  output logic       pfd_en,
  output logic       vctrl_hold,
  output logic [5:0] ilfd_trim,
  output logic [2:0] band,
  output logic       locked
);

  logic       ref_rst_n;
  logic       fb_rst_n;
  logic [3:0] gray;
  logic [3:0] fb_delta;
  logic       reference_missing;
  logic       reference_missing_seen;
  logic       reference_lost;
  logic       lock_hold_n;
  logic [1:0] locked_sync;
  logic       status_locked;
  logic       sequencer_locked;
  logic       busy;
  logic       ilfd_fail;
  logic       band_fail;
  logic       vco_fail;
  logic       acquire_fail;
  logic       lock_lost;
  logic [7:0] ilfd_count;
  logic [7:0] band_count;
  logic       manual;
  logic       auto_relock;
  logic       start;
  logic       stop;
  logic       trim_write;
  logic       band_write;

  // Reset release, one synchroniser a domain
  reset_synchroniser u_ref_reset (
    .clk            (ref_clk),
    .rst_n          (rst_n),
    .synchronised_n (ref_rst_n)
  );

  reset_synchroniser u_fb_reset (
    .clk            (fb_clk),
    .rst_n          (rst_n),
    .synchronised_n (fb_rst_n)
  );

  gray_counter u_gray_counter (
    .clk   (fb_clk),
    .rst_n (fb_rst_n),
    .gray  (gray)
  );

  edge_sampler u_edge_sampler (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .gray  (gray),
    .delta (fb_delta)
  );

  reference_watchdog u_reference_watchdog (
    .ref_clk      (ref_clk),
    .ref_rst_n    (ref_rst_n),
    .fb_clk       (fb_clk),
    .fb_rst_n     (fb_rst_n),
    .missing      (reference_missing),
    .missing_seen (reference_missing_seen),
    .lost         (reference_lost)
  );

  sequencer #(
    .BandSettleCycles (BandSettleCycles),
    .LockWindow       (LockWindow)
  ) u_sequencer (
    .clk            (ref_clk),
    .rst_n          (ref_rst_n),
    .fb_delta       (fb_delta),
    .phase_ok       (phase_ok),
    .start          (start),
    .stop           (stop),
    .manual         (manual),
    .auto_relock    (auto_relock),
    .reference_lost (reference_lost),
    .trim_write     (trim_write),
    .trim_data      (pwdata[5:0]),
    .band_write     (band_write),
    .band_data      (pwdata[2:0]),
    .ilfd_trim      (ilfd_trim),
    .band           (band),
    .ilfd_count     (ilfd_count),
    .band_count     (band_count),
    .bias_en        (bias_en),
    .vco_en         (vco_en),
    .inj_en         (inj_en),
    .pfd_en         (pfd_en),
    .vctrl_hold     (vctrl_hold),
    .locked         (sequencer_locked),
    .busy           (busy),
    .ilfd_fail      (ilfd_fail),
    .band_fail      (band_fail),
    .vco_fail       (vco_fail),
    .acquire_fail   (acquire_fail),
    .lock_lost      (lock_lost)
  );

  // Lock flag for the converter. It rises through a synchroniser in the fb domain and is cleared
  // at once by the sequencer's flag, because fb stops with the bias when the loop is disabled.
  assign lock_hold_n = fb_rst_n & sequencer_locked;

  always_ff @(posedge fb_clk or negedge lock_hold_n) begin
    if (!lock_hold_n) begin
      locked_sync <= '0;
      locked      <= 1'b0;
    end else begin
      locked_sync <= {locked_sync[0], 1'b1};
      locked      <= locked_sync[1] & ~reference_missing;
    end
  end

  assign status_locked = sequencer_locked & ~reference_missing_seen;

  registers u_registers (
    .clk            (ref_clk),
    .rst_n          (ref_rst_n),
    .psel           (psel),
    .penable        (penable),
    .pwrite         (pwrite),
    .paddr          (paddr),
    .pwdata         (pwdata),
    .prdata         (prdata),
    .locked         (status_locked),
    .busy           (busy),
    .ilfd_failed    (ilfd_fail),
    .band_failed    (band_fail),
    .vco_failed     (vco_fail),
    .acquire_failed (acquire_fail),
    .lock_lost      (lock_lost),
    .ilfd_trim      (ilfd_trim),
    .band           (band),
    .ilfd_count     (ilfd_count),
    .band_count     (band_count),
    .manual         (manual),
    .auto_relock    (auto_relock),
    .start          (start),
    .stop           (stop),
    .trim_write     (trim_write),
    .band_write     (band_write)
  );

endmodule
