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
  logic [4:0] code;
  logic       cmp_clk;
  logic       rep_en;
  logic       done;
  logic       cal_sat;

  logic [8:0] outputs;
  bit         sampling = 1'b0;
  int         samples = 0;
  int         unknown = 0;
  int         cmp_state = CMP_SEED;

  mulra_cal dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .cmp     (cmp),
    .code    (code),
    .cmp_clk (cmp_clk),
    .rep_en  (rep_en),
    .done    (done),
    .cal_sat (cal_sat)
  );

  assign outputs = {code, cmp_clk, rep_en, done, cal_sat};

  function automatic string output_name(int index);
    case (index)
      0:       return "cal_sat";
      1:       return "done";
      2:       return "rep_en";
      3:       return "cmp_clk";
      default: return $sformatf("code[%0d]", index - 4);
    endcase
  endfunction

  // Sample every output bit a quarter cycle away from the clock edges
  initial begin
    #(PERIOD / 8);
    repeat (4 * (2 * RUN_CYCLES + 60)) begin
      #(PERIOD / 4);
      if (sampling) begin
        samples++;
        for (int index = 0; index < 9; index++)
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

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Every input unknown before reset
    $display("inputs unknown before reset");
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

    // Release reset between edges with known inputs and run past done
    next_cmp();
    #(PERIOD * 0.3) rst_n = 1'b1;
    $display("reset released at %0t with known inputs", $time);
    repeat (RUN_CYCLES / 2) begin
      clock_cycle(1'b1, 1'b0);
      next_cmp();
    end

    // Assert reset again in the search with cmp unknown, then release with known inputs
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

    $display("%0d samples of 9 outputs taken, done %b, code %b", samples, done, code);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
