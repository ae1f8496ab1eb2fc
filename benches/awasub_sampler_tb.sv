// Model run at a fixed code: writes the held output late in each hold and the pins at each sampling instant.

`timescale 1ns / 1fs
`include "awasub_figures.svh"

module awasub_sampler_tb;

  parameter real FCLK        = 20e6;
  parameter real F_IN        = 1575.42e6;
  parameter real TRACK_DC    = `AWASUB_TRACK_DC;
  parameter real TRACK_POLE  = `AWASUB_TRACK_POLE;
  parameter real K_SHARE     = `AWASUB_K_SHARE;
  parameter real A1          = `AWASUB_A1;
  parameter real A3          = `AWASUB_A3;
  parameter real ALPHA       = `AWASUB_ALPHA;
  parameter real TRIM_STEP   = `AWASUB_TRIM_STEP;
  parameter real JITTER_RMS  = 0.0;
  parameter int  SEED        = 1;

  localparam real PERIOD = 1e9 / FCLK;

  logic clk = 1'b1;
  real rf_amplitude = 0.0;
  logic [4:0] code = 5'd16;
  real pins, held;
  logic comp;

  awasub_sampler #(
      .FCLK(FCLK), .F_IN(F_IN), .TRACK_DC(TRACK_DC), .TRACK_POLE(TRACK_POLE), .K_SHARE(K_SHARE),
      .A1(A1), .A3(A3), .ALPHA(ALPHA), .TRIM_STEP(TRIM_STEP), .JITTER_RMS(JITTER_RMS), .SEED(SEED)
  ) dut (
      .clk(clk), .rf_amplitude(rf_amplitude), .code(code), .cal_en(1'b0),
      .pins(pins), .held(held), .comp(comp)
  );

  // high (track) for the first half period, as in the transistor benches
  always #(PERIOD / 2.0) clk = ~clk;

  initial begin
    int first, count, held_file, pins_file;
    string held_name, pins_name;

    if (!$value$plusargs("amplitude=%f", rf_amplitude)) $fatal(1, "+amplitude=V missing");
    if (!$value$plusargs("first=%d", first)) first = 4;
    if (!$value$plusargs("count=%d", count)) count = 20;
    if (!$value$plusargs("held=%s", held_name)) held_name = "held.txt";
    if (!$value$plusargs("pins=%s", pins_name)) pins_name = "pins.txt";
    held_file = $fopen(held_name, "w");
    pins_file = $fopen(pins_name, "w");
    if (held_file == 0 || pins_file == 0) $fatal(1, "cannot write %s or %s", held_name, pins_name);

    // the sample of cycle n is taken at (n + 0.5) periods and read 1 ns before the hold ends
    // pins is read 1 ps after the edge, because at the edge itself the model may not have updated it yet
    #(first * PERIOD);
    for (int n = 0; n < count; n++) begin
      real t_edge;
      @(negedge clk);
      t_edge = $realtime;
      #0.001;
      $fwrite(pins_file, "%.12e %.12e\n", t_edge / 1e9, pins);
      #(PERIOD / 2.0 - 1.001);
      $fwrite(held_file, "%.12e %.12e\n", $realtime / 1e9, held);
    end
    $fclose(held_file);
    $fclose(pins_file);
    $finish;
  end

endmodule
