// Vector wrapper of trim_sar for ngspice d_cosim.
`timescale 1ns/1ps
module trim_sar_cosim #(
  parameter int VOTES = 1
) (
  input  logic [2:0] din,          // {cmp, rst_n, clk}
  output logic [8:0] dout          // {done, cal_busy, quarter, half, trim[4:0]}
);

  trim_sar #(.VOTES(VOTES)) search (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .cmp      (din[2]),
    .trim     (dout[4:0]),
    .half     (dout[5]),
    .quarter  (dout[6]),
    .cal_busy (dout[7]),
    .done     (dout[8])
  );

endmodule
