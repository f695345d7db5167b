// Logic of pilot-track: the offset trim search on trk and the channel sequencer on hld.
`timescale 1ns/1ps
module pilot_logic #(
  parameter int VOTES = 15         // held samples per trim decision, odd
) (
  input  logic       trk,
  input  logic       hld,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic [7:0] mask,
  input  logic       fixed,
  input  logic [2:0] channel,
  output logic [4:0] trim,
  output logic       half,
  output logic       quarter,
  output logic       cal_busy,
  output logic       done,
  output logic [7:0] sel,
  output logic       short,
  output logic [2:0] held_channel,
  output logic       held_valid
);

  trim_sar #(.VOTES(VOTES)) search (
    .clk      (trk),
    .rst_n,
    .cmp,
    .trim,
    .half,
    .quarter,
    .cal_busy,
    .done
  );

  channel_sequencer sequencer (
    .clk          (hld),
    .rst_n,
    .mask,
    .fixed,
    .channel,
    .cal          (cal_busy),
    .sel,
    .short,
    .held_channel,
    .held_valid
  );

endmodule
