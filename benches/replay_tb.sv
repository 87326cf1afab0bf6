// Replay of a recorded start-up
`timescale 1ns/1ps
module replay_tb;
  localparam int SOURCES = 13;
  localparam int MAX_CYCLES = 4096;

  logic clk = 1'b0;
  logic rst_n, range_pin, cmp;
  logic [7:0] code;
  logic [3:0] wsel;
  logic [SOURCES-1:0] dp, dn;
  logic [12:0] weight;
  logic range_q, fast, calen, ready;

  logic [14:0] record [0:MAX_CYCLES-1];
  integer cycles, k, x, out, ready_cycle;
  string record_file, result_file;

  dabim_ctrl dut (
    .CLK(clk), .RST_N(rst_n), .RANGE(range_pin), .CODE(code), .CMP(cmp), .WSEL(wsel),
    .DP(dp), .DN(dn), .RANGE_Q(range_q), .FAST(fast), .CALEN(calen), .READY(ready),
    .WEIGHT(weight)
  );

  task automatic tick;
    #500 clk = 1'b1;
    #500 clk = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("record=%s", record_file) || !$value$plusargs("cycles=%d", cycles) ||
        !$value$plusargs("result=%s", result_file)) begin
      $display("replay: missing +record, +cycles or +result");
      $finish;
    end
    $readmemb(record_file, record);
    out = $fopen(result_file, "w");

    // apply the recorded pins before each rising edge
    ready_cycle = -1;
    {rst_n, range_pin, code, cmp, wsel} = record[0];
    for (k = 0; k < cycles; k = k + 1) begin
      {rst_n, range_pin, code, cmp, wsel} = record[k];
      if (^record[k] === 1'bx) begin
        $display("replay: record line %0d is not binary", k);
        $fclose(out);
        $finish;
      end
      #1 $fdisplay(out, "edge %0d %b %b %b", k, dp, dn, cmp);
      #499 clk = 1'b1;
      #1 if (ready && ready_cycle < 0) ready_cycle = k;
      #499 clk = 1'b0;
    end
    $fdisplay(out, "ready_edge %0d", ready_cycle);

    // read the stored weights
    for (k = 0; k < SOURCES; k = k + 1) begin
      wsel = k[3:0];
      #1 $fdisplay(out, "weight %0d %0d", k, weight);
    end

    // map every code
    for (x = 0; x < 256; x = x + 1) begin
      code = x[7:0];
      tick();
      tick();
      tick();
      $fdisplay(out, "word %0d %b %b", x, dp, dn);
    end
    $fclose(out);
    $finish;
  end
endmodule
