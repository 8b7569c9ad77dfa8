`timescale 1ns/1ps

module puf_stats;

  `include "cunora_params.svh"
  `include "cunora_equations.svh"

  localparam int MAX_INSTANCES = 64;

  string path;
  int points;
  int checks;
  int count;
  int state;
  int enrol;
  real comp_a [MAX_INSTANCES][PAIRS];
  real comp_b [MAX_INSTANCES][PAIRS];
  real vos [MAX_INSTANCES];
  real residual [MAX_INSTANCES];
  int code [MAX_INSTANCES];
  bit enrolled [MAX_INSTANCES][PAIRS];
  bit masked [MAX_INSTANCES][PAIRS];

  function automatic real gauss();
    return $dist_normal(state, 0, 1000000) / 1.0e6;
  endfunction

  // the controller's binary search, MSB first, with both sources on through each window
  function automatic int trim_search(real offset);
    int trial;
    real vcp;
    trial = 8;
    for (int b = 3; b >= 0; b--) begin
      trial[b] = 1'b1;
      vcp = clamp_vcp(vref_v + pump_mismatch[trial] * icp_a * trim_clk * clk_period_s / cint_f);
      if (vcp - vref_v > offset) trial[b] = 1'b0;
    end
    return trial;
  endfunction

  // one noisy evaluation of a pair: the latch's input after clks of integration
  function automatic real evaluate(int m, int p, real temp, real vdd, real clks);
    real freq;
    real dfdf;
    int n;
    real charge;
    freq = ring_freq(temp, vdd);
    dfdf = pair_drift(comp_a[m][p], comp_b[m][p], temp, vdd);
    n = window_cycles(freq, clks);
    charge = window_charge(freq, dfdf, n, residual[m]) + window_noise(n) * gauss();
    return clamp_vcp(vref_v + charge / cint_f) - vref_v - vos[m];
  endfunction

  initial begin
    real freq;
    real worst;
    real worst_screened;
    real ber;
    real ber_screened;
    real ones;
    real distance;
    real level [PAIRS];
    int order [PAIRS];
    int flips;
    int kept;
    int flips_kept;
    int worst_point;
    int masked_total;
    int limit;
    int instance_count;

    path = plusarg_path();
    read_params(path);
    require(path, "freq_coef", BASIS);
    require(path, "weight_a_coef", BASIS);
    require(path, "weight_b_coef", BASIS);
    require(path, "clk_period_s", 1);
    require(path, "vdd_v", 1);
    require(path, "vref_v", 1);
    require(path, "icp_a", 1);
    require(path, "cint_f", 1);
    require(path, "reset_pulse_s", 1);
    require(path, "start_cycles", 1);
    require(path, "latch_offset_v", 1);
    require(path, "latch_sigma_v", 1);
    require(path, "jitter_period_s", 1);
    require(path, "screen_threshold_v", 1);
    require(path, "eval_clk", 1);
    require(path, "trim_clk", 1);
    require(path, "screen_clk", 1);
    require(path, "instances", 1);
    require(path, "seed", 1);
    require(path, "enrol_point", 1);
    require(path, "pump_mismatch", CODES);

    points = 0;
    while (points < MAX_POINTS && given[name_id("point_temp")][points]) points++;
    require(path, "point_vdd", points);
    checks = 0;
    while (checks < MAX_POINTS && given[name_id("check_temp")][checks]) checks++;
    require(path, "check_vdd", checks);
    instance_count = $rtoi(instances);
    enrol = $rtoi(enrol_point);
    if (points == 0) $fatal(1, "%s: no point_temp records", path);
    if (instance_count < 2 || instance_count > MAX_INSTANCES)
      $fatal(1, "%s: %0d instances, not 2 to %0d", path, instance_count, MAX_INSTANCES);
    if (enrol < 0 || enrol >= points) $fatal(1, "%s: enrol_point %0d is not a point", path, enrol);
    state = $rtoi(seed);

    // instances: two mismatch components a pair, one latch offset, one trim
    freq = ring_freq(point_temp[enrol], point_vdd[enrol]);
    for (int m = 0; m < instance_count; m++) begin
      for (int p = 0; p < PAIRS; p++) begin
        comp_a[m][p] = gauss();
        comp_b[m][p] = gauss();
      end
      vos[m] = latch_offset_v + latch_sigma_v * gauss();
      code[m] = trim_search(vos[m]);
      residual[m] = pump_mismatch[code[m]];
    end

    // enrolment, and the screening window's smallest levels masked
    limit = PAIRS / 8;
    masked_total = 0;
    ones = 0.0;
    for (int m = 0; m < instance_count; m++) begin
      for (int p = 0; p < PAIRS; p++) begin
        enrolled[m][p] = evaluate(m, p, point_temp[enrol], point_vdd[enrol], eval_clk) > 0.0;
        ones = ones + enrolled[m][p];
        level[p] = evaluate(m, p, point_temp[enrol], point_vdd[enrol], screen_clk);
        if (level[p] < 0.0) level[p] = -level[p];
        order[p] = p;
        masked[m][p] = 1'b0;
      end
      for (int i = 1; i < PAIRS; i++)
        for (int j = i; j > 0 && level[order[j]] < level[order[j - 1]]; j--) begin
          int swap;
          swap = order[j];
          order[j] = order[j - 1];
          order[j - 1] = swap;
        end
      for (int i = 0; i < limit && level[order[i]] < screen_threshold_v; i++) begin
        masked[m][order[i]] = 1'b1;
        masked_total++;
      end
    end

    distance = 0.0;
    count = 0;
    for (int m = 0; m < instance_count; m++)
      for (int k = m + 1; k < instance_count; k++) begin
        for (int p = 0; p < PAIRS; p++) distance = distance + (enrolled[m][p] != enrolled[k][p]);
        count++;
      end

    // each point: the mean over instances of the share of bits off enrolment
    worst = -1.0;
    worst_screened = -1.0;
    worst_point = 0;
    for (int i = 0; i < points; i++) begin
      ber = 0.0;
      ber_screened = 0.0;
      for (int m = 0; m < instance_count; m++) begin
        flips = 0;
        kept = 0;
        flips_kept = 0;
        for (int p = 0; p < PAIRS; p++) begin
          bit answer;
          answer = evaluate(m, p, point_temp[i], point_vdd[i], eval_clk) > 0.0;
          flips = flips + (answer != enrolled[m][p]);
          if (!masked[m][p]) begin
            kept++;
            flips_kept = flips_kept + (answer != enrolled[m][p]);
          end
        end
        ber = ber + 100.0 * flips / PAIRS;
        ber_screened = ber_screened + 100.0 * flips_kept / kept;
      end
      ber = ber / instance_count;
      ber_screened = ber_screened / instance_count;
      $display("point %0d: temp = %g, vdd = %g, ber = %g, ber_screened = %g", i, point_temp[i],
               point_vdd[i], ber, ber_screened);
      if (ber > worst) begin
        worst = ber;
        worst_point = i;
      end
      if (ber_screened > worst_screened) worst_screened = ber_screened;
    end

    for (int i = 0; i < checks; i++)
      $display("f_model_%0d = %.8g", i, ring_freq(check_temp[i], check_vdd[i]));
    $display("ones_pct = %.6g", 100.0 * ones / (instance_count * PAIRS));
    $display("hd_inter_pct = %.6g", 100.0 * distance / (count * PAIRS));
    $display("ber_pct = %.6g", worst);
    $display("ber_screened_pct = %.6g", worst_screened);
    $display("ber_worst_point = %0d", worst_point);
    $display("masked_pct = %.6g", 100.0 * masked_total / (instance_count * PAIRS));
    $display("offset_pct = %.6g", 100.0 * offset_dfdf(freq, window_cycles(freq, eval_clk),
                                                        residual[0], 0.0));
    $finish;
  end

endmodule
