// Mulra bias calibration

module mulra_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       cmp_clk,
  output logic       rep_en,
  output logic       done,
  output logic       cal_sat
);

  localparam logic [2:0] STROBE = 3'd6;
  localparam logic [2:0] LAST_PHASE = 3'd7;

  logic [1:0] reset_sync;
  logic       run_n;
  logic [2:0] phase;
  logic [4:0] trial;
  logic       cmp_sample;
  logic [4:0] kept;

  // Synchronise the reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run_n = reset_sync[1];

  // Clear the bit on trial when the comparator says gm is too high
  assign kept = cmp_sample ? (code & ~trial) : code;

  // Successive approximation, eight cycles a bit
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      phase      <= 3'd0;
      trial      <= 5'b10000;
      code       <= 5'b10000;
      cmp_clk    <= 1'b0;
      cmp_sample <= 1'b0;
      rep_en     <= 1'b1;
      done       <= 1'b0;
      cal_sat    <= 1'b0;
    end else if (!done) begin
      phase   <= phase + 3'd1;
      cmp_clk <= (phase == STROBE - 3'd1);

      // Sample the held decision a full cycle after the strobe rose
      if (phase == STROBE) cmp_sample <= cmp;

      if (phase == LAST_PHASE) begin
        trial <= trial >> 1;
        code  <= kept | (trial >> 1);
        if (trial[0]) begin
          rep_en  <= 1'b0;
          done    <= 1'b1;
          cal_sat <= (kept == 5'b11111 && !cmp_sample) || (kept == 5'b00000 && cmp_sample);
        end
      end
    end
  end

endmodule
