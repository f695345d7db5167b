// Vector wrapper of pilot_logic for ngspice d_cosim.
`timescale 1ns/1ps
module pilot_logic_cosim #(
  parameter int VOTES = 1
) (
  input  logic [15:0] din,         // {channel[2:0], fixed, mask[7:0], hld, cmp, rst_n, trk}
  output logic [21:0] dout         // {held_valid, held_channel[2:0], short, sel[7:0],
                                   //  done, cal_busy, quarter, half, trim[4:0]}
);

  pilot_logic #(.VOTES(VOTES)) logic_top (
    .trk          (din[0]),
    .rst_n        (din[1]),
    .cmp          (din[2]),
    .hld          (din[3]),
    .mask         (din[11:4]),
    .fixed        (din[12]),
    .channel      (din[15:13]),
    .trim         (dout[4:0]),
    .half         (dout[5]),
    .quarter      (dout[6]),
    .cal_busy     (dout[7]),
    .done         (dout[8]),
    .sel          (dout[16:9]),
    .short        (dout[17]),
    .held_channel (dout[20:18]),
    .held_valid   (dout[21])
  );

endmodule
