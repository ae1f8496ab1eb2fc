// This block trims out the output offset at power-up through the 5-bit binary-weighted trim DAC.
// After reset it runs a fixed successive-approximation search, MSB first, deciding one bit per clock and raising cal_done after the LSB.
// Every register moves on the falling clock edge, so each trial code acts for a whole hold phase and the latch decision from the end of that hold is sampled on comp at the next falling edge.
// rst_n is active low and asynchronous, and we release it while clk is high.

module awasub_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [4:0] code,
    output logic       cal_en,
    output logic       cal_done
);

  logic [4:0] trial_bit;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code      <= 5'b10000;
      trial_bit <= 5'b10000;
      cal_en    <= 1'b0;
      cal_done  <= 1'b0;
    end else if (cal_en) begin
      // A high comp means the held output was positive and the trim too high
      code      <= (comp ? code & ~trial_bit : code) | (trial_bit >> 1);
      trial_bit <= trial_bit >> 1;
      if (trial_bit[0]) begin
        cal_en   <= 1'b0;
        cal_done <= 1'b1;
      end
    end else if (!cal_done) begin
      code      <= 5'b10000;
      trial_bit <= 5'b10000;
      cal_en    <= 1'b1;
    end
  end

endmodule
