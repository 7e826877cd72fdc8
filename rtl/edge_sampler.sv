// Brings the fb Gray count into the reference domain and gives the fb edges seen in each reference cycle.
// The first flop samples on the falling edge of ref, half a period away from the locked fb edges,
// so a locked window always counts exactly. The second flop and the registered difference run
// on the rising edge, which leaves the arithmetic after them a whole period.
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
    if (!rst_n) first <= '0;
    else        first <= gray;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) second <= '0;
    else        second <= first;
  end

  // Gray to binary
  assign binary = {second[3], ^second[3:2], ^second[3:1], ^second[3:0]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= '0;
      delta    <= '0;
    end else begin
      previous <= binary;
      delta    <= binary - previous;
    end
  end

endmodule
