`timescale 1ns/1ps

module cunora_offset;

  `include "cunora_params.svh"
  `include "cunora_equations.svh"

  string path;
  int code;
  int n;
  real dfdf;

  initial begin
    path = plusarg_path();
    read_params(path);
    require(path, "clk_period_s", 1);
    require(path, "icp_a", 1);
    require(path, "cint_f", 1);
    require(path, "reset_pulse_s", 1);
    require(path, "start_cycles", 1);
    require(path, "ring_freq_hz", 1);
    require(path, "latch_offset_v", 1);
    require(path, "eval_clk", 1);
    require(path, "trim_code", 1);
    require(path, "pump_mismatch", CODES);
    code = $rtoi(trim_code);
    if (code < 0 || code >= CODES) $fatal(1, "%s: trim code %0d", path, code);
    n = window_cycles(ring_freq_hz, eval_clk);
    // the switch-edge charge is left at zero where the file does not give it
    dfdf = offset_dfdf(ring_freq_hz, n, pump_mismatch[code], latch_offset_v, edge_charge_c);
    $display("edge_charge_given = %0d", given[name_id("edge_charge_c")][0]);
    $display("window_cycles = %0d", n);
    $display("offset_pct = %.6g", 100.0 * (dfdf < 0.0 ? -dfdf : dfdf));
    $finish;
  end

endmodule
