`timescale 1ns/1ps

module cunora_model (
  input              clk,
  input        [63:0] en_pair,
  input        [5:0]  sel,
  input              trim_mode,
  input              pfd_en,
  input        [3:0]  cp_trim,
  input              cp_rst,
  input              latch_clk,
  output logic       dec
);

  `include "cunora_params.svh"

  real vcp;
  real cycles;
  string path;

  initial begin
    path = plusarg_path();
    read_params(path);
    require(path, "clk_period_s", 1);
    require(path, "vdd_v", 1);
    require(path, "vref_v", 1);
    require(path, "icp_a", 1);
    require(path, "cint_f", 1);
    require(path, "reset_pulse_s", 1);
    require(path, "start_cycles", 1);
    require(path, "ring_freq_hz", 1);
    require(path, "latch_offset_v", 1);
    require(path, "pump_mismatch", CODES);
    require(path, "pair_dfdf", PAIRS);
    vcp = vref_v;
    cycles = 0.0;
    dec = 1'b0;
  end

  // charge of one ring cycle k after the start, with the pump's residual
  // mismatch conducting through both sources for the pfd's reset pulse
  function automatic real cycle_charge(real dfdf, real k, real mismatch);
    real period_a;
    real period_b;
    real lead;
    period_a = 1.0 / (ring_freq_hz * (1.0 + dfdf / 2.0));
    period_b = 1.0 / (ring_freq_hz * (1.0 - dfdf / 2.0));
    lead = (start_cycles + k) * (period_b - period_a);
    if (lead > period_a) lead = period_a;
    if (lead < -period_a) lead = -period_a;
    return icp_a * lead + mismatch * icp_a * reset_pulse_s;
  endfunction

  // integration, one clk at a time while the selected pair runs into the pfd; in trim
  // the pfd holds both flip-flops set from the ring's first edges to the window's end,
  // after the ring has stopped
  logic held = 1'b0;

  always @(posedge clk) begin
    real charge;
    real first;
    charge = 0.0;
    if (cp_rst) begin
      vcp = vref_v;
      cycles = 0.0;
      held = 1'b0;
    end else if (!pfd_en) begin
      held = 1'b0;
    end else if (en_pair[sel] || (trim_mode && held)) begin
      held = trim_mode;
      first = cycles;
      cycles = cycles + ring_freq_hz * clk_period_s;
      // in trim the pfd holds both sources on, so the pump's dc mismatch flows all clk
      if (trim_mode) begin
        charge = pump_mismatch[cp_trim] * icp_a * clk_period_s;
      end else begin
        for (int k = $rtoi($ceil(first)); k < cycles; k++)
          charge = charge + cycle_charge(pair_dfdf[sel], k, pump_mismatch[cp_trim]);
      end
      vcp = vcp + charge / cint_f;
      if (vcp > vdd_v) vcp = vdd_v;
      if (vcp < 0.0) vcp = 0.0;
    end
  end

  // latch
  always @(posedge latch_clk)
    dec <= #1 (vcp - vref_v > latch_offset_v);

endmodule
