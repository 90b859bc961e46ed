// Mulra bias calibration

module mulra_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       bypass,
  input  logic       pd,
  output logic [4:0] code,
  output logic       cmp_clk,
  output logic       rep_en,
  output logic       done,
  output logic       cal_sat,
  output logic       core_on,
  output logic       byp_on,
  output logic       bias_on
);

  localparam logic [2:0] STROBE = 3'd6;
  localparam logic [2:0] LAST_PHASE = 3'd7;
  localparam logic [2:0] GUARD_LAST = 3'd2;

  logic [1:0] reset_sync;
  logic       run_n;
  logic       pd_flag;
  logic [1:0] pd_sync;
  logic       restart;
  logic [2:0] phase;
  logic [4:0] trial;
  logic       strobe;
  logic       cmp_sample;
  logic [4:0] kept;

  // Synchronise the reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run_n = reset_sync[1];

  // Catch a pd of any length, cleared on the first edge with pd low
  always_ff @(posedge clk or posedge pd) begin
    if (pd) pd_flag <= 1'b1;
    else    pd_flag <= 1'b0;
  end

  // Read the flag through two stages, so that a runt pd reaches the search only as a clean restart
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) pd_sync <= 2'b00;
    else        pd_sync <= {pd_sync[0], pd_flag};
  end

  assign restart = pd_sync[1];

  // Clear the bit on trial when the comparator says gm is too high
  assign kept = cmp_sample ? (code & ~trial) : code;

  // Successive approximation, eight cycles a bit
  // Three guard cycles follow the LSB's code update, so that done rises only if the synchronised flag
  // stayed clear until two cycles after the last reading.
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      phase      <= 3'd0;
      trial      <= 5'b10000;
      code       <= 5'b10000;
      strobe     <= 1'b0;
      cmp_sample <= 1'b0;
      done       <= 1'b0;
      cal_sat    <= 1'b0;
    end else if (!done) begin
      if (restart) begin
        phase      <= 3'd0;
        trial      <= 5'b10000;
        code       <= 5'b10000;
        strobe     <= 1'b0;
        cmp_sample <= 1'b0;
        cal_sat    <= 1'b0;
      end else begin
        phase  <= phase + 3'd1;
        strobe <= (phase == STROBE - 3'd1) && (trial != 5'b00000);

        // Sample the held decision a full cycle after the strobe rose
        if (phase == STROBE && trial != 5'b00000) cmp_sample <= cmp;

        if (phase == LAST_PHASE && trial != 5'b00000) begin
          trial <= trial >> 1;
          code  <= kept | (trial >> 1);
        end

        if (trial == 5'b00000 && phase == GUARD_LAST) begin
          done    <= 1'b1;
          cal_sat <= (code == 5'b11111 && !cmp_sample) || (code == 5'b00000 && cmp_sample);
        end
      end
    end
  end

  // Mode decode, combinational from the pins and done
  assign bias_on = !pd;
  assign byp_on  = !pd && bypass;
  assign core_on = !pd && !bypass && done;
  assign rep_en  = !pd && !done;
  assign cmp_clk = !pd && strobe;

endmodule
