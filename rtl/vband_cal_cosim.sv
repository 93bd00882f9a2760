// Single-vector wrapper of vband_cal for ngspice d_cosim.
`timescale 1ns / 1ps

// d_cosim maps vector element 0 to the most significant bit: in [clk rst_n cal_start cmp],
// out [code3 code2 code1 code0 trk_now trk_best strobe cal_done trim4 trim3 trim2 trim1 trim0].
module vband_cal_cosim (
    input  logic [3:0]  inputs,
    output logic [12:0] outputs
);

  vband_cal cal (
      .clk      (inputs[3]),
      .rst_n    (inputs[2]),
      .cal_start(inputs[1]),
      .cmp      (inputs[0]),
      .code     (outputs[12:9]),
      .trk_now  (outputs[8]),
      .trk_best (outputs[7]),
      .strobe   (outputs[6]),
      .cal_done (outputs[5]),
      .trim     (outputs[4:0])
  );

endmodule
