`timescale 1ns/1ps

module logic_tb;

  localparam int T_WAKE = 32;
  localparam int N_TRIM = 16;
  localparam int N_EVAL = 64;
  localparam int N_CLEAR = 4;
  localparam int RING_TRIM = 4;
  localparam int RELEASE_CLOCKS = 2;
  localparam int PD_PAIR = 37;

  logic        clk = 1'b0;
  logic        clk_on = 1'b0;
  logic        rst_n, pd, start;
  logic        dec;
  logic [63:0] en_pair;
  logic [5:0]  sel;
  logic        trim_mode, pfd_en, cp_rst, latch_clk;
  logic [3:0]  cp_trim;
  logic        ready, resp, resp_valid, done;

  logic [3:0]  expect_code;
  logic [63:0] expect_resp;

  int failures = 0;
  int reset_unknowns = 0;

  ctrl #(.T_WAKE(T_WAKE), .N_TRIM(N_TRIM), .N_EVAL(N_EVAL), .N_CLEAR(N_CLEAR),
        .RING_TRIM(RING_TRIM)) dut (
    .clk, .rst_n, .pd, .start, .dec, .en_pair, .sel, .trim_mode, .pfd_en, .cp_trim,
    .cp_rst, .latch_clk, .ready, .resp, .resp_valid, .done
  );

  cunora_model analog (
    .clk, .en_pair, .sel, .trim_mode, .pfd_en, .cp_trim, .cp_rst, .latch_clk, .dec
  );

  // 50 MHz clock, stoppable low
  always #10 if (clk_on) clk = ~clk;

  task automatic check(input bit condition, input string name);
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t", name, $realtime);
    end
  endtask

  function automatic logic [81:0] outputs();
    return {en_pair, sel, trim_mode, pfd_en, cp_trim, cp_rst, latch_clk, ready, resp,
            resp_valid, done};
  endfunction

  function automatic int unknown_bits();
    logic [81:0] value = outputs();
    int count = 0;
    for (int i = 0; i < 82; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  // reset test sample: every output bit that is X or Z counts
  task automatic reset_sample(input string name);
    int count = unknown_bits();
    if (count != 0) $display("UNKNOWN %0d output bits %s at %0t", count, name, $realtime);
    reset_unknowns += count;
  endtask

  // reset values: every output 0 except cp_rst
  function automatic bit in_reset_state();
    return en_pair === 64'd0 && sel === 6'd0 && trim_mode === 1'b0 && pfd_en === 1'b0 &&
           cp_trim === 4'd0 && cp_rst === 1'b1 && latch_clk === 1'b0 && ready === 1'b0 &&
           resp === 1'b0 && resp_valid === 1'b0 && done === 1'b0;
  endfunction

  // sequence monitor
  logic        monitor_on = 1'b0;
  logic        have_previous = 1'b0;
  logic [63:0] last_en_pair;
  logic [5:0]  last_sel;
  logic [3:0]  last_cp_trim;
  logic        last_trim_mode, last_pfd_en, last_cp_rst;
  int          clear_length = 0;
  int          ring_length = 0;
  int          window_length = 0;
  int          sequence_errors = 0;

  task automatic sequence_error(input string name);
    sequence_errors++;
    if (sequence_errors <= 10) $display("SEQUENCE %s at %0t", name, $realtime);
  endtask

  always @(posedge clk) begin
    #1;
    if (monitor_on && rst_n && !pd) begin
      if (unknown_bits() != 0) sequence_error("output X or Z while running");
      if (en_pair != 64'd0 && en_pair != (64'd1 << sel)) sequence_error("en_pair not one-hot on sel");
      if (trim_mode && sel != 6'd0) sequence_error("sel not 0 in trim");
      if (latch_clk && (pfd_en || en_pair != 64'd0 || cp_rst))
        sequence_error("latch strobed with rings, pfd_en or cp_rst on");

      if (have_previous) begin
        if ((sel != last_sel || trim_mode != last_trim_mode || cp_trim != last_cp_trim) &&
            (last_pfd_en || pfd_en || !cp_rst || en_pair != 64'd0))
          sequence_error("sel, trim_mode or cp_trim moved outside the pump reset");
        if (last_en_pair == 64'd0 && en_pair != 64'd0 && !(last_pfd_en && !last_cp_rst && pfd_en))
          sequence_error("rings started before pfd_en");
        // in eval the rings stop with pfd_en, in trim after RING_TRIM clk inside the window
        if (last_en_pair != 64'd0 && en_pair == 64'd0) begin
          if (last_trim_mode ? !(last_pfd_en && pfd_en) : !(last_pfd_en && !pfd_en))
            sequence_error("rings not stopped with pfd_en in eval or inside the window in trim");
          if (ring_length != (last_trim_mode ? RING_TRIM : N_EVAL))
            sequence_error($sformatf("rings on for %0d clk", ring_length));
        end
        if (last_pfd_en && !pfd_en && window_length != (last_trim_mode ? N_TRIM : N_EVAL))
          sequence_error($sformatf("window of %0d clk", window_length));
        if (!last_pfd_en && pfd_en && (clear_length < N_CLEAR || cp_rst || en_pair != 64'd0))
          sequence_error("pfd_en raised before the pump reset ended");
      end

      clear_length = cp_rst ? clear_length + 1 : 0;
      ring_length = (en_pair != 64'd0) ? ring_length + 1 : 0;
      window_length = (pfd_en && (en_pair != 64'd0 || window_length > 0)) ? window_length + 1 : 0;
      last_en_pair = en_pair;
      last_sel = sel;
      last_cp_trim = cp_trim;
      last_trim_mode = trim_mode;
      last_pfd_en = pfd_en;
      last_cp_rst = cp_rst;
      have_previous = 1'b1;
    end else begin
      have_previous = 1'b0;
      clear_length = 0;
      ring_length = 0;
      window_length = 0;
    end
  end

  always @(posedge pd or negedge rst_n) have_previous = 1'b0;

  // helpers
  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
    #2;
  endtask

  task automatic stop_clock();
    @(negedge clk);
    clk_on = 1'b0;
    #3;
  endtask

  task automatic restart_clock();
    #5;
    clk_on = 1'b1;
  endtask

  int clock_edges = 0;
  always @(posedge clk) clock_edges++;

  task automatic wake(input string name);
    int base = clock_edges;
    while (ready !== 1'b1 && clock_edges - base < 4 * T_WAKE) begin
      @(posedge clk);
      #1;
    end
    check(clock_edges - base == T_WAKE + RELEASE_CLOCKS,
          $sformatf("%s: ready after %0d clk edges (got %0d)", name, T_WAKE + RELEASE_CLOCKS,
                    clock_edges - base));
  endtask

  // one start: trim, 64 pairs, done; stops early at stop_pair if it is 0 to 63
  task automatic evaluate(input string name, input int stop_pair = -1);
    logic [63:0] received = 64'd0;
    int          strobes = 0;
    int          trim_steps = 0;
    int          cycles = 0;
    logic [3:0]  code_found = 4'hx;
    logic        was_trim = 1'b0;

    @(negedge clk);
    start = 1'b1;
    @(posedge clk);
    #1;
    start = 1'b0;
    check(done === 1'b0 && trim_mode === 1'b1, {name, ": start clears done and enters trim"});
    check(cp_trim === 4'b1000, {name, ": trim starts at mid-scale"});

    while (!(done === 1'b1 && resp_valid === 1'b0) && cycles < 6000) begin
      if (stop_pair >= 0 && sel == 6'(stop_pair) && en_pair != 64'd0 && !trim_mode) break;
      if (was_trim && !trim_mode) code_found = cp_trim;
      was_trim = trim_mode;
      if (latch_clk && trim_mode) trim_steps++;
      if (resp_valid) begin
        if (strobes < 64) received[strobes] = resp;
        strobes++;
      end
      @(posedge clk);
      #1;
      cycles++;
    end

    check(trim_steps == 4, {name, $sformatf(": four trim steps (got %0d)", trim_steps)});
    check(code_found === expect_code,
          {name, $sformatf(": trim code %0d (got %0d)", expect_code, code_found)});
    if (stop_pair >= 0) begin
      check(strobes == stop_pair, {name, $sformatf(": %0d bits before pd (got %0d)", stop_pair,
                                                   strobes)});
      for (int k = 0; k < stop_pair; k++)
        check(received[k] === expect_resp[k], {name, $sformatf(": bit %0d", k)});
      return;
    end

    check(strobes == 64, {name, $sformatf(": resp_valid count 64 (got %0d)", strobes)});
    check(received === expect_resp,
          {name, $sformatf(": response %h (got %h)", expect_resp, received)});
    check(done === 1'b1, {name, ": done"});

    clocks(20);
    check(done === 1'b1 && ready === 1'b1 && cp_trim === expect_code && en_pair === 64'd0 &&
          pfd_en === 1'b0 && resp_valid === 1'b0, {name, ": done and code held while idle"});
  endtask

  string expect_text;

  initial begin
    $timeformat(-9, 1, " ns", 1);
    if ($test$plusargs("wave")) begin
      $dumpfile("logic_tb.vcd");
      $dumpvars(0, logic_tb);
    end
    if (!$value$plusargs("expect_code=%d", expect_code) ||
        !$value$plusargs("expect_resp=%h", expect_resp)) begin
      $display("ERROR expected trim code and response not given (+expect_code, +expect_resp)");
      $finish_and_return(2);
    end

    // reset by pd, clk held low
    pd = 1'b1;
    rst_n = 1'b1;
    start = 1'b0;
    #5;
    reset_sample("after pd with clk held low");
    check(in_reset_state(), "pd with clk held: reset values");

    // reset by rst_n, clk running
    pd = 1'b0;
    rst_n = 1'b0;
    restart_clock();
    clocks(3);
    reset_sample("after rst_n with clk running");
    check(in_reset_state(), "rst_n with clk running: reset values");

    // wake
    @(negedge clk);
    rst_n = 1'b1;
    monitor_on = 1'b1;
    wake("first wake");

    // full response
    evaluate("first response");

    // pd in mid-evaluation, clk stopped
    evaluate("before pd", PD_PAIR);
    clocks(N_EVAL / 2);
    stop_clock();
    check(en_pair[PD_PAIR] === 1'b1 && pfd_en === 1'b1, "pair integrating before pd");
    pd = 1'b1;
    #0.5;
    reset_sample("at once after pd in mid-evaluation");
    check(en_pair === 64'd0 && pfd_en === 1'b0 && latch_clk === 1'b0,
          "pd with clk stopped: rings, pfd and latch off at once");
    check(in_reset_state(), "pd with clk stopped: state cleared");
    for (int i = 0; i < 10; i++) begin
      #100;
      reset_sample("while pd is held");
    end
    check(in_reset_state(), "pd held: outputs stay in reset");
    pd = 1'b0;
    #50;
    reset_sample("pd released, clk still stopped");
    check(in_reset_state(), "pd released, clk still stopped: no change");

    // clean wake and a second full response
    restart_clock();
    wake("wake after pd");
    evaluate("second response");

    check(sequence_errors == 0, $sformatf("sequence monitor (%0d errors)", sequence_errors));

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  initial begin
    #3ms;
    $display("ERROR timeout");
    $finish_and_return(2);
  end

endmodule
