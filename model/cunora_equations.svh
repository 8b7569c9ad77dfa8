// t is (T - 25 C) / 100 C and v is VDD - 1.8 V; term 4*j + i is t**i * v**j
// of the frequency (0) or of mismatch component a (1) or b (2)
function automatic real surface(int which, real temp, real vdd);
  real coef;
  real t;
  real v;
  real sum;
  t = (temp - 25.0) / 100.0;
  v = vdd - 1.8;
  sum = 0.0;
  for (int j = 0; j < 3; j++)
    for (int i = 0; i < 4; i++) begin
      case (which)
        0: coef = freq_coef[4 * j + i];
        1: coef = weight_a_coef[4 * j + i];
        default: coef = weight_b_coef[4 * j + i];
      endcase
      sum = sum + coef * (t ** i) * (v ** j);
    end
  return sum;
endfunction

// ring frequency at a point, and a pair's df/f from its two mismatch components
function automatic real ring_freq(real temp, real vdd);
  return surface(0, temp, vdd);
endfunction

function automatic real pair_drift(real comp_a, real comp_b, real temp, real vdd);
  return comp_a * surface(1, temp, vdd) + comp_b * surface(2, temp, vdd);
endfunction

// ring a's cycles in a window of clk periods
function automatic int window_cycles(real freq, real clks);
  return $rtoi($floor(freq * clks * clk_period_s));
endfunction

// Net pump charge over n cycles of the pfd with rings started together: the
// phase lead of ring a grows by the period difference each cycle from a start
// offset of start_cycles periods, both sources conduct for the reset pulse each
// cycle, so the residual mismatch adds n * mismatch * icp * reset, and the
// switch edges move edge charge a cycle.
function automatic real window_charge(real freq, real dfdf, int n, real mismatch, real switched);
  real period_a;
  real period_b;
  real step;
  period_a = 1.0 / (freq * (1.0 + dfdf / 2.0));
  period_b = 1.0 / (freq * (1.0 - dfdf / 2.0));
  step = period_b - period_a;
  return icp_a * step * (n * start_cycles + n * (n - 1) / 2.0) + n * mismatch * icp_a * reset_pulse_s
         + n * switched;
endfunction

// rms charge of the accumulated jitter of both rings: a random walk of
// sqrt(2) period jitters a cycle, summed over n cycles
function automatic real window_noise(int n, real jitter);
  return icp_a * $sqrt(2.0) * jitter * $sqrt((n - 1) * n * (2.0 * n - 1) / 6.0);
endfunction

function automatic real clamp_vcp(real volts);
  if (volts > vdd_v) return vdd_v;
  if (volts < 0.0) return 0.0;
  return volts;
endfunction

// the df/f at which the decision turns, as a share of ring frequency
function automatic real offset_dfdf(real freq, int n, real mismatch, real latch_offset, real switched);
  real step;
  step = (latch_offset * cint_f - n * mismatch * icp_a * reset_pulse_s - n * switched)
         / (icp_a * (n * start_cycles + n * (n - 1) / 2.0));
  return step * freq;
endfunction
