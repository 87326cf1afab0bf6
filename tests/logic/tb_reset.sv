// Controller reset testbench
`timescale 1ns/1ps

module tb_reset;

  localparam int STARTUP_LIMIT = 200;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b1;
  logic        RANGE = 1'b0;
  logic [7:0]  CODE = 8'd0;
  logic        CMP = 1'b0;
  logic [3:0]  WSEL = 4'd0;
  logic [12:0] DP;
  logic [12:0] DN;
  logic        RANGE_Q;
  logic        FAST;
  logic        CALEN;
  logic        READY;
  logic [12:0] WEIGHT;

  dabim_ctrl dut (.*);

  // Clock that can be held
  logic running = 1'b0;

  always #500 if (running || CLK) CLK = !CLK;

  // Known comparator pattern from a 16-bit LFSR
  logic [15:0] lfsr = 16'hACE1;

  always @(negedge CLK) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    CMP <= lfsr[0];
  end

  int unknown = 0;
  int failures = 0;

  function automatic int unknown_bits(input logic [44:0] value);
    int count;

    count = 0;
    for (int i = 0; i < 45; i++) begin
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    end
    return count;
  endfunction

  // Count unknown output bits over every weight select
  task automatic check_known(input string where);
    int found;

    found = 0;
    for (int select = 0; select < 16; select++) begin
      WSEL = 4'(select);
      #1;
      found += unknown_bits({DP, DN, RANGE_Q, FAST, CALEN, READY, WEIGHT});
    end
    if (found != 0) begin
      $display("  %s: %0d unknown output bits", where, found);
    end
    unknown += found;
  endtask

  // Check the reset values and that every output is known
  task automatic check_reset(input string where);
    check_known(where);
    if (DP !== '0 || DN !== '0 || FAST !== 1'b1 || CALEN !== 1'b1 || READY !== 1'b0) begin
      $display("  %s: DP %h DN %h FAST %b CALEN %b READY %b", where, DP, DN, FAST, CALEN, READY);
      failures++;
    end
  endtask

  // Run clock cycles, checking outputs on each falling edge
  task automatic run_cycles(input int cycles, input string where);
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(negedge CLK);
      CODE = CODE + 8'd37;
      check_known($sformatf("%s, cycle %0d", where, cycle));
    end
  endtask

  // Assert reset in the middle of a cycle, hold it for two edges and release it
  task automatic pulse_reset(input int delay_ns, input string where);
    @(posedge CLK);
    #(delay_ns);
    RST_N = 1'b0;
    #1;
    check_reset($sformatf("%s, asserted", where));
    repeat (2) begin
      @(negedge CLK);
      check_reset($sformatf("%s, held", where));
    end
    RST_N = 1'b1;
    $display("  reset %s checked", where);
  endtask

  task automatic wait_ready(input string where);
    int cycles;

    cycles = 0;
    while (READY !== 1'b1 && cycles < STARTUP_LIMIT) begin
      @(negedge CLK);
      check_known($sformatf("%s, start-up cycle %0d", where, cycles));
      cycles++;
    end
    if (READY !== 1'b1) begin
      $display("  %s: READY not reached in %0d cycles", where, STARTUP_LIMIT);
      failures++;
    end
  endtask

  initial begin
    // Reset with the clock stopped
    #100;
    RST_N = 1'b0;
    #100;
    check_reset("reset without clock");
    $display("  reset without clock checked");

    // Reset with the clock running
    running = 1'b1;
    repeat (4) begin
      @(negedge CLK);
      check_reset("reset with clock");
    end
    RST_N = 1'b1;
    $display("  reset with clock checked");

    // Reset during the search, then during operation
    run_cycles(60, "start-up");
    pulse_reset(300, "in the search");
    wait_ready("after reset in the search");
    run_cycles(20, "operation");
    pulse_reset(700, "in operation");
    RANGE = 1'b1;
    run_cycles(40, "after reset in operation");
    wait_ready("start-up in the 40 uA range");

    // Reset in operation with the clock stopped
    running = 1'b0;
    #2000;
    RST_N = 1'b0;
    #100;
    check_reset("reset with the clock stopped in operation");
    $display("  reset with the clock stopped in operation checked");

    $display("summary failures %0d unknown %0d", failures, unknown);
    $finish;
  end

endmodule
