// DABIM controller
`timescale 1ns/1ps

module dabim_ctrl #(
  parameter int J0 = 5,
  // Nominal weights in eighths of u, source 12 first, as model/sizing.py prints them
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

  localparam int SOURCES = 13;
  localparam int WEIGHT_BITS = 13;
  localparam int SUM_BITS = WEIGHT_BITS + 4;
  // Exact for any stored weights: 255 x 13 x 8191 needs 26 bits signed
  localparam int RESIDUE_BITS = SUM_BITS + 9;
  localparam logic [3:0] SETTLE_LAST = 4'd15;
  localparam logic [3:0] STEP_LAST = 4'd7;
  localparam logic [3:0] FIRST = 4'(J0);
  localparam logic [3:0] LAST = 4'(SOURCES - 1);
  // Added to the sum of both polarities: 1.5 eighths of u of the search's residue
  localparam logic [SUM_BITS:0] RESIDUE_CORRECTION = 3;

  typedef enum logic [2:0] {
    SETTLE,
    SEARCH,
    MIDSCALE,
    CONNECT,
    FILTER,
    OPERATE
  } phase_t;

  // Reset and range synchronisers
  logic [1:0] reset_sync;
  logic [1:0] range_sync;
  logic       reset_n;
  logic       range_new;

  // The range synchroniser is cleared by the pin, not by reset_n, so that it
  // already carries RANGE on the first controller edge and start-up takes the
  // same number of cycles in both ranges.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      reset_sync <= '0;
      range_sync <= '0;
    end else begin
      reset_sync <= {reset_sync[0], 1'b1};
      range_sync <= {range_sync[0], RANGE};
    end
  end

  assign reset_n = reset_sync[1];
  assign range_new = range_sync[1];

  // State
  phase_t                               phase;
  logic [3:0]                           count;
  logic [3:0]                           source;
  logic                                 polarity;
  logic [3:0]                           trial;
  logic [SOURCES-1:0]                   kept;
  logic [SUM_BITS-1:0]                  result;
  logic [SUM_BITS-1:0]                  result_a;
  logic [SOURCES-1:J0][WEIGHT_BITS-1:0] measured;
  logic [RESIDUE_BITS-1:0]              residue_q;

  // Weights, nominal below J0
  logic [SOURCES-1:0][WEIGHT_BITS-1:0] weight;
  logic [SOURCES-1:0][WEIGHT_BITS-1:0] weight_map;
  logic [SUM_BITS-1:0]                 weight_sum;

  for (genvar j = 0; j < SOURCES; j++) begin : g_weight
    if (j < J0) begin : g_nominal
      assign weight[j] = NOMINAL[j*WEIGHT_BITS +: WEIGHT_BITS];
    end else begin : g_measured
      assign weight[j] = measured[j];
    end
  end

  assign WEIGHT = (WSEL < 4'(SOURCES)) ? weight[WSEL] : '0;

  // Residue (2X - 255) W of the code, two's complement, as 2XW - 256W + W
  function automatic logic [RESIDUE_BITS-1:0] start_residue(
    input logic [7:0]          code,
    input logic [SUM_BITS-1:0] total
  );
    logic [SUM_BITS+7:0] product;

    product = code * total;
    return {product, 1'b0} - RESIDUE_BITS'({total, 8'd0}) + RESIDUE_BITS'(total);
  endfunction

  // Sign, add and subtract from source 12 down
  function automatic logic [SOURCES-1:0] precorrect(
    input logic [RESIDUE_BITS-1:0]             start,
    input logic [SOURCES-1:0][WEIGHT_BITS-1:0] weights
  );
    logic [RESIDUE_BITS-1:0] residue;
    logic [RESIDUE_BITS-1:0] step;
    logic [SOURCES-1:0]      word;

    residue = start;
    for (int j = SOURCES - 1; j >= 0; j--) begin
      step = RESIDUE_BITS'({weights[j], 8'd0}) - RESIDUE_BITS'(weights[j]);
      word[j] = !residue[RESIDUE_BITS-1];
      residue = word[j] ? residue - step : residue + step;
    end
    return word;
  endfunction

  // Search decision
  logic                   keep;
  logic [SUM_BITS-1:0]    result_sum;
  logic [SOURCES-1:0]     kept_sum;
  logic [SUM_BITS:0]      pair_sum;
  logic [SUM_BITS-1:0]    pair_mean;
  logic [WEIGHT_BITS-1:0] weight_new;

  // CMP is sampled without a synchroniser: the latch resolves in the second
  // half of the cycle, and the trial must change on the edge that reads it.
  assign keep = polarity ? CMP : !CMP;
  assign result_sum = result + (keep ? SUM_BITS'(weight[trial]) : '0);
  assign kept_sum = kept | (SOURCES'(keep) << trial);

  // Average both polarities with the residue correction, ties to even to avoid a bias that adds
  // up over the sources
  assign pair_sum = {1'b0, result_a} + {1'b0, result_sum} + RESIDUE_CORRECTION;
  assign pair_mean = pair_sum[SUM_BITS:1] + SUM_BITS'(pair_sum[0] & pair_sum[1]);
  assign weight_new = (pair_mean > SUM_BITS'({WEIGHT_BITS{1'b1}})) ? '1 : pair_mean[WEIGHT_BITS-1:0];

  // Take the weight of source 12 from the search while it runs. The last
  // decision stores that weight on the edge that applies the mid-scale word,
  // and waiting a cycle for it would leave OP and ON without current for a
  // cycle and pull them up to VDD.
  always_comb begin
    weight_map = weight;
    if (phase == SEARCH) begin
      weight_map[SOURCES-1] = weight_new;
    end
  end

  // Sum of the weights
  always_comb begin
    weight_sum = '0;
    for (int j = 0; j < SOURCES; j++) begin
      weight_sum = weight_sum + SUM_BITS'(weight_map[j]);
    end
  end

  // The code is registered as its starting residue, so that a register
  // separates the multiplier from the add and subtract chain. In one cone the
  // two keep ABC's SAT sweeping busy for hours. Mid-scale (code 128) starts at
  // W itself. Until READY is high the register loads W, so the code on the
  // pins at the edge that raises READY never reaches the switches.
  logic [SOURCES-1:0] map_word;

  assign map_word = precorrect((phase == OPERATE) ? residue_q : RESIDUE_BITS'(weight_sum), weight_map);

  // Next state
  phase_t              phase_next;
  logic [3:0]          count_next;
  logic [3:0]          source_next;
  logic                polarity_next;
  logic [3:0]          trial_next;
  logic [SOURCES-1:0]  kept_next;
  logic [SUM_BITS-1:0] result_next;
  logic [SUM_BITS-1:0] result_a_next;
  logic                write_weight;
  logic                range_next;
  logic [SOURCES-1:0]  dp_next;
  logic [SOURCES-1:0]  dn_next;
  logic                restart;

  always_comb begin
    phase_next = phase;
    count_next = count;
    source_next = source;
    polarity_next = polarity;
    trial_next = trial;
    kept_next = kept;
    result_next = result;
    result_a_next = result_a;
    write_weight = 1'b0;
    range_next = RANGE_Q;
    dp_next = '0;
    dn_next = '0;

    // Restart on a range change, except on the cycle that takes the range
    restart = (range_new != RANGE_Q) && !(phase == SETTLE && count == '0);

    case (phase)
      SETTLE: begin
        count_next = count + 4'd1;
        if (count == '0) begin
          range_next = range_new;
        end
        if (count == SETTLE_LAST) begin
          phase_next = SEARCH;
          count_next = '0;
          source_next = FIRST;
          polarity_next = 1'b0;
          trial_next = FIRST - 4'd1;
          kept_next = '0;
          result_next = '0;
        end
      end

      SEARCH: begin
        if (trial != '0) begin
          trial_next = trial - 4'd1;
          kept_next = kept_sum;
          result_next = result_sum;
        end else if (!polarity) begin
          // Same source, now on ON
          result_a_next = result_sum;
          polarity_next = 1'b1;
          trial_next = source - 4'd1;
          kept_next = '0;
          result_next = '0;
        end else begin
          write_weight = 1'b1;
          polarity_next = 1'b0;
          kept_next = '0;
          result_next = '0;
          if (source == LAST) begin
            phase_next = MIDSCALE;
          end else begin
            source_next = source + 4'd1;
            trial_next = source;
          end
        end
      end

      MIDSCALE, CONNECT, FILTER: begin
        count_next = count + 4'd1;
        if (count == STEP_LAST) begin
          count_next = '0;
          case (phase)
            MIDSCALE: phase_next = CONNECT;
            CONNECT: phase_next = FILTER;
            default: phase_next = OPERATE;
          endcase
        end
      end

      OPERATE: ;

      default: phase_next = SETTLE;
    endcase

    if (restart) begin
      phase_next = SETTLE;
      count_next = '0;
      range_next = range_new;
      write_weight = 1'b0;
    end

    // Switch word for the next cycle
    if (phase_next == SEARCH) begin
      if (polarity_next) begin
        dp_next = kept_next | (SOURCES'(1) << trial_next);
        dn_next = SOURCES'(1) << source_next;
      end else begin
        dp_next = SOURCES'(1) << source_next;
        dn_next = kept_next | (SOURCES'(1) << trial_next);
      end
    end else if (phase_next != SETTLE) begin
      dp_next = map_word;
      dn_next = ~map_word;
    end
  end

  // Registers
  always_ff @(posedge CLK or negedge reset_n) begin
    if (!reset_n) begin
      phase <= SETTLE;
      count <= '0;
      source <= FIRST;
      polarity <= 1'b0;
      trial <= '0;
      kept <= '0;
      result <= '0;
      result_a <= '0;
      measured <= NOMINAL[SOURCES*WEIGHT_BITS-1:J0*WEIGHT_BITS];
      residue_q <= '0;
      DP <= '0;
      DN <= '0;
      RANGE_Q <= 1'b0;
      FAST <= 1'b1;
      CALEN <= 1'b1;
      READY <= 1'b0;
    end else begin
      phase <= phase_next;
      count <= count_next;
      source <= source_next;
      polarity <= polarity_next;
      trial <= trial_next;
      kept <= kept_next;
      result <= result_next;
      result_a <= result_a_next;
      if (write_weight) begin
        measured[source] <= weight_new;
      end
      residue_q <= READY ? start_residue(CODE, weight_sum) : RESIDUE_BITS'(weight_sum);
      DP <= dp_next;
      DN <= dn_next;
      RANGE_Q <= range_next;
      FAST <= phase_next != FILTER && phase_next != OPERATE;
      CALEN <= phase_next == SETTLE || phase_next == SEARCH || phase_next == MIDSCALE;
      READY <= phase_next == OPERATE;
    end
  end

endmodule
