`timescale 1ns/1ps

module puf_stats;

  `include "cunora_params.svh"
  `include "cunora_equations.svh"

  localparam int MAX_INSTANCES = 64;
  localparam int MAX_BER_INSTANCES = 16384;

  string path;
  int points;
  int checks;
  int count;
  int state;
  int enrol;
  real freq_at [MAX_POINTS];
  real weight_a_at [MAX_POINTS];
  real weight_b_at [MAX_POINTS];
  real comp_a [PAIRS];
  real comp_b [PAIRS];
  real vos;
  real pump_offset;
  real pump_slope;
  real residual;
  bit answers [PAIRS];
  bit masked [PAIRS];
  bit enrolled [MAX_INSTANCES][PAIRS];
  real ber_sum [MAX_POINTS];
  real ber_square [MAX_POINTS];
  real screened_sum [MAX_POINTS];

  function automatic real gauss();
    return $dist_normal(state, 0, 1000000) / 1.0e6;
  endfunction

  // this instance's pump: the nominal mismatch plus its drawn offset and slope
  function automatic real pump_at(int code);
    return pump_mismatch[code] + pump_offset + pump_slope * (code - 8);
  endfunction

  // the controller's binary search, MSB first, with both sources on through each window
  function automatic int trim_search(real offset);
    int trial;
    real vcp;
    trial = 8;
    for (int b = 3; b >= 0; b--) begin
      trial[b] = 1'b1;
      vcp = clamp_vcp(vref_v + pump_at(trial) * icp_a * trim_clk * clk_period_s / cint_f);
      if (vcp - vref_v > offset) trial[b] = 1'b0;
    end
    return trial;
  endfunction

  // one noisy evaluation of a pair: the latch's input after clks of integration
  function automatic real evaluate(int p, int point, real clks);
    real dfdf;
    int n;
    real charge;
    dfdf = comp_a[p] * weight_a_at[point] + comp_b[p] * weight_b_at[point] + flicker_dfdf[point] * gauss();
    n = window_cycles(freq_at[point], clks);
    charge = window_charge(freq_at[point], dfdf, n, residual, edge_charge_c)
             + window_noise(n, jitter_period_s[point]) * gauss();
    return clamp_vcp(vref_v + charge / cint_f) - vref_v - vos;
  endfunction

  initial begin
    real freq;
    real ber;
    real mean;
    real worst;
    real worst_spread;
    real worst_screened;
    real ones;
    real distance;
    real residual_square;
    real level [PAIRS];
    int order [PAIRS];
    int flips;
    int kept;
    int flips_kept;
    int worst_point;
    int masked_total;
    int limit;
    int instance_count;
    int total;
    int n;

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
    require(path, "edge_charge_c", 1);
    require(path, "pump_sigma", 1);
    require(path, "pump_slope_sigma", 1);
    require(path, "latch_offset_v", 1);
    require(path, "latch_sigma_v", 1);
    require(path, "screen_threshold_v", 1);
    require(path, "eval_clk", 1);
    require(path, "trim_clk", 1);
    require(path, "screen_clk", 1);
    require(path, "instances", 1);
    require(path, "ber_instances", 1);
    require(path, "seed", 1);
    require(path, "enrol_point", 1);
    require(path, "pump_mismatch", CODES);

    points = 0;
    while (points < MAX_POINTS && given[name_id("point_temp")][points]) points++;
    require(path, "point_vdd", points);
    require(path, "jitter_period_s", points);
    require(path, "flicker_dfdf", points);
    checks = 0;
    while (checks < MAX_POINTS && given[name_id("check_temp")][checks]) checks++;
    require(path, "check_vdd", checks);
    instance_count = $rtoi(instances);
    total = $rtoi(ber_instances);
    enrol = $rtoi(enrol_point);
    if (points == 0) $fatal(1, "%s: no point_temp records", path);
    if (instance_count < 2 || instance_count > MAX_INSTANCES)
      $fatal(1, "%s: %0d instances, not 2 to %0d", path, instance_count, MAX_INSTANCES);
    if (total < instance_count || total > MAX_BER_INSTANCES)
      $fatal(1, "%s: %0d instances for the error rate, not %0d to %0d", path, total, instance_count,
             MAX_BER_INSTANCES);
    if (enrol < 0 || enrol >= points) $fatal(1, "%s: enrol_point %0d is not a point", path, enrol);
    for (int i = 0; i < points; i++) begin
      if (jitter_period_s[i] < 0.0 || flicker_dfdf[i] < 0.0)
        $fatal(1, "%s: negative noise at point %0d", path, i);
      freq_at[i] = ring_freq(point_temp[i], point_vdd[i]);
      weight_a_at[i] = surface(1, point_temp[i], point_vdd[i]);
      weight_b_at[i] = surface(2, point_temp[i], point_vdd[i]);
      if (freq_at[i] <= 0.0) $fatal(1, "%s: ring frequency %g at point %0d", path, freq_at[i], i);
      ber_sum[i] = 0.0;
      ber_square[i] = 0.0;
      screened_sum[i] = 0.0;
    end
    state = $rtoi(seed);
    freq = freq_at[enrol];
    n = window_cycles(freq, eval_clk);

    // each instance: its pairs, latch offset and pump, the trim found on that pump, its
    // enrolment and screen, then a reading at every point
    limit = PAIRS / 8;
    masked_total = 0;
    ones = 0.0;
    residual_square = 0.0;
    for (int m = 0; m < total; m++) begin
      for (int p = 0; p < PAIRS; p++) begin
        comp_a[p] = gauss();
        comp_b[p] = gauss();
      end
      vos = latch_offset_v + latch_sigma_v * gauss();
      pump_offset = pump_sigma * gauss();
      pump_slope = pump_slope_sigma * gauss();
      residual = pump_at(trim_search(vos));
      residual_square = residual_square + offset_dfdf(freq, n, residual, 0.0, 0.0) ** 2;
      if (m == 0)
        $display("offset_pct = %.6g", 100.0 * offset_dfdf(freq, n, residual, 0.0, 0.0));

      for (int p = 0; p < PAIRS; p++) begin
        answers[p] = evaluate(p, enrol, eval_clk) > 0.0;
        if (m < instance_count) begin
          enrolled[m][p] = answers[p];
          ones = ones + answers[p];
        end
        level[p] = evaluate(p, enrol, screen_clk);
        if (level[p] < 0.0) level[p] = -level[p];
        order[p] = p;
        masked[p] = 1'b0;
      end
      for (int i = 1; i < PAIRS; i++)
        for (int j = i; j > 0 && level[order[j]] < level[order[j - 1]]; j--) begin
          int swap;
          swap = order[j];
          order[j] = order[j - 1];
          order[j - 1] = swap;
        end
      kept = PAIRS;
      for (int i = 0; i < limit && level[order[i]] < screen_threshold_v; i++) begin
        masked[order[i]] = 1'b1;
        masked_total++;
        kept--;
      end

      for (int i = 0; i < points; i++) begin
        flips = 0;
        flips_kept = 0;
        for (int p = 0; p < PAIRS; p++)
          if ((evaluate(p, i, eval_clk) > 0.0) != answers[p]) begin
            flips++;
            if (!masked[p]) flips_kept++;
          end
        ber = 100.0 * flips / PAIRS;
        ber_sum[i] = ber_sum[i] + ber;
        ber_square[i] = ber_square[i] + ber * ber;
        screened_sum[i] = screened_sum[i] + 100.0 * flips_kept / kept;
      end
    end

    distance = 0.0;
    count = 0;
    for (int m = 0; m < instance_count; m++)
      for (int k = m + 1; k < instance_count; k++) begin
        for (int p = 0; p < PAIRS; p++) distance = distance + (enrolled[m][p] != enrolled[k][p]);
        count++;
      end

    // each point: the mean over instances of the share of bits off enrolment, and the standard
    // error of that mean
    worst = -1.0;
    worst_spread = 0.0;
    worst_screened = -1.0;
    worst_point = 0;
    for (int i = 0; i < points; i++) begin
      real spread;
      mean = ber_sum[i] / total;
      spread = (ber_square[i] - total * mean * mean) / (total - 1);
      spread = spread > 0.0 ? $sqrt(spread / total) : 0.0;
      $display("point %0d: temp = %g, vdd = %g, ber = %g, ber_screened = %g", i, point_temp[i], point_vdd[i],
               mean, screened_sum[i] / total);
      $display("spread of point %0d: %g", i, spread);
      if (mean > worst) begin
        worst = mean;
        worst_spread = spread;
        worst_point = i;
      end
      if (screened_sum[i] / total > worst_screened) worst_screened = screened_sum[i] / total;
    end

    for (int i = 0; i < checks; i++)
      $display("f_model_%0d = %.8g", i, ring_freq(check_temp[i], check_vdd[i]));
    $display("ones_pct = %.6g", 100.0 * ones / (instance_count * PAIRS));
    $display("hd_inter_pct = %.6g", 100.0 * distance / (count * PAIRS));
    $display("ber_pct = %.6g", worst);
    $display("ber_spread_pct = %.6g", worst_spread);
    $display("ber_screened_pct = %.6g", worst_screened);
    $display("ber_worst_point = %0d", worst_point);
    $display("masked_pct = %.6g", 100.0 * masked_total / (total * PAIRS));

    // each term of the offset at enrolment
    $display("offset_residual_pct = %.6g", 100.0 * $sqrt(residual_square / total));
    $display("offset_edge_pct = %.6g", 100.0 * offset_dfdf(freq, n, 0.0, 0.0, edge_charge_c));
    $display("offset_latch_pct = %.6g", 100.0 * offset_dfdf(freq, n, 0.0, latch_offset_v, 0.0));
    $display("offset_latch_sigma_pct = %.6g", 100.0 * offset_dfdf(freq, n, 0.0, latch_sigma_v, 0.0));
    $finish;
  end

endmodule
