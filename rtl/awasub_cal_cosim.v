// Top level for ngspice d_cosim, one vector each way because vlnggen reorders scalar ports.

module awasub_cal_cosim (
    input  logic [2:0] inputs,
    output logic [6:0] outputs
);

  // inputs = {clk, rst_n, comp}, outputs = {code[4:0], cal_en, cal_done}, MSB first in the d_cosim lists
  awasub_cal cal (
      .clk     (inputs[2]),
      .rst_n   (inputs[1]),
      .comp    (inputs[0]),
      .code    (outputs[6:2]),
      .cal_en  (outputs[1]),
      .cal_done(outputs[0])
  );

endmodule
