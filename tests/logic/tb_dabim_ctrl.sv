// Controller testbench on a behavioural array
`timescale 1ns/1ps

module tb_dabim_ctrl;

  parameter int J0 = 5;

  localparam int SOURCES = 13;
  localparam int CODES = 256;
  localparam int SCHEDULE_MAX = 197;
  // Edges from a pin change to the first controller response
  localparam int RESET_LATENCY = 2;
  localparam int RANGE_LATENCY = 3;
  localparam int SETTLE_CYCLES = 16;
  localparam int REPORT_LIMIT = 20;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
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

  dabim_ctrl #(.J0(J0)) dut (.*);

  // 1 MHz clock
  always #500 CLK = !CLK;

  // Case files written by logic_bench.py
  logic        [31:0] setup [6];
  logic signed [31:0] currents [2*SOURCES];
  logic        [12:0] weights [2*SOURCES];
  logic        [25:0] codes [2*CODES];
  logic        [28:0] schedule [2*SCHEDULE_MAX];

  int first_range;
  int startup_cycles;
  int trace_length;
  int restart_delay;
  logic signed [31:0] offset [2];

  int failures = 0;
  int reported = 0;

  task automatic fail(input string what);
    failures++;
    if (reported < REPORT_LIMIT) begin
      $display("  mismatch: %s", what);
    end else if (reported == REPORT_LIMIT) begin
      $display("  further mismatches not shown");
    end
    reported++;
  endtask

  // Comparator on the array, deciding in the second half of the cycle
  always @(negedge CLK) begin
    longint op;
    longint on;
    int range;

    op = 0;
    on = 0;
    range = (RANGE_Q === 1'b1) ? 1 : 0;
    for (int j = 0; j < SOURCES; j++) begin
      if (DP[j] === 1'b1) op += currents[range*SOURCES + j];
      if (DN[j] === 1'b1) on += currents[range*SOURCES + j];
    end
    if ((^{DP, DN, RANGE_Q}) === 1'bx) begin
      CMP <= 1'bx;
    end else begin
      CMP <= (op + offset[range] < on) ? 1'b1 : 1'b0;
    end
  end

  // Check every output of one cycle against its expected value
  task automatic expect_cycle(input string where, input logic [12:0] dp, input logic [12:0] dn,
                              input logic calen, input logic fast, input logic ready,
                              input logic range);
    if ({DP, DN} !== {dp, dn}) begin
      fail($sformatf("%s: DP %h DN %h, expected %h %h", where, DP, DN, dp, dn));
    end
    if ({CALEN, FAST, READY} !== {calen, fast, ready} || (range !== 1'bx && RANGE_Q !== range)) begin
      fail($sformatf("%s: CALEN FAST READY RANGE_Q %b%b%b%b, expected %b%b%b%b",
                     where, CALEN, FAST, READY, RANGE_Q, calen, fast, ready, range));
    end
  endtask

  // Follow one start-up from the pin change on the last falling edge
  task automatic follow_startup(input int range, input string event_name, input int latency,
                                input logic in_operation);
    logic [12:0] mid_dp;
    logic [12:0] mid_dn;
    logic [28:0] expected;
    int search_end;
    int ready_cycle;
    int calen_cycle;
    int fast_cycle;
    int midscale_cycle;
    string where;

    mid_dp = codes[range*CODES + 128][25:13];
    mid_dn = codes[range*CODES + 128][12:0];
    search_end = SETTLE_CYCLES + trace_length;
    ready_cycle = -1;
    calen_cycle = -1;
    fast_cycle = -1;
    midscale_cycle = -1;

    for (int edge_count = 1; edge_count <= latency + startup_cycles + 4; edge_count++) begin
      int cycle;
      logic range_q;

      @(negedge CLK);
      cycle = edge_count - latency;
      where = $sformatf("%s, range %0d, cycle %0d", event_name, range, cycle);
      if (cycle < 0) begin
        if (in_operation && (READY !== 1'b1 || RANGE_Q !== !range[0])) begin
          fail($sformatf("%s: restart before the synchroniser", where));
        end
        continue;
      end

      // After reset the range is taken on the first controller edge
      range_q = (cycle == 0 && latency == RESET_LATENCY) ? 1'bx : range[0];

      // Note when each end step begins
      if (midscale_cycle < 0 && cycle >= search_end && {DP, DN} === {mid_dp, mid_dn}) begin
        midscale_cycle = cycle;
      end
      if (calen_cycle < 0 && cycle >= SETTLE_CYCLES && CALEN === 1'b0) begin
        calen_cycle = cycle;
      end
      if (fast_cycle < 0 && cycle >= SETTLE_CYCLES && FAST === 1'b0) begin
        fast_cycle = cycle;
      end
      if (ready_cycle < 0 && READY === 1'b1) begin
        ready_cycle = cycle;
      end

      // Compare with the model's cycle
      if (cycle <= startup_cycles) begin
        expected = schedule[range*SCHEDULE_MAX + cycle];
        expect_cycle(where, expected[28:16], expected[15:3], expected[2], expected[1], expected[0],
                     range_q);
      end
      if (ready_cycle >= 0 && cycle > ready_cycle) begin
        break;
      end
    end

    if (!(midscale_cycle >= 0 && midscale_cycle < calen_cycle && calen_cycle < fast_cycle
          && fast_cycle < ready_cycle)) begin
      fail($sformatf("%s, range %0d: end steps out of order", event_name, range));
    end
    if (midscale_cycle != search_end) begin
      fail($sformatf("%s, range %0d: mid-scale at cycle %0d, expected straight after the search at %0d",
                     event_name, range, midscale_cycle, search_end));
    end
    if (ready_cycle != startup_cycles) begin
      fail($sformatf("%s, range %0d: READY after %0d cycles, expected %0d",
                     event_name, range, ready_cycle, startup_cycles));
    end
    $display("  %s, range %0d: mid-scale at cycle %0d, CALEN low at %0d, FAST low at %0d, READY at %0d",
             event_name, range, midscale_cycle, calen_cycle, fast_cycle, ready_cycle);
  endtask

  // Read the weights and map every code
  task automatic check_operation(input int range);
    logic [12:0] expected;

    for (int select = 0; select < 16; select++) begin
      WSEL = 4'(select);
      #1;
      expected = (select < SOURCES) ? weights[range*SOURCES + select] : '0;
      if (WEIGHT !== expected) begin
        fail($sformatf("range %0d: weight %0d reads %0d, expected %0d", range, select, WEIGHT,
                       expected));
      end
    end

    // A code set on one falling edge drives the switches after the second rising edge
    for (int index = 0; index < CODES + 2; index++) begin
      if (index >= 2) begin
        expect_cycle($sformatf("range %0d, code %0d", range, index - 2),
                     codes[range*CODES + index - 2][25:13], codes[range*CODES + index - 2][12:0],
                     1'b0, 1'b0, 1'b1, range[0]);
      end
      if (index < CODES) begin
        CODE = 8'(index);
      end
      @(negedge CLK);
    end
    $display("  range %0d: weights and %0d codes checked", range, CODES);
  endtask

  initial begin
    string case_dir;
    int second_range;

    if (!$value$plusargs("case=%s", case_dir)) begin
      $display("error: no +case=DIR");
      $finish;
    end
    $readmemh({case_dir, "/setup.mem"}, setup);
    $readmemh({case_dir, "/currents.mem"}, currents);
    $readmemh({case_dir, "/weights.mem"}, weights);
    $readmemh({case_dir, "/codes.mem"}, codes);
    $readmemh({case_dir, "/schedule.mem"}, schedule);
    first_range = setup[0];
    startup_cycles = setup[1];
    trace_length = setup[2];
    offset[0] = setup[3];
    offset[1] = setup[4];
    restart_delay = setup[5];
    second_range = 1 - first_range;

    // Start-up from reset
    RANGE = first_range[0];
    repeat (3) @(negedge CLK);
    RST_N = 1'b1;
    follow_startup(first_range, "reset release", RESET_LATENCY, 1'b0);
    check_operation(first_range);

    // Range change in operation
    RANGE = second_range[0];
    follow_startup(second_range, "range change", RANGE_LATENCY, 1'b1);
    check_operation(second_range);

    // Range change back, then again in the middle of the search
    RANGE = first_range[0];
    repeat (restart_delay) @(negedge CLK);
    if (CALEN !== 1'b1 || READY !== 1'b0 || RANGE_Q !== first_range[0]) begin
      fail("no restart after the range change back");
    end
    RANGE = second_range[0];
    follow_startup(second_range, "range change in search", RANGE_LATENCY, 1'b0);
    check_operation(second_range);

    $display("summary failures %0d", failures);
    $finish;
  end

endmodule
