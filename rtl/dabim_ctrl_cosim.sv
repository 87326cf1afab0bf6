// Controller with vector ports for d_cosim
`timescale 1ns/1ps

// The outputs are split in two vectors because ivlng keeps one 32-bit word a
// port: a wider port loses its upper word and hangs ngspice when bits 11 to 31
// change. ivlng lists the ports in declaration order, so the SPICE nodes are
// still {DP, DN, RANGE_Q, FAST, CALEN, READY, WEIGHT}, most significant first.
module dabim_ctrl_cosim (
  input  [15:0] din,
  output [25:0] dout_high,
  output [16:0] dout_low
);

  dabim_ctrl controller (
    .CLK    (din[15]),
    .RST_N  (din[14]),
    .RANGE  (din[13]),
    .CODE   (din[12:5]),
    .CMP    (din[4]),
    .WSEL   (din[3:0]),
    .DP     (dout_high[25:13]),
    .DN     (dout_high[12:0]),
    .RANGE_Q(dout_low[16]),
    .FAST   (dout_low[15]),
    .CALEN  (dout_low[14]),
    .READY  (dout_low[13]),
    .WEIGHT (dout_low[12:0])
  );

endmodule
