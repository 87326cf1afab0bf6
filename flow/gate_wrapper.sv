// Routed controller under the logic bench
`timescale 1ns/1ps

// The logic bench sets J0 on the controller, which the routed netlist no
// longer has: this shell takes the parameter, refuses any J0 but the one the
// netlist was built for, and dumps the netlist's activity for the power report.
module dabim_ctrl #(
  parameter int J0 = 5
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

  dabim_ctrl_gates gates (.*);

  // Dump the routed netlist's activity
  initial begin
    string file;

    if (J0 != 5) begin
      $display("error: the routed netlist is built for J0 5, not %0d", J0);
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
