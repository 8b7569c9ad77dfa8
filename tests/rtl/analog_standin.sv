`timescale 1ns/1ps

// A window that breaks the sequence (pair not on its own address, wrong length)
// gets the wrong answer and a protocol error, so the testbench cannot pass on
// the response alone.
module analog_standin #(
  parameter int N_TRIM = 16,
  parameter int N_EVAL = 64
) (
  input  logic        clk,
  input  logic [63:0] en_pair,
  input  logic [5:0]  sel,
  input  logic        trim_mode,
  input  logic        pfd_en,
  input  logic [3:0]  cp_trim,
  input  logic        cp_rst,
  input  logic        latch_clk,
  input  logic [3:0]  trim_code,
  input  logic [63:0] pattern,
  output logic        dec,
  output int          protocol_errors
);

  int         window;
  logic       window_bad;
  logic [3:0] window_code;
  logic       window_trim;

  initial begin
    dec = 1'b0;
    protocol_errors = 0;
    window = 0;
    window_bad = 1'b0;
  end

  // integration window: while the selected pair runs into the enabled pfd, and in
  // trim also while the pfd holds its flip-flops set after the ring has stopped
  logic held;
  initial held = 1'b0;

  always @(posedge clk) begin
    if (cp_rst) begin
      window <= 0;
      window_bad <= 1'b0;
      held <= 1'b0;
    end else if (pfd_en && (en_pair != 64'd0 || (trim_mode && held))) begin
      window <= window + 1;
      window_code <= cp_trim;
      window_trim <= trim_mode;
      held <= trim_mode;
      if (en_pair != 64'd0 && (en_pair != (64'd1 << sel) || (trim_mode && sel != 6'd0)))
        window_bad <= 1'b1;
    end else if (!pfd_en) begin
      held <= 1'b0;
    end
  end

  // latch decision
  always @(posedge latch_clk) begin
    logic answer;
    answer = window_trim ? (window_code > trim_code) : pattern[sel];
    if (window_bad || window != (window_trim ? N_TRIM : N_EVAL) || window_trim != trim_mode) begin
      protocol_errors <= protocol_errors + 1;
      dec <= #1 ~answer;
    end else begin
      dec <= #1 answer;
    end
  end

endmodule
