// Mulra calibration for ngspice d_cosim

`timescale 1ns / 1ps

module mulra_cal_cosim (
  input  logic [2:0] in,
  output logic [8:0] out
);

  // in = {clk, rst_n, cmp}, out = {code[4:0], cmp_clk, rep_en, done, cal_sat}
  mulra_cal calibration (
    .clk     (in[2]),
    .rst_n   (in[1]),
    .cmp     (in[0]),
    .code    (out[8:4]),
    .cmp_clk (out[3]),
    .rep_en  (out[2]),
    .done    (out[1]),
    .cal_sat (out[0])
  );

endmodule
