`timescale 1ns/1ps

// d_cosim takes each vector leftmost bit first and the output ports one after
// another, so the instance lists clk rst_n pd start dec, then en0 ... en63,
// s5 ... s0, trim_mode pfd_en t3 ... t0 cp_rst latch_clk ready resp
// resp_valid done. The Icarus shim carries at most 32 bits a port, so the
// outputs are split in three vectors instead of one.
module ctrl_cosim (
  input  logic [4:0]  in,
  output logic [31:0] en_low,
  output logic [31:0] en_high,
  output logic [17:0] status
);

  logic [63:0] en_pair;
  logic [5:0]  sel;
  logic [3:0]  cp_trim;
  logic        trim_mode, pfd_en, cp_rst, latch_clk;
  logic        ready, resp, resp_valid, done;

  ctrl core (
    .clk        (in[4]),
    .rst_n      (in[3]),
    .pd         (in[2]),
    .start      (in[1]),
    .dec        (in[0]),
    .en_pair    (en_pair),
    .sel        (sel),
    .trim_mode  (trim_mode),
    .pfd_en     (pfd_en),
    .cp_trim    (cp_trim),
    .cp_rst     (cp_rst),
    .latch_clk  (latch_clk),
    .ready      (ready),
    .resp       (resp),
    .resp_valid (resp_valid),
    .done       (done)
  );

  // en0 leftmost
  always_comb
    for (int k = 0; k < 32; k++) begin
      en_low[31 - k]  = en_pair[k];
      en_high[31 - k] = en_pair[32 + k];
    end

  assign status = {sel, trim_mode, pfd_en, cp_trim, cp_rst, latch_clk,
                   ready, resp, resp_valid, done};

endmodule
