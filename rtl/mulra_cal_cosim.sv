// Mulra calibration for ngspice d_cosim

`timescale 1ns / 1ps

module mulra_cal_cosim (
  input  logic [4:0]  in,
  output logic [11:0] out
);

  // in = {clk, rst_n, cmp, bypass, pd}
  // out = {code[4:0], cmp_clk, rep_en, done, cal_sat, core_on, byp_on, bias_on}
  mulra_cal calibration (
    .clk     (in[4]),
    .rst_n   (in[3]),
    .cmp     (in[2]),
    .bypass  (in[1]),
    .pd      (in[0]),
    .code    (out[11:7]),
    .cmp_clk (out[6]),
    .rep_en  (out[5]),
    .done    (out[4]),
    .cal_sat (out[3]),
    .core_on (out[2]),
    .byp_on  (out[1]),
    .bias_on (out[0])
  );

endmodule
