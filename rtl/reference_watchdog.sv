// Watches for the reference from the fb domain. Eight fb cycles with no reference edge raise
// missing, which clears the lock flag on the next fb edge and stays up until the reference
// domain, running again, has acknowledged it.
//
// The reference is seen through a 2-bit Gray count rather than a toggle. In lock the fb edges
// fall on the reference edges, and a toggle sampled alternately just before and just after its
// change reads constant, so a toggle could look like a lost reference. A Gray count sampled that
// way still moves at least every other cycle.
module reference_watchdog (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic fb_clk,
  input  logic fb_rst_n,
  output logic missing,
  output logic missing_seen,
  output logic lost
);

  logic [1:0] count;
  logic [1:0] next;
  logic [1:0] gray;
  logic [1:0] gray_sync [3];
  logic [3:0] quiet;
  logic [1:0] missing_sync;
  logic       acknowledge;
  logic [1:0] acknowledge_sync;
  logic       seen;

  // Reference side
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      count        <= '0;
      gray         <= '0;
      missing_sync <= '0;
      acknowledge  <= 1'b0;
    end else begin
      count        <= next;
      gray         <= next ^ (next >> 1);
      missing_sync <= {missing_sync[0], missing};
      acknowledge  <= missing_sync[1];
    end
  end

  assign next = count + 2'd1;
  assign lost         = missing_sync[1] & ~acknowledge;
  assign missing_seen = missing_sync[1];

  // Feedback side
  assign seen = gray_sync[2] != gray_sync[1];

  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      gray_sync[0]     <= '0;
      gray_sync[1]     <= '0;
      gray_sync[2]     <= '0;
      acknowledge_sync <= '0;
      quiet            <= '0;
      missing          <= 1'b0;
    end else begin
      gray_sync[0]     <= gray;
      gray_sync[1]     <= gray_sync[0];
      gray_sync[2]     <= gray_sync[1];
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};
      if (seen)                quiet <= '0;
      else if (quiet != 4'd8) quiet <= quiet + 4'd1;
      if (quiet == 4'd7 && !seen)                        missing <= 1'b1;
      else if (missing && acknowledge_sync[1] && seen)   missing <= 1'b0;
    end
  end

endmodule
