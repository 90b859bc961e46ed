// Calibration logic reset test

`timescale 1ns / 1ps

module mulra_cal_reset_tb;

  localparam realtime PERIOD = 100.0;
  localparam int RUN_CYCLES = 80;
  localparam int REPORT_LIMIT = 10;
  localparam int CMP_SEED = 5;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       cmp = 1'bx;
  logic       bypass = 1'b0;
  logic       pd = 1'b0;
  logic [4:0] code;
  logic       cmp_clk;
  logic       rep_en;
  logic       done;
  logic       cal_sat;
  logic       core_on;
  logic       byp_on;
  logic       bias_on;

  logic [11:0] outputs;
  bit         sampling = 1'b0;
  int         samples = 0;
  int         unknown = 0;
  int         cmp_state = CMP_SEED;

  mulra_cal dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .cmp     (cmp),
    .bypass  (bypass),
    .pd      (pd),
    .code    (code),
    .cmp_clk (cmp_clk),
    .rep_en  (rep_en),
    .done    (done),
    .cal_sat (cal_sat),
    .core_on (core_on),
    .byp_on  (byp_on),
    .bias_on (bias_on)
  );

  assign outputs = {code, cmp_clk, rep_en, done, cal_sat, core_on, byp_on, bias_on};

  function automatic string output_name(int index);
    case (index)
      0:       return "bias_on";
      1:       return "byp_on";
      2:       return "core_on";
      3:       return "cal_sat";
      4:       return "done";
      5:       return "rep_en";
      6:       return "cmp_clk";
      default: return $sformatf("code[%0d]", index - 7);
    endcase
  endfunction

  // Sample every output bit a quarter cycle away from the clock edges
  initial begin
    #(PERIOD / 8);
    forever begin
      #(PERIOD / 4);
      if (sampling) begin
        samples++;
        for (int index = 0; index < 12; index++)
          if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
            unknown++;
            if (unknown <= REPORT_LIMIT)
              $display("unknown %s (%b) at %0t", output_name(index), outputs[index], $time);
          end
      end
    end
  end

  // Drive a clock cycle whose edges may be unknown
  task automatic clock_cycle(logic high, logic low);
    #(PERIOD / 2) clk = high;
    #(PERIOD / 2) clk = low;
  endtask

  // Draw the next comparator decision from a fixed-seed generator
  task automatic next_cmp();
    cmp = $random(cmp_state);
  endtask

  // Reset with clk and cmp unknown, pd and bypass held at one of their four combinations
  // With pd high the release happens in pd, which then falls and lets the search run past done.
  task automatic reset_sequence(logic pd_level, logic bypass_level);
    pd = pd_level;
    bypass = bypass_level;
    clk = 1'bx;
    rst_n = 1'bx;
    cmp = 1'bx;

    // Every other input unknown before reset
    $display("pd %b, bypass %b: clk, rst_n and cmp unknown before reset", pd, bypass);
    repeat (3) clock_cycle(1'bx, 1'b0);
    repeat (2) clock_cycle(1'b1, 1'bx);

    // Assert reset with the clock and cmp still unknown
    #(PERIOD * 0.3) rst_n = 1'b0;
    #1 sampling = 1'b1;
    $display("reset asserted at %0t, clock and cmp unknown", $time);
    repeat (2) clock_cycle(1'bx, 1'b0);
    repeat (2) clock_cycle(1'b1, 1'bx);
    cmp = 1'bz;
    repeat (2) clock_cycle(1'bx, 1'bx);

    // Known clock, cmp still unknown, reset held
    clk = 1'b0;
    cmp = 1'bx;
    repeat (3) clock_cycle(1'b1, 1'b0);

    // Release reset between edges with known inputs and run past done, pd falling after 10 cycles
    next_cmp();
    #(PERIOD * 0.3) rst_n = 1'b1;
    $display("reset released at %0t with known inputs, pd %b", $time, pd);
    repeat (RUN_CYCLES / 2) begin
      clock_cycle(1'b1, 1'b0);
      next_cmp();
    end
    if (pd_level) begin
      pd = 1'b0;
      $display("pd fell at %0t", $time);
      repeat (RUN_CYCLES / 2) begin
        clock_cycle(1'b1, 1'b0);
        next_cmp();
      end
    end

    // Assert reset again in the search with cmp unknown, then release with known inputs
    pd = pd_level;
    #(PERIOD * 0.2) rst_n = 1'b0;
    cmp = 1'bx;
    $display("reset asserted again at %0t, cmp unknown", $time);
    repeat (3) clock_cycle(1'b1, 1'b0);
    next_cmp();
    #(PERIOD * 0.3) rst_n = 1'b1;
    repeat (RUN_CYCLES) begin
      clock_cycle(1'b1, 1'b0);
      next_cmp();
    end
    if (pd_level) begin
      pd = 1'b0;
      $display("pd fell at %0t", $time);
      repeat (RUN_CYCLES) begin
        clock_cycle(1'b1, 1'b0);
        next_cmp();
      end
    end
    $display("done %b, code %b", done, code);
    sampling = 1'b0;
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    for (int combination = 0; combination < 4; combination++)
      reset_sequence(combination[1], combination[0]);

    $display("%0d samples of 12 outputs taken", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
