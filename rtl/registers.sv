// APB-like register block on the reference clock. STATUS flags are sticky and cleared by writing 1.
module registers (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  input  logic       locked,
  input  logic       busy,
  input  logic       ilfd_failed,
  input  logic       band_failed,
  input  logic       vco_failed,
  input  logic       acquire_failed,
  input  logic       lock_lost,
  input  logic [5:0] ilfd_trim,
  input  logic [2:0] band,
  input  logic [7:0] ilfd_count,
  input  logic [7:0] band_count,
  output logic       manual,
  output logic       auto_relock,
  output logic       start,
  output logic       stop,
  output logic       trim_write,
  output logic       band_write
);

  localparam logic [3:0] Ctrl      = 4'd0;
  localparam logic [3:0] Status    = 4'd1;
  localparam logic [3:0] IlfdCode  = 4'd2;
  localparam logic [3:0] BandCode  = 4'd3;
  localparam logic [3:0] IlfdCount = 4'd4;
  localparam logic [3:0] BandCount = 4'd5;
  localparam logic [3:0] LolCount  = 4'd6;

  logic       write;
  logic       enable;
  logic       ilfd_fail;
  logic       band_fail;
  logic       vco_fail;
  logic       acquire_fail;
  logic       lost_lock;
  logic [7:0] lol_count;

  assign write      = psel && penable && pwrite;
  assign start      = write && paddr == Ctrl && pwdata[0];
  assign stop       = write && paddr == Ctrl && !pwdata[0];
  assign trim_write = write && paddr == IlfdCode;
  assign band_write = write && paddr == BandCode;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable       <= 1'b0;
      manual       <= 1'b0;
      auto_relock  <= 1'b1;
      ilfd_fail    <= 1'b0;
      band_fail    <= 1'b0;
      vco_fail     <= 1'b0;
      acquire_fail <= 1'b0;
      lost_lock    <= 1'b0;
      lol_count    <= '0;
    end else begin
      if (write && paddr == Ctrl) begin
        enable      <= pwdata[0];
        manual      <= pwdata[1];
        auto_relock <= pwdata[2];
      end

      // Write 1 to clear, and a new event wins over the clear
      if (write && paddr == Status) begin
        if (pwdata[2]) ilfd_fail    <= 1'b0;
        if (pwdata[3]) band_fail    <= 1'b0;
        if (pwdata[4]) vco_fail     <= 1'b0;
        if (pwdata[5]) lost_lock    <= 1'b0;
        if (pwdata[6]) acquire_fail <= 1'b0;
      end
      if (ilfd_failed)    ilfd_fail    <= 1'b1;
      if (band_failed)    band_fail    <= 1'b1;
      if (vco_failed)     vco_fail     <= 1'b1;
      if (acquire_failed) acquire_fail <= 1'b1;
      if (lock_lost)      lost_lock    <= 1'b1;

      if (lock_lost && lol_count != 8'hff) lol_count <= lol_count + 8'd1;
    end
  end

  always_comb begin
    prdata = '0;
    if (psel) begin
      case (paddr)
        Ctrl:      prdata = {5'd0, auto_relock, manual, enable};
        Status:    prdata = {1'b0, acquire_fail, lost_lock, vco_fail, band_fail, ilfd_fail, busy, locked};
        IlfdCode:  prdata = {2'd0, ilfd_trim};
        BandCode:  prdata = {5'd0, band};
        IlfdCount: prdata = ilfd_count;
        BandCount: prdata = band_count;
        LolCount:  prdata = lol_count;
        default:   prdata = '0;
      endcase
    end
  end

endmodule
