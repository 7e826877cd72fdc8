// Brings the fb Gray count into the reference domain and gives the fb edges seen in each reference cycle.
// Both sampling flip-flops run on the falling edge of ref, half a period away from the locked fb
// edges, so a locked window always counts exactly.
module edge_sampler (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] gray,
  output logic [3:0] delta
);

  logic [3:0] first;
  logic [3:0] second;
  logic [3:0] binary;
  logic [3:0] previous;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first  <= '0;
      second <= '0;
    end else begin
      first  <= gray;
      second <= first;
    end
  end

  // Gray to binary
  assign binary = {second[3], ^second[3:2], ^second[3:1], ^second[3:0]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) previous <= '0;
    else        previous <= binary;
  end

  assign delta = binary - previous;

endmodule
