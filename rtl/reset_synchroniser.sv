// Asserts reset at once and releases it on the second clock edge, so every flop of the domain
// leaves reset on the same edge.
module reset_synchroniser (
  input  logic clk,
  input  logic rst_n,
  output logic synchronised_n
);

  logic held_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held_n         <= 1'b0;
      synchronised_n <= 1'b0;
    end else begin
      held_n         <= 1'b1;
      synchronised_n <= held_n;
    end
  end

endmodule
