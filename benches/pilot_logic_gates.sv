// Stand-in for pilot_logic that runs the flow's final netlist, renamed pilot_logic_netlist, in its place.
`timescale 1ns/1ps
module pilot_logic #(
  parameter int VOTES = 15
) (
  input  wire       trk,
  input  wire       hld,
  input  wire       rst_n,
  input  wire       cmp,
  input  wire [7:0] mask,
  input  wire       fixed,
  input  wire [2:0] channel,
  output wire [4:0] trim,
  output wire       half,
  output wire       quarter,
  output wire       cal_busy,
  output wire       done,
  output wire [7:0] sel,
  output wire       short,
  output wire [2:0] held_channel,
  output wire       held_valid
);

  localparam int NETLIST_VOTES = 15;   // default of pilot_logic, which the flow synthesises

  initial begin
    if (VOTES != NETLIST_VOTES)
      $fatal(1, "the netlist searches with %0d votes, not %0d", NETLIST_VOTES, VOTES);
  end

  // Plain nets, so that an X or Z on cmp reaches the cells as it is
  pilot_logic_netlist netlist (.*);

endmodule
