// Power-up of awasub_cal with rst_n low, then release, counting outputs that are X or Z.
// reset_unknowns is the number of unknown bit-samples: each of the seven output bits at each check point.

`timescale 1ns / 1ps

module awasub_cal_reset_tb;

  localparam real PERIOD = 50.0;
  localparam int RESET_CYCLES = 6;
  localparam int RUN_CYCLES = 10;

  logic clk = 1'b1;
  logic rst_n;
  logic comp;
  logic [4:0] code;
  logic cal_en, cal_done;

  awasub_cal cal (
      .clk(clk), .rst_n(rst_n), .comp(comp), .code(code), .cal_en(cal_en), .cal_done(cal_done)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  int unknowns = 0;
  int checks = 0;

  // Outputs are read 1 ns after every clk edge, once the flops have moved.
  task automatic check(input string phase);
    logic [6:0] outputs;
    int count;
    outputs = {code, cal_en, cal_done};
    count = 0;
    foreach (outputs[bit_index]) if ($isunknown(outputs[bit_index])) count++;
    if (count > 0)
      $display("unknown at %0.1f ns (%s): code %b cal_en %b cal_done %b", $realtime, phase, code, cal_en, cal_done);
    unknowns += count;
    checks++;
  endtask

  initial begin
    rst_n = 1'b0;
    comp = 1'bx;
    #1.0 check("reset asserted");

    // in reset, comp unknown and then known
    for (int cycle = 0; cycle < RESET_CYCLES; cycle++) begin
      if (cycle == RESET_CYCLES / 2) comp = 1'b1;
      @(negedge clk) #1.0 check("reset, clk low");
      @(posedge clk) #1.0 check("reset, clk high");
    end

    // release in track, comp unknown again until the search reads it
    comp = 1'bx;
    #(PERIOD / 4.0) rst_n = 1'b1;
    @(negedge clk) #1.0 check("first edge after release");
    comp = 1'b0;

    // search on a known pattern
    for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
      @(posedge clk) #1.0 check("search, clk high");
      comp = cycle % 3 == 0;
      @(negedge clk) #1.0 check("search, clk low");
    end

    if (cal_done !== 1'b1) $display("cal_done is %b after %0d cycles of search", cal_done, RUN_CYCLES);
    $display("%0d check points", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
