// Calibration logic testbench

`timescale 1ns / 1ps

module mulra_cal_tb;

  localparam realtime PERIOD = 100.0;
  localparam int DONE_LIMIT = 60;
  localparam int HOLD_CYCLES = 200;
  localparam int SENSE_SEED = 11;
  localparam int RESTART_EDGE = 43;
  localparam int RESTARTED_EDGES = 46;
  localparam real BIAS_OFF_MV = -1000.0;
  localparam realtime SETTLE = 2 * PERIOD;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       bypass = 1'b0;
  logic       pd = 1'b0;
  logic       cmp;
  logic [4:0] code;
  logic       cmp_clk;
  logic       rep_en;
  logic       done;
  logic       cal_sat;
  logic       core_on;
  logic       byp_on;
  logic       bias_on;

  bit         clock_running = 1'b1;

  int         failures = 0;
  int         cases = 0;
  string      case_name = "start";

  logic [4:0] expected_trials [0:4];
  logic [4:0] expected_code;
  logic       expected_sat;

  int         strobes = 0;
  logic [4:0] strobe_history [$];
  realtime    strobe_rise = 0.0;

  int         edges_since_release = 0;
  int         edges_since_start = 0;
  realtime    last_edge = 0.0;
  realtime    last_pd_edge = -1.0;
  bit         pd_in_search = 1'b0;
  bit         must_restart = 1'b0;
  int         done_edges = 0;
  int         worst_done_edges = 0;
  bit [7:0]   rows_seen = 8'h00;

  bit         disturbed = 1'b0;
  real        saved_offset_mv = 0.0;
  realtime    last_pd_fall = -1.0;

  event       released;
  realtime    pd_after = -1.0;
  realtime    pd_width = 0.0;
  realtime    bypass_after = -1.0;
  realtime    bypass_width = 0.0;
  bit         bypass_every_cycle = 1'b0;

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

  mulra_sense #(.SEED(SENSE_SEED)) sense (
    .code    (code),
    .rep_en  (rep_en),
    .cmp_clk (cmp_clk),
    .cmp     (cmp)
  );

  // 10 MHz clock, stopped low on request
  always #(PERIOD / 2) clk = clock_running ? ~clk : 1'b0;

  function automatic void fail(string what);
    failures++;
    $display("FAIL %s: %s at %0t", case_name, what, $time);
  endfunction

  // Check the mode decode against the mode table
  function automatic void check_modes(string moment);
    rows_seen[{pd, bypass, done}] = 1'b1;
    if (bias_on !== !pd || byp_on !== (!pd && bypass) || core_on !== (!pd && !bypass && done))
      fail($sformatf("%s: pd %b bypass %b done %b gave core_on %b byp_on %b bias_on %b",
                     moment, pd, bypass, done, core_on, byp_on, bias_on));
    if (pd === 1'b1 && (rep_en !== 1'b0 || cmp_clk !== 1'b0))
      fail($sformatf("%s: rep_en %b cmp_clk %b with pd high", moment, rep_en, cmp_clk));
    if (pd === 1'b0 && rep_en !== !done)
      fail($sformatf("%s: rep_en %b with done %b", moment, rep_en, done));
  endfunction

  always @(pd or bypass or done or rst_n) #0.01 check_modes("after a change");
  always @(negedge clk) #0.01 check_modes("mid-cycle");

  // Count edges from the release, and from the later of the release and the last fall of pd
  always @(posedge clk) begin
    edges_since_release++;
    edges_since_start++;
    last_edge = $realtime;
  end

  always @(posedge rst_n) begin
    edges_since_release = 0;
    edges_since_start = 0;
    must_restart = (pd === 1'b1);
    pd_in_search = (pd === 1'b1);
  end

  // A pd before the second edge after the last reading must restart the search
  always @(posedge pd) begin
    last_pd_edge = $realtime;
    if (done !== 1'b1) begin
      pd_in_search = 1'b1;
      if (rst_n !== 1'b1 || edges_since_release < RESTART_EDGE - 1 ||
          (edges_since_release == RESTART_EDGE - 1 && $realtime < last_edge + PERIOD - 1.0))
        must_restart = 1'b1;
    end
  end

  always @(negedge pd) begin
    last_pd_edge = $realtime;
    if (done !== 1'b1) edges_since_start = 0;
  end

  // Take the bias off the sense path during pd and for two cycles after it, so that a decision
  // read in that time is wrong whenever the correct one would clear the bit
  always @(posedge pd)
    if (!disturbed) begin
      saved_offset_mv = sense.offset_mv;
      disturbed = 1'b1;
      sense.offset_mv = BIAS_OFF_MV;
    end

  always @(negedge pd) last_pd_fall = $realtime;

  always @(clk)
    if (disturbed && pd === 1'b0 && $realtime - last_pd_fall >= SETTLE) begin
      sense.offset_mv = saved_offset_mv;
      disturbed = 1'b0;
    end

  // Held state: code and done move only with reset
  always @(code)
    if (done === 1'b1 && rst_n === 1'b1) fail($sformatf("code moved to %b with done high", code));
  always @(negedge done)
    if (rst_n === 1'b1) fail("done fell without reset");

  // Check every rise of done
  always @(posedge done) begin
    #1;
    done_edges = edges_since_start;
    if (done_edges > worst_done_edges) worst_done_edges = done_edges;
    if (done_edges > DONE_LIMIT) fail($sformatf("done %0d edges after the start, limit %0d", done_edges, DONE_LIMIT));
    if (must_restart && done_edges < RESTARTED_EDGES)
      fail($sformatf("done %0d edges after a pd that had to restart the search", done_edges));
    if (code !== expected_code) fail($sformatf("done rose on code %b, expected %b", code, expected_code));
    if (cal_sat !== expected_sat) fail($sformatf("cal_sat %b at done, expected %b", cal_sat, expected_sat));
  end

  // Record every strobe and the code it judges
  always @(posedge cmp_clk) begin
    strobe_history.push_back(code);
    strobes++;
    strobe_rise = $realtime;
    #0.01;
    if (done === 1'b1) fail("cmp_clk rose after done");
    if (rep_en !== 1'b1) fail("cmp_clk rose with rep_en low");
  end

  // Check that each strobe lasts one clock cycle, unless reset or pd cut it
  always @(negedge cmp_clk)
    if (rst_n === 1'b1 && pd === 1'b0 && last_pd_edge < strobe_rise && strobes > 0 &&
        $realtime - strobe_rise != PERIOD)
      fail($sformatf("cmp_clk high for %0.1f ns", $realtime - strobe_rise));

  // Scheduled pulses on pd and bypass, timed from the release
  always @(released)
    if (pd_after >= 0.0) begin
      #(pd_after) pd = 1'b1;
      #(pd_width) pd = 1'b0;
    end

  always @(released)
    if (bypass_after >= 0.0) begin
      #(bypass_after) bypass = ~bypass;
      #(bypass_width) bypass = ~bypass;
    end

  always @(released)
    if (bypass_every_cycle)
      while (done !== 1'b1 && rst_n === 1'b1) begin
        #(PERIOD * 0.25) bypass = 1'b1;
        #(PERIOD * 0.5) bypass = 1'b0;
        #(PERIOD * 0.25);
      end

  // Time of edge k after a release 0.3 cycles past an edge
  function automatic realtime edge_after_release(int k);
    return (k - 0.3) * PERIOD;
  endfunction

  // Load a drain profile whose correct code is `correct`
  // Codes up to `correct` sit `margin_mv` or more under the step, the others above it.
  task automatic load_profile(int correct, real spacing_mv, real margin_mv);
    for (int index = 0; index < 32; index++)
      sense.drain_mv[index] = sense.step_mv + spacing_mv * (index - correct) - margin_mv;
  endtask

  // Set the comparator's offset and noise
  task automatic set_comparator(real offset_mv, real noise_mv);
    wait (!disturbed);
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
    if (code !== 5'b10000 || cmp_clk !== 1'b0 || rep_en !== !pd || done !== 1'b0 || cal_sat !== 1'b0)
      fail($sformatf("%s: code %b cmp_clk %b rep_en %b done %b cal_sat %b, expected 10000 0 %b 0 0",
                     moment, code, cmp_clk, rep_en, done, cal_sat, !pd));
  endtask

  // Assert reset between clock edges and hold it for three cycles
  task automatic assert_reset(realtime delay);
    #(delay) rst_n = 1'b0;
    #1 check_reset_state("at reset");
    repeat (3) @(posedge clk);
    #1 check_reset_state("three cycles into reset");
  endtask

  // Clear the scheduled pulses
  task automatic clear_schedule();
    pd_after = -1.0;
    bypass_after = -1.0;
    bypass_every_cycle = 1'b0;
  endtask

  // Release reset between edges, unless a reset pulse has just ended, then run one search and check it
  task automatic run_search(string name, bit after_pulse = 1'b0, bit keep_reset = 1'b0);
    int cycles;
    int bad_cycles;
    int history;
    case_name = name;
    cases++;
    wait (!disturbed);
    predict();
    strobes = 0;
    strobe_history.delete();

    if (!after_pulse) begin
      @(posedge clk);
      #(PERIOD * 0.3) rst_n = 1'b1;
    end
    -> released;
    #0.01;

    // Count rising edges until done
    cycles = 0;
    while (done !== 1'b1 && (edges_since_start < DONE_LIMIT + 20 || pd === 1'b1) && cycles < 400) begin
      @(posedge clk);
      cycles++;
      @(negedge clk);
      if (done !== 1'b1) begin
        if (cal_sat !== 1'b0) fail("cal_sat raised before done");
        if (^code === 1'bx) fail("code unknown during the search");
      end
    end

    if (done !== 1'b1) begin
      fail($sformatf("no done within %0d cycles", cycles));
      clear_schedule();
      assert_reset(PERIOD * 0.1);
      return;
    end

    // Check the trial codes of the last five strobes, the ones of the search that ended
    history = strobe_history.size();
    if (history < 5) fail($sformatf("%0d strobes before done, expected 5 at least", history));
    if (!pd_in_search && strobes != 5) fail($sformatf("%0d strobes before done, expected 5", strobes));
    for (int index = 0; index < 5 && index < history; index++)
      if (strobe_history[history - 5 + index] !== expected_trials[index])
        fail($sformatf("strobe %0d judged code %b, expected %b", index, strobe_history[history - 5 + index],
                       expected_trials[index]));

    // Check the state at done
    if (code !== expected_code) fail($sformatf("held code %b, expected %b", code, expected_code));
    if (cal_sat !== expected_sat) fail($sformatf("cal_sat %b, expected %b", cal_sat, expected_sat));
    if (rep_en !== 1'b0) fail("rep_en not low at done");
    if (cmp_clk !== 1'b0) fail("cmp_clk not low at done");

    // Hold the code: done, code and cal_sat stay, cmp_clk and rep_en stay low
    bad_cycles = 0;
    repeat (HOLD_CYCLES) begin
      @(negedge clk);
      if (done !== 1'b1 || code !== expected_code || cal_sat !== expected_sat || rep_en !== 1'b0 || cmp_clk !== 1'b0)
        bad_cycles++;
    end
    if (bad_cycles > 0) fail($sformatf("outputs moved in %0d of %0d cycles after done", bad_cycles, HOLD_CYCLES));
    if (strobe_history.size() != history) fail("strobes after done");

    $display("case %s: held %b, done %0d edges after the start, cal_sat %b", name, code, done_edges, cal_sat);
    clear_schedule();
    if (!keep_reset) assert_reset(PERIOD * 0.37);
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

  // Search with one pd pulse `at` after the release
  task automatic pd_search(string name, int correct, realtime at, realtime width);
    load_profile(correct, 4.0, 2.0);
    pd_after = at;
    pd_width = width;
    run_search(name);
  endtask

  // Search with bypass inverted for `width` from `at` after the release
  task automatic bypass_search(string name, int correct, realtime at, realtime width);
    load_profile(correct, 4.0, 2.0);
    bypass_after = at;
    bypass_width = width;
    run_search(name);
  endtask

  // Hold the code through pd, bypass and a stopped clock after done, then reset
  task automatic wake_on_held(string name, int correct);
    logic [4:0] held;
    load_profile(correct, 4.0, 2.0);
    run_search(name, 1'b0, 1'b1);
    case_name = {name, " (wake)"};
    held = code;

    // Power down for 30 cycles, moving bypass on the way
    #(PERIOD * 0.2) pd = 1'b1;
    repeat (10) @(posedge clk);
    #(PERIOD * 0.4) bypass = 1'b1;
    repeat (20) @(posedge clk);
    #(PERIOD * 0.6) pd = 1'b0;
    repeat (10) @(posedge clk);
    #(PERIOD * 0.3) bypass = 1'b0;
    repeat (10) @(posedge clk);

    // Short pd pulses, one across an edge
    #(PERIOD * 0.45) pd = 1'b1;
    #1 pd = 1'b0;
    #(PERIOD * 0.5) pd = 1'b1;
    #3 pd = 1'b0;
    @(posedge clk);
    #(PERIOD - 2.0) pd = 1'b1;
    #4 pd = 1'b0;
    repeat (10) @(posedge clk);

    // Stop the clock and move pd and bypass with no edge at all
    clock_running = 1'b0;
    #(PERIOD * 3) pd = 1'b1;
    #(PERIOD * 5) bypass = 1'b1;
    #(PERIOD * 5) pd = 1'b0;
    #(PERIOD * 5) bypass = 1'b0;
    #(PERIOD * 3) pd = 1'b1;
    #(PERIOD * 2) pd = 1'b0;
    #(PERIOD * 3) clock_running = 1'b1;
    repeat (20) @(posedge clk);

    if (done !== 1'b1 || code !== held || strobe_history.size() != 5 || core_on !== 1'b1)
      fail($sformatf("after the wake: done %b code %b core_on %b, %0d strobes", done, code, core_on,
                     strobe_history.size()));
    $display("case %s: held %b through pd, bypass and a stopped clock", name, code);
    assert_reset(PERIOD * 0.37);
  endtask

  // Release reset with pd high, keep pd for `hold` cycles, then let it fall
  task automatic release_in_pd(string name, int correct, logic bypass_level, int hold);
    load_profile(correct, 4.0, 2.0);
    #(PERIOD * 0.2) pd = 1'b1;
    bypass = bypass_level;
    pd_after = edge_after_release(hold) + PERIOD * 0.45;
    pd_width = 0.0;
    run_search(name);
    pd = 1'b0;
    bypass = 1'b0;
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
    interrupt_search("one cycle before done", 44, PERIOD * 0.4);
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

    // Bypass high through the search and the hold, then bypass moved in every cycle of a search
    load_profile(13, 4.0, 2.0);
    bypass = 1'b1;
    run_search("correct code 13 in bypass");
    bypass = 1'b0;
    load_profile(13, 4.0, 2.0);
    bypass_every_cycle = 1'b1;
    run_search("correct code 13 with bypass moved in every cycle");

    // Bypass inverted in each cycle of the search, for 3 ns, 30 ns or 250 ns
    for (int cycle = 0; cycle <= 46; cycle++)
      bypass_search($sformatf("bypass in cycle %0d", cycle), 6 + cycle % 20,
                    edge_after_release(cycle) + PERIOD * 0.4, (cycle % 3 == 0) ? 3.0 : (cycle % 3 == 1) ? 30.0 : 250.0);
    bypass = 1'b1;
    for (int cycle = 0; cycle <= 46; cycle += 5)
      bypass_search($sformatf("bypass low in cycle %0d", cycle), 17, edge_after_release(cycle) + PERIOD * 0.6, 40.0);
    bypass = 1'b0;

    // pd in each cycle of the search, for 3 ns, 40 ns or 250 ns, mid-cycle and across an edge
    for (int cycle = 0; cycle <= 46; cycle++)
      pd_search($sformatf("pd in cycle %0d", cycle), 0,
                edge_after_release(cycle) + PERIOD * 0.5, (cycle % 3 == 0) ? 3.0 : (cycle % 3 == 1) ? 40.0 : 250.0);
    for (int cycle = 1; cycle <= 46; cycle++)
      pd_search($sformatf("pd across edge %0d", cycle), 10, edge_after_release(cycle) - 2.0, 4.0);

    // Pulses shorter than a cycle in the first and the last bit
    pd_search("1 ns pd before the first strobe", 0, edge_after_release(7) + 20.0, 1.0);
    pd_search("1 ns pd in the first strobe", 0, edge_after_release(8) + 50.0, 1.0);
    pd_search("10 ns pd before the last strobe", 0, edge_after_release(39) + 80.0, 10.0);
    pd_search("10 ns pd in the last strobe", 4, edge_after_release(40) + 5.0, 10.0);
    pd_search("90 ns pd across the last reading", 20, edge_after_release(41) - 45.0, 90.0);

    // pd at and around the edges of the last reading, the guard cycles and done
    for (int cycle = 40; cycle <= 46; cycle++) begin
      pd_search($sformatf("pd at edge %0d", cycle), 0, edge_after_release(cycle), 3.0);
      pd_search($sformatf("pd 1 ns before edge %0d", cycle), 0, edge_after_release(cycle) - 1.0, 3.0);
      pd_search($sformatf("pd 1 ns after edge %0d", cycle), 0, edge_after_release(cycle) + 1.0, 3.0);
      pd_search($sformatf("pd 2 cycles long from edge %0d", cycle), 0, edge_after_release(cycle), 2 * PERIOD + 7.0);
    end

    // Reset released with pd high, each level of bypass, then pd falls
    release_in_pd("reset released in pd", 7, 1'b0, 12);
    release_in_pd("reset released in pd with bypass", 25, 1'b1, 3);
    release_in_pd("reset released in pd falling before the first edge", 2, 1'b0, 0);

    // pd across a reset: the flag clears in reset, so the next search runs straight through
    load_profile(11, 4.0, 2.0);
    interrupt_search("pd then reset", 20, PERIOD * 0.4);
    #(PERIOD * 0.3) pd = 1'b1;
    repeat (4) @(posedge clk);
    #(PERIOD * 0.5) pd = 1'b0;
    repeat (4) @(posedge clk);
    load_profile(11, 4.0, 2.0);
    run_search("correct code 11 after pd in reset");

    // The wake on the held code
    wake_on_held("wake on code 14", 14);
    wake_on_held("wake on code 0", 0);

    // Every row of the mode table seen
    for (int row = 0; row < 8; row++)
      if (!rows_seen[row]) fail($sformatf("mode row pd %b bypass %b done %b never seen", row[2], row[1], row[0]));

    $display("%0d searches checked", cases);
    $display("latest done, in rising edges after the release or the fall of pd:");
    $display("worst_done_edges = %0d", worst_done_edges);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
