// Real-number model of the awasub sampler, one held value for each clock period.
// The tone at the pins is taken at the falling clock edge (trk falls), passed through the track pole,
// shared onto the amplifier input, amplified with a cubic term and coupled to the ADC load. The stored offset
// cancels the amplifier's own, so only the trim current and a residue remain on the output.
// Every parameter is a figure of one bench, and the defaults are the typical corner's (awasub_figures.svh).

`timescale 1ns / 1fs
`include "awasub_figures.svh"

module awasub_sampler #(
    parameter real FCLK        = 20e6,               // Hz, the clock the testbench drives; the fold follows it
    parameter real F_IN        = 1575.42e6,          // Hz
    parameter real TRACK_DC    = `AWASUB_TRACK_DC,   // track: pins to Cs at 10 MHz
    parameter real TRACK_POLE  = `AWASUB_TRACK_POLE, // track: one pole through |H| at 1575.42 MHz, Hz
    parameter real K_SHARE     = `AWASUB_K_SHARE,    // reference: gp-gn over sp-sn across the hold step
    parameter real A1          = `AWASUB_A1,         // amplifier DC sweep in hold: linear term
    parameter real A3          = `AWASUB_A3,         // amplifier DC sweep in hold: cubic term, 1/V^2
    parameter real ALPHA       = `AWASUB_ALPHA,      // reference: ADC input over ap-an across the hold step
    parameter real TRIM_STEP   = `AWASUB_TRIM_STEP,  // DAC run: ap-an for one code, V
    parameter real RESIDUE     = 0.0,                // output offset left after storage, V at the ADC
    parameter real COMP_OFFSET = 0.0,                // comparator, V at its input
    parameter real JITTER_RMS  = 0.0,                // sampling instant, s rms
    parameter int  SEED        = 1
) (
    input  logic       clk,           // high: track, falling edge: sampling instant
    input  real        rf_amplitude,  // tone at the pins, V peak differential
    input  logic [4:0] code,
    input  logic       cal_en,
    output real        pins,          // tone at the pins at the ideal instant
    output real        held,          // ADC input, differential, valid in hold
    output logic       comp
);

  localparam real PI = 3.14159265358979;

  // track response at the input frequency
  localparam real TRACK_GAIN = TRACK_DC / $sqrt(1.0 + (F_IN / TRACK_POLE) ** 2);
  localparam real TRACK_DELAY = $atan(F_IN / TRACK_POLE) / (2.0 * PI * F_IN);

  real v_cs, v_g, v_ap;
  int unsigned state = SEED;

  initial begin
    v_ap = 0.0;
    pins = 0.0;
    comp = 1'b0;
  end

  // uniform in (0, 1) from xorshift32, so that a seed gives the same jitter on every simulator
  function automatic real uniform();
    state = state ^ (state << 13);
    state = state ^ (state >> 17);
    state = state ^ (state << 5);
    return (real'(state) + 0.5) / 4294967296.0;
  endfunction

  function automatic real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // ap-an from the trim; the half unit sits on an during the search and on ap after it
  function automatic real trim(input logic [4:0] trial, input logic searching);
    return TRIM_STEP * (real'(trial) - 15.5 + (searching ? -0.25 : 0.25));
  endfunction

  function automatic real output_of(input real amplifier, input logic [4:0] trial, input logic searching);
    return ALPHA * (amplifier + trim(trial, searching)) + RESIDUE;
  endfunction

  // sampling at trk fall
  always @(negedge clk) begin
    real t_n;
    t_n  = $realtime / 1e9;
    pins = rf_amplitude * $cos(2.0 * PI * F_IN * t_n);
    if (JITTER_RMS > 0.0) t_n = t_n + JITTER_RMS * gaussian();
    v_cs = TRACK_GAIN * rf_amplitude * $cos(2.0 * PI * F_IN * (t_n - TRACK_DELAY));
    v_g  = K_SHARE * v_cs;
    v_ap = A1 * v_g + A3 * v_g ** 3;
  end

  // outp and outn sit at vref2 in track
  assign held = clk ? 0.0 : output_of(v_ap, code, cal_en);

  // latch decision at the end of hold; the strobe only runs during the search
  always @(posedge clk) begin
    if (cal_en) comp <= output_of(v_ap, code, cal_en) + COMP_OFFSET > 0.0;
  end

  // The code that centres the comparator's input once the half unit has moved, which is what a correct
  // search must end on with the RF input quiet.
  function automatic int best_code();
    int  best;
    real error, best_error;
    best = 0;
    best_error = 1e9;
    for (int trial = 0; trial < 32; trial++) begin
      error = output_of(0.0, 5'(trial), 1'b0) + COMP_OFFSET;
      if (error < 0.0) error = -error;
      if (error < best_error) begin
        best = trial;
        best_error = error;
      end
    end
    return best;
  endfunction

endmodule
