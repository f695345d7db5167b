// Channel selection of the input multiplexer, moved only on the rising edge of hld.
`timescale 1ns/1ps
module channel_sequencer (
  input  logic       clk,           // rising edge of hld
  input  logic       rst_n,
  input  logic [7:0] mask,          // channels of the scan
  input  logic       fixed,         // hold channel instead of scanning
  input  logic [2:0] channel,
  input  logic       cal,           // cal_busy of trim_sar
  output logic [7:0] sel,           // one-hot, all zero while short is high
  output logic       short,
  output logic [2:0] held_channel,  // 0 while held_valid is low
  output logic       held_valid
);

  // NEXT SELECTION
  // The scan takes the lowest mask channel above the present one and wraps to the
  // lowest one. From the short it starts at the lowest. fixed overrides the mask,
  // so channel is selected even when it is outside the mask or the mask is empty.
  logic       calibrating;
  logic [7:0] above, candidates, scan_next, next_sel;

  // An unknown cal counts as a running search, which keeps the inputs shorted.
  assign calibrating = (cal !== 1'b0);
  assign above       = mask & ~({sel[6:0], 1'b0} - 8'd1);
  assign candidates  = (above != '0) ? above : mask;
  assign scan_next   = candidates & (~candidates + 8'd1);

  always_comb begin
    if (calibrating) begin
      next_sel = '0;
    end else if (fixed) begin
      next_sel = 8'd1 << channel;
    end else begin
      next_sel = scan_next;
    end
  end

  // PRESENT CHANNEL
  logic [2:0] index;

  always_comb begin
    index = '0;
    for (int i = 0; i < 8; i++) begin
      if (sel[i]) index |= 3'(i);
    end
  end

  // REGISTERS
  // The track that ends before this edge sampled the present selection, and its
  // sample is held from this edge on.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel          <= '0;
      short        <= 1'b1;
      held_channel <= '0;
      held_valid   <= 1'b0;
    end else begin
      sel          <= next_sel;
      short        <= (next_sel == '0);
      held_channel <= index;
      held_valid   <= !short;
    end
  end

endmodule
