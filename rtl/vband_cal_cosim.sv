// Single-vector wrapper of vband_cal for ngspice d_cosim.
`timescale 1ns / 1ps

// d_cosim maps vector element 0 to the most significant bit:
// in [clk rst_n cal_start cmp], out [code3 code2 code1 code0 trk_now trk_best strobe cal_done].
module vband_cal_cosim (
    input  logic [3:0] inputs,
    output logic [7:0] outputs
);

  vband_cal cal (
      .clk      (inputs[3]),
      .rst_n    (inputs[2]),
      .cal_start(inputs[1]),
      .cmp      (inputs[0]),
      .code     (outputs[7:4]),
      .trk_now  (outputs[3]),
      .trk_best (outputs[2]),
      .strobe   (outputs[1]),
      .cal_done (outputs[0])
  );

endmodule
