// Controller testbench on a behavioural array
`timescale 1ns/1ps

module tb_dabim_ctrl;

  parameter int J0 = 5;
  parameter logic [168:0] NOMINAL = {
    13'd3360, 13'd1696, 13'd864, 13'd448, 13'd224, 13'd128, 13'd64,
    13'd32, 13'd27, 13'd15, 13'd9, 13'd5, 13'd4
  };

  localparam int SOURCES = 13;
  localparam int CODES = 256;
  localparam int SCHEDULE_MAX = 197;
  // Edges from a pin change to the first controller response
  localparam int RESET_LATENCY = 2;
  localparam int RANGE_LATENCY = 3;
  localparam int SETTLE_CYCLES = 16;
  localparam int REPORT_LIMIT = 20;
  localparam int STREAM_CYCLES = 24;

  // Outputs expected on the edges before a start-up
  typedef enum {
    PRIOR_UNCHECKED,
    PRIOR_RESET,
    PRIOR_SEARCH,
    PRIOR_CODES
  } prior_t;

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

  dabim_ctrl #(.J0(J0), .NOMINAL(NOMINAL)) dut (.*);

  // 1 MHz clock
  always #500 CLK = !CLK;

  // Case files written by logic_bench.py
  logic        [31:0] setup [8];
  logic signed [31:0] currents [2*SOURCES];
  logic        [12:0] weights [2*SOURCES];
  logic        [25:0] codes [2*CODES];
  logic        [28:0] schedule [2*SCHEDULE_MAX];

  int first_range;
  int startup_cycles;
  int trace_length;
  int restart_delay;
  int event_cycle;
  int seed;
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

  // Codes sent on the falling edges, newest last
  logic [7:0] sent [$];

  task automatic send_code();
    CODE = 8'($random(seed));
    sent.push_back(CODE);
  endtask

  // Check a cycle of operation against the code sent two falling edges before
  task automatic expect_sent(input string where, input int range);
    logic [7:0] code;

    code = sent[sent.size() - 2];
    expect_cycle($sformatf("%s, code %0d", where, code), codes[range*CODES + code][25:13],
                 codes[range*CODES + code][12:0], 1'b0, 1'b0, 1'b1, range[0]);
  endtask

  // Check the reset values of every output, WEIGHT at every select included
  task automatic expect_reset(input string where);
    logic [3:0]  select_kept;
    logic [12:0] expected;

    expect_cycle(where, '0, '0, 1'b1, 1'b1, 1'b0, 1'b0);
    select_kept = WSEL;
    for (int select = 0; select < 16; select++) begin
      WSEL = 4'(select);
      #1;
      expected = (select < SOURCES) ? NOMINAL[select*13 +: 13] : '0;
      if (WEIGHT !== expected) begin
        fail($sformatf("%s: weight %0d reads %0d, expected the reset value %0d", where, select, WEIGHT,
                       expected));
      end
    end
    WSEL = select_kept;
  endtask

  // Check that WSEL moves WEIGHT alone, then leave a random select
  task automatic probe_selects(input string where, input int range);
    logic [29:0] others;

    others = {DP, DN, RANGE_Q, FAST, CALEN, READY};
    for (int select = 0; select < 16; select++) begin
      WSEL = 4'(select);
      #1;
      if ((^WEIGHT) === 1'bx) begin
        fail($sformatf("%s: weight %0d reads %b", where, select, WEIGHT));
      end else if (select >= SOURCES && WEIGHT !== '0) begin
        fail($sformatf("%s: weight %0d reads %0d, expected 0", where, select, WEIGHT));
      end else if (select < SOURCES && range >= 0 && WEIGHT !== weights[range*SOURCES + select]) begin
        fail($sformatf("%s: weight %0d reads %0d, expected %0d", where, select, WEIGHT,
                       weights[range*SOURCES + select]));
      end
      if ({DP, DN, RANGE_Q, FAST, CALEN, READY} !== others) begin
        fail($sformatf("%s: WSEL %0d changed DP, DN or a control output", where, select));
      end
    end
    WSEL = 4'($random(seed));
  endtask

  // Follow one start-up from the pin change on the last falling edge
  task automatic follow_startup(input int range, input string event_name, input int latency,
                                input logic in_operation, input prior_t prior = PRIOR_UNCHECKED,
                                input int prior_range = 0, input int prior_cycle = 0,
                                input int stop_cycle = -1, input logic stream = 1'b0,
                                input logic sweep = 1'b0);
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

        // Outputs still those of the reset, the old search or the old codes
        case (prior)
          PRIOR_RESET: expect_reset(where);
          PRIOR_SEARCH: begin
            expected = schedule[prior_range*SCHEDULE_MAX + prior_cycle + edge_count];
            expect_cycle({where, ", old range"}, expected[28:16], expected[15:3], expected[2],
                         expected[1], expected[0], prior_range[0]);
          end
          PRIOR_CODES: expect_sent({where, ", old range"}, prior_range);
          default: ;
        endcase
        if (sweep) probe_selects(where, -1);
        if (stream) send_code();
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
      // Expect mid-scale after READY, since the code at the READY edge came before READY
      if (stream && ready_cycle >= 0 && cycle == ready_cycle + 1) begin
        expect_cycle({where, ", after READY"}, mid_dp, mid_dn, 1'b0, 1'b0, 1'b1, range[0]);
      end

      // Step the pins, or stop at the event cycle
      if (sweep) probe_selects(where, -1);
      if (stream) send_code();
      if (cycle == stop_cycle) begin
        $display("  %s, range %0d: followed up to cycle %0d", event_name, range, cycle);
        return;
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

  // Send a new code on every falling edge and check each two edges later
  task automatic stream_operation(input int range, input int cycles, input logic primed,
                                  input logic sweep);
    if (!primed) begin
      sent.push_back(CODE);
      send_code();
    end
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(negedge CLK);
      expect_sent($sformatf("range %0d, streamed cycle %0d", range, cycle), range);
      if (sweep) probe_selects($sformatf("range %0d, streamed cycle %0d", range, cycle), range);
      send_code();
    end
    $display("  range %0d: %0d streamed codes checked", range, cycles);
  endtask

  // Release reset in the first range with the pins held for three edges
  task automatic release_reset(input logic stream, input logic sweep);
    RANGE = first_range[0];
    repeat (3) begin
      @(negedge CLK);
      if (sweep) probe_selects("before the release", -1);
      if (stream) send_code();
    end
    RST_N = 1'b1;
  endtask

  // Range changes in operation and in the search
  task automatic run_ranges(input int second_range);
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
  endtask

  // Reset asserted between edges in the middle of a search
  task automatic run_reset_in_search();
    logic [28:0] expected;

    release_reset(1'b0, 1'b0);
    follow_startup(first_range, "reset release", RESET_LATENCY, 1'b0, PRIOR_UNCHECKED, 0, 0,
                   event_cycle);

    // Assert reset 300 ns after the edge and check at once
    @(posedge CLK);
    #300;
    expected = schedule[first_range*SCHEDULE_MAX + event_cycle + 1];
    expect_cycle("before the reset", expected[28:16], expected[15:3], expected[2], expected[1],
                 expected[0], first_range[0]);
    RST_N = 1'b0;
    #1;
    expect_reset("reset asserted in the search");
    repeat (2) begin
      @(negedge CLK);
      expect_reset("reset held");
    end
    $display("  reset in the search: outputs at their reset values at once and while held");

    // Release and follow a whole start-up
    RST_N = 1'b1;
    follow_startup(first_range, "release after reset in search", RESET_LATENCY, 1'b0, PRIOR_RESET);
    check_operation(first_range);
  endtask

  // Range change in the middle of a search of the first start-up
  task automatic run_range_in_search(input int second_range);
    release_reset(1'b0, 1'b0);
    follow_startup(first_range, "reset release", RESET_LATENCY, 1'b0, PRIOR_UNCHECKED, 0, 0,
                   event_cycle);
    RANGE = second_range[0];
    follow_startup(second_range, "range change in search", RANGE_LATENCY, 1'b0, PRIOR_SEARCH,
                   first_range, event_cycle);
    check_operation(second_range);
  endtask

  // Range change in operation while the codes change on every edge
  task automatic run_range_in_operation(input int second_range);
    release_reset(1'b0, 1'b0);
    follow_startup(first_range, "reset release", RESET_LATENCY, 1'b0);
    check_operation(first_range);
    stream_operation(first_range, STREAM_CYCLES, 1'b0, 1'b0);

    RANGE = second_range[0];
    follow_startup(second_range, "range change in operation", RANGE_LATENCY, 1'b1, PRIOR_CODES,
                   first_range, 0, -1, 1'b1);
    stream_operation(second_range, STREAM_CYCLES, 1'b1, 1'b0);
    check_operation(second_range);
  endtask

  // Codes changing on every edge from reset through the start-up
  task automatic run_codes_before_ready();
    release_reset(1'b1, 1'b0);
    follow_startup(first_range, "reset release with codes", RESET_LATENCY, 1'b0, PRIOR_RESET, 0, 0,
                   -1, 1'b1);
    stream_operation(first_range, STREAM_CYCLES, 1'b1, 1'b0);
    check_operation(first_range);
  endtask

  // WSEL stepped on every cycle, from reset through operation
  task automatic run_weight_select();
    release_reset(1'b0, 1'b1);
    follow_startup(first_range, "reset release with WSEL stepped", RESET_LATENCY, 1'b0, PRIOR_RESET,
                   0, 0, -1, 1'b0, 1'b1);
    stream_operation(first_range, STREAM_CYCLES, 1'b0, 1'b1);
    check_operation(first_range);
  endtask

  initial begin
    string case_dir;
    string scenario;
    int second_range;

    if (!$value$plusargs("case=%s", case_dir)) begin
      $display("error: no +case=DIR");
      $finish;
    end
    if (!$value$plusargs("scenario=%s", scenario)) begin
      scenario = "ranges";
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
    event_cycle = setup[6];
    seed = setup[7];
    second_range = 1 - first_range;

    // Choose the scenario with ifs, since Icarus mishandles a case statement on a string
    if (scenario == "ranges") run_ranges(second_range);
    else if (scenario == "reset_in_search") run_reset_in_search();
    else if (scenario == "range_in_search") run_range_in_search(second_range);
    else if (scenario == "range_in_operation") run_range_in_operation(second_range);
    else if (scenario == "codes_before_ready") run_codes_before_ready();
    else if (scenario == "weight_select") run_weight_select();
    else fail($sformatf("unknown scenario %s", scenario));

    $display("summary failures %0d", failures);
    $finish;
  end

endmodule
