// Calibration search of awasub_cal closed around the sampler model, one loop for each case of the table.

`timescale 1ns / 1fs
`include "awasub_figures.svh"

module awasub_cal_tb;

  parameter real FCLK      = 20e6;
  parameter real ALPHA     = `AWASUB_ALPHA;
  parameter real TRIM_STEP = `AWASUB_TRIM_STEP;

  localparam real PERIOD = 1e9 / FCLK;
  localparam real CODE_STEP = ALPHA * TRIM_STEP;  // comparator input for one code, V
  localparam int CAL_EDGES = 6;
  localparam int BOUNDARIES = 31;
  localparam int CASES = 2 * BOUNDARIES + 7;
  localparam int CYCLES = 24;

  // kinds of case
  localparam int PLAIN = 0;
  localparam int RESET_IN_TRACK = 1;
  localparam int RESET_IN_HOLD = 2;

  // Case table
  //
  // The search ends on code k from a residue just below boundary k and on k - 1 just above it. Boundary k
  // is where the comparator input at code k crosses zero, with the half unit on an as it is in the search.
  function automatic real boundary(int k);
    return CODE_STEP * (15.75 - real'(k));
  endfunction

  function automatic real residue_of(int index);
    if (index < 2 * BOUNDARIES)
      return boundary(index / 2 + 1) + (index % 2 == 0 ? -0.2 : 0.2) * CODE_STEP;
    case (index - 2 * BOUNDARIES)
      0:       return 24.0 * CODE_STEP;
      1:       return -24.0 * CODE_STEP;
      2, 3, 4: return 0.25 * CODE_STEP;
      default: return -3.35 * CODE_STEP;
    endcase
  endfunction

  function automatic real offset_of(int index);
    case (index - 2 * BOUNDARIES)
      3:       return 0.6 * CODE_STEP;
      4:       return -0.6 * CODE_STEP;
      default: return 0.0;
    endcase
  endfunction

  function automatic int kind_of(int index);
    case (index - 2 * BOUNDARIES)
      5:       return RESET_IN_TRACK;
      6:       return RESET_IN_HOLD;
      default: return PLAIN;
    endcase
  endfunction

  function automatic int intended_code(int index);
    if (index < 2 * BOUNDARIES) return index / 2 + 1 - index % 2;
    case (index - 2 * BOUNDARIES)
      0:       return 0;
      1:       return 31;
      2:       return 15;
      3:       return 14;
      4:       return 16;
      default: return 19;
    endcase
  endfunction

  function automatic string name_of(int index);
    if (index < 2 * BOUNDARIES)
      return $sformatf("boundary_%0d_%s", index / 2 + 1, index % 2 == 0 ? "below" : "above");
    case (index - 2 * BOUNDARIES)
      0:       return "beyond_span_positive";
      1:       return "beyond_span_negative";
      2:       return "comp_offset_zero";
      3:       return "comp_offset_positive";
      4:       return "comp_offset_negative";
      5:       return "reset_mid_search_clk_high";
      default: return "reset_mid_search_clk_low";
    endcase
  endfunction

  // high (track) for the first half period
  logic clk = 1'b1;
  always #(PERIOD / 2.0) clk = ~clk;

  int failures[CASES];

  for (genvar index = 0; index < CASES; index++) begin : cases
    localparam real RESIDUE = residue_of(index);
    localparam real COMP_OFFSET = offset_of(index);
    localparam int KIND = kind_of(index);
    localparam real ASSERT_AT = KIND == RESET_IN_TRACK ? 6.25 : 5.75;
    localparam real RELEASE_AT = KIND == PLAIN ? 2.25 : 8.25;

    logic rst_n = 1'b0;
    logic comp, cal_en, cal_done;
    logic [4:0] code;

    awasub_cal cal (
        .clk(clk), .rst_n(rst_n), .comp(comp), .code(code), .cal_en(cal_en), .cal_done(cal_done)
    );

    awasub_sampler #(
        .FCLK(FCLK), .ALPHA(ALPHA), .TRIM_STEP(TRIM_STEP), .RESIDUE(RESIDUE), .COMP_OFFSET(COMP_OFFSET)
    ) model (
        .clk(clk), .rf_amplitude(0.0), .code(code), .cal_en(cal_en), .pins(), .held(), .comp(comp)
    );

    // falling edges since reset release
    int edges;
    always @(negedge clk or negedge rst_n) begin
      if (!rst_n) edges <= 0;
      else edges <= edges + 1;
    end

    // Outputs are read at the rising edge, half a period clear of the falling edge that moves them.
    int done_edge, idle_edges, late_changes;
    logic [4:0] final_code;
    always @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        done_edge <= 0;
        idle_edges <= 0;
        late_changes <= 0;
      end else if (done_edge == 0) begin
        if (cal_done) begin
          done_edge <= edges;
          final_code <= code;
        end else if (edges > 0 && !cal_en) begin
          idle_edges <= idle_edges + 1;
        end
      end else if (code != final_code || cal_en || !cal_done) begin
        late_changes <= late_changes + 1;
      end
    end

    // sequence and verdict
    initial begin
      int expected;
      string problems;

      problems = "";
      #(PERIOD * 2.25) rst_n = 1'b1;

      // reset after the third decision, released again in track
      if (KIND != PLAIN) begin
        #(PERIOD * (ASSERT_AT - 2.25));
        rst_n = 1'b0;
        #1;
        if (code != 5'b10000 || cal_en || cal_done)
          problems = {problems, $sformatf(", reset left code %0d cal_en %b cal_done %b", code, cal_en, cal_done)};
        #(PERIOD * (RELEASE_AT - ASSERT_AT) - 1.0) rst_n = 1'b1;
      end

      #(PERIOD * (CYCLES - 0.25 - RELEASE_AT));
      expected = model.best_code();
      if (expected != intended_code(index))
        problems = {problems, $sformatf(", best_code() %0d where the case table puts %0d", expected,
                                        intended_code(index))};
      if (done_edge == 0)
        problems = {problems, $sformatf(", cal_done never rose, code %0d", code)};
      else begin
        if (final_code != 5'(expected)) problems = {problems, $sformatf(", code %0d", final_code)};
        if (done_edge != CAL_EDGES) problems = {problems, $sformatf(", cal_done at edge %0d", done_edge)};
        if (late_changes > 0)
          problems = {problems, $sformatf(", outputs moved %0d times after cal_done", late_changes)};
      end
      if (idle_edges > 0) problems = {problems, $sformatf(", cal_en low for %0d edges of the search", idle_edges)};

      failures[index] = int'(problems != "");
      if (failures[index] != 0)
        $display("FAIL %s: expected code %0d with cal_done at edge %0d, got%s", name_of(index), expected,
                 CAL_EDGES, problems.substr(1, problems.len() - 1));
    end
  end

  initial begin
    int total;
    #(PERIOD * CYCLES);
    total = 0;
    foreach (failures[index]) total += failures[index];
    $display("bench_failures = %0d", total);
    $finish;
  end

endmodule
