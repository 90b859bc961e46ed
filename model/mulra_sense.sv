// Calibration sense path, real-number model

`timescale 1ns/1ps
module mulra_sense #(parameter int SEED = 1) (
  input  logic [4:0] code,
  input  logic       rep_en,
  input  logic       cmp_clk,
  output logic       cmp
);
  // Defaults from the model bench's replica run at tt
  real drain_mv [0:31] = '{
    61.3, 65.3, 69.2, 72.9, 76.5, 80.0, 83.4, 86.7,
    89.8, 92.8, 95.7, 98.5, 101.2, 103.7, 106.2, 108.5,
    110.7, 112.9, 114.9, 116.9, 118.8, 120.6, 122.3, 123.9,
    125.5, 126.9, 128.2, 129.4, 130.4, 131.4, 132.2, 132.9
  };   // replica drain difference dp - dn at each code, mV
  real step_mv = 98.8;    // tap step sp - sn, mV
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
