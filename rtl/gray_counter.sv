// Counts fb edges in Gray code, so a sample taken in another clock domain is never off by more than one.
module gray_counter (
  input  logic       clk,
  input  logic       rst_n,
  output logic [3:0] gray
);

  logic [3:0] count;
  logic [3:0] next;

  assign next = count + 4'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= next;
      gray  <= next ^ (next >> 1);
    end
  end

endmodule
