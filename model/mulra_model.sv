// Mulra real-number model

`timescale 1ns/1ps
module mulra_model;

  // Bias chain: I1 = mirror_ratio * pmos_ratio * (i_reference / reference_legs) * (fixed_legs + code + half_leg)
  real reference_ua;
  real reference_legs;
  real pmos_ratio;
  real mirror_ratio;
  real fixed_legs;
  real half_leg;

  // Core gm: gm = gm_ref * (I1 / i1_ref) ^ (gm_slope + gm_bend * ln(I1 / i1_ref))
  real gm_ref_ms;
  real i1_ref_ma;
  real gm_slope;
  real gm_bend;

  // Gain to the mixer gate: A = z_t * gm / (1 + gm * r_deg)
  real z_t_ohm;
  real r_deg_ohm;

  // Noise factor: F = 1 + f_fixed + g_channel / gm
  real f_fixed;
  real g_channel_ms;

  // Bypass network at 2.44 GHz, complex: Lg, the pad's shunt admittance, the on switch with C_BP,
  // the tank with the mixer, and the tank-to-mixer-gate ratio
  real lg_re, lg_im;
  real shunt_re, shunt_im;
  real series_re, series_im;
  real tank_re, tank_im;
  real mixer_re, mixer_im;
  real bypass_nf;
  real bypass_gain_db;

  // Calibration draws
  real offset_sigma_mv;
  real gm_sigma;
  integer draws;
  integer seed;
  integer draw_seed;
  integer noise_seed;

  string  params_file;
  real    drain_nominal_mv [0:31];

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
  logic [4:0] code;
  logic       cmp_clk;
  logic       rep_en;
  logic       done;
  logic       cal_sat;
  logic       bypass = 1'b0;
  logic       pd = 1'b0;
  logic       core_on;
  logic       byp_on;
  logic       bias_on;

  mulra_cal calibration (
    .clk(clk), .rst_n(rst_n), .cmp(cmp), .code(code), .cmp_clk(cmp_clk),
    .rep_en(rep_en), .done(done), .cal_sat(cal_sat), .bypass(bypass), .pd(pd),
    .core_on(core_on), .byp_on(byp_on), .bias_on(bias_on)
  );

  mulra_sense #(.SEED(1)) sense (.code(code), .rep_en(rep_en), .cmp_clk(cmp_clk), .cmp(cmp));

  // 10 MHz calibration clock
  always #50 clk = ~clk;

  function automatic real core_current_ma(input real code_value, input real half);
    return mirror_ratio * pmos_ratio * (reference_ua / reference_legs) * (fixed_legs + code_value + half) * 1.0e-3;
  endfunction

  function automatic real core_gm_ms(input real i1_ma);
    real ratio_log;
    ratio_log = $ln(i1_ma / i1_ref_ma);
    return gm_ref_ms * $exp((gm_slope + gm_bend * ratio_log) * ratio_log);
  endfunction

  function automatic real gain_db(input real gm_ms);
    real gm;
    gm = gm_ms * 1.0e-3;
    return 20.0 * $log10(z_t_ohm * gm / (1.0 + gm * r_deg_ohm));
  endfunction

  function automatic real nf_db(input real gm_ms);
    return 10.0 * $log10(1.0 + f_fixed + g_channel_ms / gm_ms);
  endfunction

  // Complex product and quotient on real and imaginary parts
  task automatic multiply(input real a_re, a_im, b_re, b_im, output real re, im);
    re = a_re * b_re - a_im * b_im;
    im = a_re * b_im + a_im * b_re;
  endtask

  task automatic divide(input real a_re, a_im, b_re, b_im, output real re, im);
    real magnitude;
    magnitude = b_re * b_re + b_im * b_im;
    if (magnitude == 0.0) $fatal(1, "model: division by a zero impedance in the bypass network");
    re = (a_re * b_re + a_im * b_im) / magnitude;
    im = (a_im * b_re - a_re * b_im) / magnitude;
  endtask

  // Bypass gain, input pin to mixer gate: the pad divides the pin's voltage with Lg, the series path
  // divides the pad's voltage with the tank, and the mixer coupling takes its ratio of the tank.
  //   Z_b = Z_ser + Z_t,  Z_p = 1 / (Y_sh + 1 / Z_b)
  //   A = Z_p / (Z_lg + Z_p) * Z_t / Z_b * k_mix
  task automatic bypass_gain(output real gain_db);
    real branch_re, branch_im, pad_re, pad_im, inverse_re, inverse_im;
    real first_re, first_im, second_re, second_im, total_re, total_im;
    branch_re = series_re + tank_re;
    branch_im = series_im + tank_im;
    divide(1.0, 0.0, branch_re, branch_im, inverse_re, inverse_im);
    divide(1.0, 0.0, shunt_re * 1.0e-3 + inverse_re, shunt_im * 1.0e-3 + inverse_im, pad_re, pad_im);
    divide(pad_re, pad_im, lg_re + pad_re, lg_im + pad_im, first_re, first_im);
    divide(tank_re, tank_im, branch_re, branch_im, second_re, second_im);
    multiply(first_re, first_im, second_re, second_im, total_re, total_im);
    multiply(total_re, total_im, mixer_re, mixer_im, total_re, total_im);
    gain_db = 10.0 * $log10(total_re * total_re + total_im * total_im);
  endtask

  // Read the parameter file, one "name value" line each, # for comments
  localparam int SCALARS = 28;

  function automatic string scalar_name(input int item);
    case (item)
      0:  return "reference_ua";
      1:  return "reference_legs";
      2:  return "pmos_ratio";
      3:  return "mirror_ratio";
      4:  return "fixed_legs";
      5:  return "half_leg";
      6:  return "gm_ref_ms";
      7:  return "i1_ref_ma";
      8:  return "gm_slope";
      9:  return "gm_bend";
      10: return "z_t_ohm";
      11: return "r_deg_ohm";
      12: return "f_fixed";
      13: return "g_channel_ms";
      14: return "step_mv";
      15: return "offset_mv";
      16: return "noise_mv";
      17: return "bypass_lg_ohm_re";
      18: return "bypass_lg_ohm_im";
      19: return "bypass_shunt_ms_re";
      20: return "bypass_shunt_ms_im";
      21: return "bypass_series_ohm_re";
      22: return "bypass_series_ohm_im";
      23: return "bypass_tank_ohm_re";
      24: return "bypass_tank_ohm_im";
      25: return "bypass_mixer_re";
      26: return "bypass_mixer_im";
      27: return "bypass_nf_db";
      default: return "";
    endcase
  endfunction

  task automatic read_params(input string file_name);
    integer file;
    integer status;
    integer index;
    integer slot;
    string  name;
    string  line;
    real    value;
    real    scalar [SCALARS];
    bit     seen [SCALARS + 32];

    for (int item = 0; item < SCALARS + 32; item++) seen[item] = 1'b0;
    file = $fopen(file_name, "r");
    if (file == 0) $fatal(1, "model: cannot open parameter file %s", file_name);
    while ($fgets(line, file) > 0) begin
      if (line.len() > 0 && line[0] != "#" && line != "\n") begin
        status = $sscanf(line, "%s %f", name, value);
        if (status != 2) $fatal(1, "model: unreadable line in %s: %s", file_name, line);
        slot = -1;
        for (int item = 0; item < SCALARS; item++) if (name == scalar_name(item)) slot = item;
        if (slot < 0 && $sscanf(name, "drain_mv_%d", index) == 1 && index >= 0 && index < 32) slot = SCALARS + index;
        if (slot < 0) $fatal(1, "model: unknown parameter %s", name);
        if (seen[slot]) $fatal(1, "model: %s given twice", name);
        seen[slot] = 1'b1;
        if (slot < SCALARS) scalar[slot] = value;
        else sense.drain_mv[slot - SCALARS] = value;
      end
    end
    $fclose(file);
    for (int item = 0; item < SCALARS + 32; item++)
      if (!seen[item]) $fatal(1, "model: parameter %0d of %0d missing from %s", item, SCALARS + 32, file_name);

    reference_ua = scalar[0];
    reference_legs = scalar[1];
    pmos_ratio = scalar[2];
    mirror_ratio = scalar[3];
    fixed_legs = scalar[4];
    half_leg = scalar[5];
    gm_ref_ms = scalar[6];
    i1_ref_ma = scalar[7];
    gm_slope = scalar[8];
    gm_bend = scalar[9];
    z_t_ohm = scalar[10];
    r_deg_ohm = scalar[11];
    f_fixed = scalar[12];
    g_channel_ms = scalar[13];
    sense.step_mv = scalar[14];
    sense.offset_mv = scalar[15];
    sense.noise_mv = scalar[16];
    lg_re = scalar[17];
    lg_im = scalar[18];
    shunt_re = scalar[19];
    shunt_im = scalar[20];
    series_re = scalar[21];
    series_im = scalar[22];
    tank_re = scalar[23];
    tank_im = scalar[24];
    mixer_re = scalar[25];
    mixer_im = scalar[26];
    bypass_nf = scalar[27];
  endtask

  // Print the path that the logic's mode outputs select, with its gain
  task automatic mode_row();
    string path;
    real   gain;
    if (!bias_on && (core_on || byp_on)) $fatal(1, "model: core_on or byp_on high with bias_on low");
    if (core_on && byp_on) $fatal(1, "model: core_on and byp_on high together");
    if (!bias_on) path = "powered down";
    else if (core_on) path = "amplifying";
    else if (byp_on) path = "bypass";
    else path = "no RF path";
    if (core_on) gain = gain_db(core_gm_ms(core_current_ma(code, half_leg)));
    else if (byp_on) gain = bypass_gain_db;
    if (bias_on && (core_on || byp_on))
      $display("mode pd %b bypass %b done %b core_on %b byp_on %b bias_on %b code %2d %-13s gain %.3f dB",
               pd, bypass, done, core_on, byp_on, bias_on, code, path, gain);
    else
      $display("mode pd %b bypass %b done %b core_on %b byp_on %b bias_on %b code %2d %s",
               pd, bypass, done, core_on, byp_on, bias_on, code, path);
  endtask

  // Run the logic from reset to done against the sense model
  task automatic calibrate(output integer held, output integer cycles, output logic saturated,
                           input bit show_rows = 1'b0);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    cycles = 0;
    // Look at done just after each rising edge, once its registers have updated
    while (!done && cycles < 100) begin
      @(posedge clk);
      #1 cycles = cycles + 1;
      // Both rows of the search, with the bypass pin as given and flipped
      if (show_rows && cycles == 10) begin
        mode_row();
        bypass = !bypass;
        #1 mode_row();
        bypass = !bypass;
      end
    end
    if (!done) $fatal(1, "model: no done within 100 cycles");
    held = code;
    saturated = cal_sat;
  endtask

  // Print the calibrated figures, and the sweeps on request
  initial begin
    integer held;
    integer cycles;
    logic   saturated;
    real    i1;
    real    gm;
    real    gm_calibrated;

    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "model: no +params=FILE");
    read_params(params_file);
    bypass_gain(bypass_gain_db);
    for (int index = 0; index < 32; index++) drain_nominal_mv[index] = sense.drain_mv[index];
    if ($value$plusargs("noise_seed=%d", noise_seed)) sense.seed = noise_seed;
    noise_seed = sense.seed;

    calibrate(held, cycles, saturated);
    i1 = core_current_ma(held, half_leg);
    gm = core_gm_ms(i1);
    gm_calibrated = gm;
    $display("model_code = %0d", held);
    $display("model_cycles = %0d", cycles);
    $display("model_cal_sat = %0d", saturated);
    $display("model_i1_ma = %.4f", i1);
    $display("model_gm_ms = %.3f", gm);
    $display("model_gain_db = %.4f", gain_db(gm));
    $display("model_nf_db = %.4f", nf_db(gm));
    $display("model_bypass_gain_db = %.4f", bypass_gain_db);
    $display("model_bypass_nf_db = %.4f", bypass_nf);

    // Every row of the mode table after done
    mode_row();
    bypass = 1'b1;
    #1 mode_row();
    pd = 1'b1;
    #1 mode_row();
    bypass = 1'b0;
    #1 mode_row();

    // Power down for 2 us with the clock running, then wake on the held code
    repeat (20) begin
      @(posedge clk);
      #1 if (code != held || !done) $fatal(1, "model: code or done lost in power-down");
    end
    pd = 1'b0;
    repeat (4) @(posedge clk);
    #1 mode_row();
    $display("model_wake_code = %0d", code);
    $display("model_wake_done = %0d", done);

    // Calibrate again with the bypass path on from the reset. Restart the comparator's noise
    // draws first, so that the two searches differ only in the bypass pin.
    sense.seed = noise_seed;
    bypass = 1'b1;
    calibrate(held, cycles, saturated, 1'b1);
    mode_row();
    $display("model_code_in_bypass = %0d", held);
    bypass = 1'b0;

    // Sweep the trim code with the search done
    if ($test$plusargs("sweep_codes")) begin
      $display("code  I1 (mA)  gm (mS)  gain (dB)  NF (dB)");
      for (int code_value = 0; code_value < 32; code_value++) begin
        i1 = core_current_ma(code_value, half_leg);
        gm = core_gm_ms(i1);
        $display("sweep %2d  %7.3f  %7.2f  %9.3f  %7.3f", code_value, i1, gm, gain_db(gm), nf_db(gm));
      end
    end

    // Draw comparator offset and replica gain, then calibrate again
    if ($value$plusargs("draws=%d", draws)) begin
      real code_sum, code_squares, gm_sum, gm_squares, gain_sum, gain_squares;
      real gain_low, gain_high, nf_low, nf_high;
      integer code_low, code_high, saturations;

      if (draws < 2) $fatal(1, "model: at least 2 draws");
      if (!$value$plusargs("seed=%d", draw_seed)) $fatal(1, "model: draws need +seed=N");
      if (!$value$plusargs("offset_sigma_mv=%f", offset_sigma_mv)) $fatal(1, "model: draws need +offset_sigma_mv");
      if (!$value$plusargs("gm_sigma=%f", gm_sigma)) $fatal(1, "model: draws need +gm_sigma");
      seed = draw_seed;
      code_sum = 0; code_squares = 0; gm_sum = 0; gm_squares = 0; gain_sum = 0; gain_squares = 0;
      gain_low = 1e9; gain_high = -1e9; nf_low = 1e9; nf_high = -1e9;
      code_low = 31; code_high = 0; saturations = 0;

      for (int draw = 0; draw < draws; draw++) begin
        real offset;
        real gain_scale;
        real gm_error;
        real gain;
        real noise_figure;
        offset = offset_sigma_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
        gain_scale = 1.0 + gm_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
        sense.offset_mv = offset;
        for (int index = 0; index < 32; index++) sense.drain_mv[index] = gain_scale * drain_nominal_mv[index];
        calibrate(held, cycles, saturated);
        i1 = core_current_ma(held, half_leg);
        gm = core_gm_ms(i1);
        gain = gain_db(gm);
        noise_figure = nf_db(gm);
        gm_error = 100.0 * (gm / gm_calibrated - 1.0);
        $display("draw %4d  offset %7.3f mV  replica gain %6.4f  code %2d  cycles %0d  sat %0d  gain %7.3f dB  NF %6.3f dB",
                 draw, offset, gain_scale, held, cycles, saturated, gain, noise_figure);

        // Accumulate the spread
        code_sum += held; code_squares += held * held;
        gm_sum += gm_error; gm_squares += gm_error * gm_error;
        gain_sum += gain; gain_squares += gain * gain;
        if (held < code_low) code_low = held;
        if (held > code_high) code_high = held;
        if (gain < gain_low) gain_low = gain;
        if (gain > gain_high) gain_high = gain;
        if (noise_figure < nf_low) nf_low = noise_figure;
        if (noise_figure > nf_high) nf_high = noise_figure;
        if (saturated) saturations++;
      end

      $display("draws = %0d", draws);
      $display("draws_code_low = %0d", code_low);
      $display("draws_code_high = %0d", code_high);
      $display("draws_code_mean = %.3f", code_sum / draws);
      $display("draws_code_sigma = %.3f", $sqrt((code_squares - code_sum * code_sum / draws) / (draws - 1)));
      $display("draws_gm_error_mean_pct = %.3f", gm_sum / draws);
      $display("draws_gm_error_sigma_pct = %.3f", $sqrt((gm_squares - gm_sum * gm_sum / draws) / (draws - 1)));
      $display("draws_gain_low_db = %.3f", gain_low);
      $display("draws_gain_high_db = %.3f", gain_high);
      $display("draws_gain_sigma_db = %.4f", $sqrt((gain_squares - gain_sum * gain_sum / draws) / (draws - 1)));
      $display("draws_nf_low_db = %.3f", nf_low);
      $display("draws_nf_high_db = %.3f", nf_high);
      $display("draws_saturated = %0d", saturations);
    end
    $finish;
  end

endmodule
