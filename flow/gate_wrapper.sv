// Routed controller under the logic bench
`timescale 1ns/1ps

// The logic bench sets J0 and the nominal weights on the controller, which the
// routed netlist no longer has: this shell takes the parameters, refuses any
// value but the one the netlist was built for, and dumps the netlist's activity
// for the power report.
module dabim_ctrl #(
  parameter int J0 = 5,
  parameter logic [168:0] NOMINAL = {
    13'd3360, 13'd1696, 13'd864, 13'd448, 13'd224, 13'd128, 13'd64,
    13'd32, 13'd27, 13'd15, 13'd9, 13'd5, 13'd4
  }
) (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        RANGE,
  input  logic [7:0]  CODE,
  input  logic        CMP,
  input  logic [3:0]  WSEL,
  output logic [12:0] DP,
  output logic [12:0] DN,
  output logic        RANGE_Q,
  output logic        FAST,
  output logic        CALEN,
  output logic        READY,
  output logic [12:0] WEIGHT
);

  localparam logic [168:0] BUILT_NOMINAL = {
    13'd3360, 13'd1696, 13'd864, 13'd448, 13'd224, 13'd128, 13'd64,
    13'd32, 13'd27, 13'd15, 13'd9, 13'd5, 13'd4
  };

  dabim_ctrl_gates gates (.*);

  // Dump the routed netlist's activity
  initial begin
    string file;

    if (J0 != 5) begin
      $display("error: the routed netlist is built for J0 5, not %0d", J0);
      $finish;
    end
    if (NOMINAL != BUILT_NOMINAL) begin
      $display("error: the routed netlist is built for the nominal weights of the RTL");
      $finish;
    end
    if (!$value$plusargs("vcd=%s", file)) begin
      $display("error: no +vcd=FILE");
      $finish;
    end
    $dumpfile(file);
    $dumpvars(0, gates);
  end

endmodule
