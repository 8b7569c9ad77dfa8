`timescale 1ns/1ps

module cunora_model_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b0;
  logic start = 1'b0;
  logic dec;
  logic [63:0] en_pair;
  logic [5:0] sel;
  logic trim_mode, pfd_en, cp_rst, latch_clk, ready, resp, resp_valid, done;
  logic [3:0] cp_trim;
  logic [63:0] response;
  logic [63:0] expected;
  logic [3:0] code;
  int bits;

  always #10 clk = ~clk;

  ctrl #(.T_WAKE(20)) dut (.*);
  cunora_model analog (.*);

  always @(posedge clk)
    if (resp_valid) begin
      response[bits] = resp;
      bits++;
    end

  always @(negedge trim_mode) code = cp_trim;

  initial begin
    if (!$value$plusargs("expect=%h", expected)) $fatal(1, "no +expect=PATTERN given");
    bits = 0;
    #45 rst_n = 1'b1;
    wait (ready);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait (done);
    @(posedge clk) #1;
    $display("code = %0d", code);
    $display("response = %h", response);
    $display("errors = %0d", $countones(response ^ expected) + (bits != 64));
    $finish;
  end

  initial begin
    #2ms $fatal(1, "no done");
  end
endmodule
