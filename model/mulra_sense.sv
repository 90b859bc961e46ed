// Calibration sense path, real-number model

`timescale 1ns/1ps
module mulra_sense #(parameter int SEED = 1) (
  input  logic [4:0] code,
  input  logic       rep_en,
  input  logic       cmp_clk,
  output logic       cmp
);
  real drain_mv [0:31] = '{
    65.0, 68.8, 72.5, 76.1, 79.5, 82.9, 86.2, 89.4,
    92.5, 95.5, 98.5, 101.5, 104.3, 107.1, 109.9, 112.6,
    115.3, 118.0, 120.6, 123.1, 125.7, 128.2, 130.6, 133.1,
    135.5, 137.8, 140.2, 142.5, 144.8, 147.1, 149.3, 151.6
  };   // replica drain difference dp - dn at each code, mV
  real step_mv = 100.0;   // tap step sp - sn, mV
  real offset_mv = 0.0;   // comparator input offset, mV
  real noise_mv = 0.3;    // comparator input noise sigma, mV (seeded)

  integer seed = SEED;
  real    drain_now_mv;
  real    noise_now_mv;

  // Start with the SR latch cleared
  initial cmp = 1'b0;

  // Decide on the strobe and hold until the next one
  always @(posedge cmp_clk) begin
    drain_now_mv = rep_en ? drain_mv[code] : 0.0;
    noise_now_mv = noise_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
    cmp <= (drain_now_mv + offset_mv + noise_now_mv > step_mv);
  end

endmodule
