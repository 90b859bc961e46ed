// Calibration logic testbench

`timescale 1ns / 1ps

module mulra_cal_tb;

  localparam realtime PERIOD = 100.0;
  localparam int DONE_LIMIT = 60;
  localparam int HOLD_CYCLES = 200;
  localparam int SENSE_SEED = 11;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
  logic [4:0] code;
  logic       cmp_clk;
  logic       rep_en;
  logic       done;
  logic       cal_sat;

  int         failures = 0;
  int         cases = 0;
  string      case_name = "start";

  logic [4:0] expected_trials [0:4];
  logic [4:0] expected_code;
  logic       expected_sat;

  int         strobes = 0;
  logic [4:0] strobe_codes [0:7];
  realtime    strobe_rise = 0.0;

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

  mulra_sense #(.SEED(SENSE_SEED)) sense (
    .code    (code),
    .rep_en  (rep_en),
    .cmp_clk (cmp_clk),
    .cmp     (cmp)
  );

  // 10 MHz clock
  always #(PERIOD / 2) clk = ~clk;

  function automatic void fail(string what);
    failures++;
    $display("FAIL %s: %s at %0t", case_name, what, $time);
  endfunction

  // Record every strobe and the code it judges
  always @(posedge cmp_clk) begin
    if (done === 1'b1) fail("cmp_clk rose after done");
    if (rep_en !== 1'b1) fail("cmp_clk rose with rep_en low");
    if (strobes < 8) strobe_codes[strobes] = code;
    strobes++;
    strobe_rise = $realtime;
  end

  // Check that each strobe lasts one clock cycle, unless reset cut it short
  always @(negedge cmp_clk)
    if (rst_n === 1'b1 && strobes > 0 && $realtime - strobe_rise != PERIOD)
      fail($sformatf("cmp_clk high for %0.1f ns", $realtime - strobe_rise));

  // Load a drain profile whose correct code is `correct`
  // Codes up to `correct` sit `margin_mv` or more under the step, the others above it.
  task automatic load_profile(int correct, real spacing_mv, real margin_mv);
    for (int index = 0; index < 32; index++)
      sense.drain_mv[index] = sense.step_mv + spacing_mv * (index - correct) - margin_mv;
  endtask

  // Set the comparator's offset and noise
  task automatic set_comparator(real offset_mv, real noise_mv);
    sense.offset_mv = offset_mv;
    sense.noise_mv = noise_mv;
  endtask

  function automatic logic decision(logic [4:0] value);
    return sense.drain_mv[value] + sense.offset_mv > sense.step_mv;
  endfunction

  // Predict the search without noise
  // The logic never compares code 00000, so a search that clears the LSB at 00001 ends at 00000 whether the
  // correct code is 0 or every code lies above the step, and one that keeps 11111 ends there whether the
  // correct code is 31 or every code lies under it. cal_sat is therefore expected with done exactly when the
  // held code is 00000 or 11111, and never at codes 1 to 30.
  task automatic predict();
    logic [4:0] value;
    logic       high;
    value = 5'b00000;
    high = 1'b0;
    for (int position = 4; position >= 0; position--) begin
      value[position] = 1'b1;
      expected_trials[4 - position] = value;
      high = decision(value);
      if (high) value[position] = 1'b0;
    end
    expected_code = value;
    expected_sat = (value == 5'b11111 && !high) || (value == 5'b00000 && high);
  endtask

  // Check the outputs that reset must give
  task automatic check_reset_state(string moment);
    if (code !== 5'b10000 || cmp_clk !== 1'b0 || rep_en !== 1'b1 || done !== 1'b0 || cal_sat !== 1'b0)
      fail($sformatf("%s: code %b cmp_clk %b rep_en %b done %b cal_sat %b, expected 10000 0 1 0 0",
                     moment, code, cmp_clk, rep_en, done, cal_sat));
  endtask

  // Assert reset between clock edges and hold it for three cycles
  task automatic assert_reset(realtime delay);
    #(delay) rst_n = 1'b0;
    #1 check_reset_state("at reset");
    repeat (3) @(posedge clk);
    #1 check_reset_state("three cycles into reset");
  endtask

  // Release reset between edges, unless a reset pulse has just ended, then run one search and check it
  task automatic run_search(string name, bit after_pulse = 1'b0);
    int cycles;
    int bad_cycles;
    case_name = name;
    cases++;
    predict();
    strobes = 0;

    if (!after_pulse) begin
      @(posedge clk);
      #(PERIOD * 0.3) rst_n = 1'b1;
    end

    // Count rising edges until done
    cycles = 0;
    while (done !== 1'b1 && cycles < DONE_LIMIT + 20) begin
      @(posedge clk);
      cycles++;
      @(negedge clk);
      if (done !== 1'b1) begin
        if (rep_en !== 1'b1) fail("rep_en low before done");
        if (cal_sat !== 1'b0) fail("cal_sat raised before done");
        if (^code === 1'bx) fail("code unknown during the search");
      end
    end

    if (done !== 1'b1) begin
      fail($sformatf("no done within %0d cycles", cycles));
      assert_reset(PERIOD * 0.1);
      return;
    end
    if (cycles > DONE_LIMIT) fail($sformatf("done after %0d cycles, limit %0d", cycles, DONE_LIMIT));

    // Check the trial codes that the comparator judged
    if (strobes != 5) fail($sformatf("%0d strobes before done, expected 5", strobes));
    for (int index = 0; index < 5 && index < strobes; index++)
      if (strobe_codes[index] !== expected_trials[index])
        fail($sformatf("strobe %0d judged code %b, expected %b", index, strobe_codes[index], expected_trials[index]));

    // Check the state at done
    if (code !== expected_code) fail($sformatf("held code %b, expected %b", code, expected_code));
    if (cal_sat !== expected_sat) fail($sformatf("cal_sat %b, expected %b", cal_sat, expected_sat));
    if (rep_en !== 1'b0) fail("rep_en not low at done");
    if (cmp_clk !== 1'b0) fail("cmp_clk not low at done");

    // Hold the core on: done, code and cal_sat stay, cmp_clk and rep_en stay low
    bad_cycles = 0;
    repeat (HOLD_CYCLES) begin
      @(negedge clk);
      if (done !== 1'b1 || code !== expected_code || cal_sat !== expected_sat || rep_en !== 1'b0 || cmp_clk !== 1'b0)
        bad_cycles++;
    end
    if (bad_cycles > 0) fail($sformatf("outputs moved in %0d of %0d cycles after done", bad_cycles, HOLD_CYCLES));
    if (strobes != 5) fail($sformatf("%0d strobes by the end of the hold, expected 5", strobes));

    $display("case %s: held %b after %0d cycles, cal_sat %b", name, code, cycles, cal_sat);
    assert_reset(PERIOD * 0.37);
  endtask

  // Start a search and cut it with reset `cycles_in` edges after release, leaving reset asserted
  task automatic interrupt_search(string name, int cycles_in, realtime delay);
    case_name = {name, " (interrupted)"};
    strobes = 0;
    @(posedge clk);
    #(PERIOD * 0.3) rst_n = 1'b1;
    repeat (cycles_in) @(posedge clk);
    assert_reset(delay);
  endtask

  // Start a search and cut it with a reset pulse, after which the next search starts at once
  task automatic pulse_search(string name, int cycles_in, realtime delay, realtime width, int next_correct);
    case_name = {name, " (interrupted)"};
    strobes = 0;
    @(posedge clk);
    #(PERIOD * 0.3) rst_n = 1'b1;
    repeat (cycles_in) @(posedge clk);
    #(delay) rst_n = 1'b0;
    load_profile(next_correct, 4.0, 2.0);
    #1 check_reset_state("in a reset pulse");
    #(width - 1.0) rst_n = 1'b1;
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Let the model set its defaults first
    #1;
    repeat (3) @(posedge clk);
    #1 check_reset_state("first reset");

    // The model's own drain profile, offset and seeded noise
    run_search("the model's own profile and noise");
    set_comparator(0.0, 0.0);

    // Every correct code, 4 mV a code, 2 mV either side of the step
    for (int correct = 0; correct < 32; correct++) begin
      load_profile(correct, 4.0, 2.0);
      run_search($sformatf("correct code %0d", correct));
    end

    // Both ends of the range
    load_profile(-1, 4.0, 2.0);
    run_search("every code above the step");
    load_profile(32, 4.0, 2.0);
    run_search("every code under the step");
    load_profile(-20, 3.0, 0.0);
    run_search("every code far above the step");
    load_profile(60, 3.0, 0.0);
    run_search("every code far under the step");

    // A drain difference equal to the step keeps the bit
    load_profile(10, 4.0, 0.0);
    run_search("code 10 exactly on the step");
    load_profile(21, 4.0, 0.0);
    run_search("code 21 exactly on the step");

    // Comparator offset of 1.5 steps of the profile moves the correct code down by two
    set_comparator(6.0, 0.0);
    load_profile(17, 4.0, 0.0);
    run_search("offset 6 mV, code 15");
    set_comparator(0.0, 0.0);

    // Reset in the middle of a search
    load_profile(5, 4.0, 2.0);
    interrupt_search("during the reset synchroniser", 1, PERIOD * 0.6);
    load_profile(26, 4.0, 2.0);
    run_search("correct code 26 after a reset in the synchroniser");

    load_profile(3, 4.0, 2.0);
    interrupt_search("while the first strobe is high", 8, PERIOD * 0.5);
    load_profile(12, 4.0, 2.0);
    run_search("correct code 12 after a reset during a strobe");

    load_profile(30, 4.0, 2.0);
    interrupt_search("after two bits", 19, PERIOD * 0.7);
    load_profile(1, 4.0, 2.0);
    run_search("correct code 1 after a reset after two bits");

    load_profile(0, 4.0, 2.0);
    interrupt_search("one cycle before done", 41, PERIOD * 0.4);
    load_profile(20, 4.0, 2.0);
    run_search("correct code 20 after a reset one cycle before done");

    load_profile(31, 4.0, 2.0);
    pulse_search("with a 10 ns reset pulse", 27, PERIOD * 0.45, 10.0, 9);
    run_search("correct code 9 after a 10 ns reset pulse", 1'b1);

    // Comparator with offset and seeded noise, 6 sigma from every decision
    set_comparator(0.5, 0.25);
    load_profile(3, 4.0, 2.0);
    run_search("correct code 3 with noise");
    load_profile(16, 4.0, 2.0);
    run_search("correct code 16 with noise");
    load_profile(27, 4.0, 2.0);
    run_search("correct code 27 with noise");
    set_comparator(0.0, 0.0);

    $display("%0d searches checked", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
