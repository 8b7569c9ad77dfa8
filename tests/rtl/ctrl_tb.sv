`timescale 1ns/1ps

module ctrl_tb;

  localparam int T_WAKE = 32;
  localparam int N_TRIM = 16;
  localparam int N_EVAL = 64;
  localparam int N_CLEAR = 4;
  localparam int RING_TRIM = 4;
  localparam int RELEASE_CLOCKS = 2;

  logic        clk = 1'b0;
  logic        clk_on = 1'b0;
  logic        rst_n, pd, start;
  logic        dec;
  logic [63:0] en_pair;
  logic [5:0]  sel;
  logic        trim_mode, pfd_en, cp_rst, latch_clk;
  logic [3:0]  cp_trim;
  logic        ready, resp, resp_valid, done;

  logic [3:0]  trim_code = 4'd10;
  logic [63:0] pattern = 64'hC3A5_0F96_5A3C_E718;
  int          protocol_errors;

  int passed = 0;
  int failed = 0;

  ctrl #(.T_WAKE(T_WAKE), .N_TRIM(N_TRIM), .N_EVAL(N_EVAL), .N_CLEAR(N_CLEAR),
        .RING_TRIM(RING_TRIM)) dut (
    .clk, .rst_n, .pd, .start, .dec, .en_pair, .sel, .trim_mode, .pfd_en, .cp_trim,
    .cp_rst, .latch_clk, .ready, .resp, .resp_valid, .done
  );

  analog_standin #(.N_TRIM(N_TRIM), .N_EVAL(N_EVAL)) analog (
    .clk, .en_pair, .sel, .trim_mode, .pfd_en, .cp_trim, .cp_rst, .latch_clk,
    .trim_code, .pattern, .dec, .protocol_errors
  );

  // 50 MHz clock, stoppable low
  always #10 if (clk_on) clk = ~clk;

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0t", name, $realtime);
    end
  endtask

  function automatic logic [81:0] outputs();
    return {en_pair, sel, trim_mode, pfd_en, cp_trim, cp_rst, latch_clk, ready, resp,
            resp_valid, done};
  endfunction

  function automatic bit all_known();
    logic [81:0] value = outputs();
    for (int i = 0; i < 82; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) return 0;
    return 1;
  endfunction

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
  int          unknown_errors = 0;
  int          order_errors = 0;
  int          select_errors = 0;
  int          start_errors = 0;
  int          stop_errors = 0;
  int          arm_errors = 0;
  int          length_errors = 0;
  int          strobe_errors = 0;

  always @(posedge clk) begin
    #1;
    if (monitor_on && rst_n && !pd) begin
      if (!all_known()) unknown_errors++;
      if (en_pair != 64'd0 && en_pair != (64'd1 << sel)) order_errors++;
      if (trim_mode && sel != 6'd0) order_errors++;
      if (latch_clk && (pfd_en || en_pair != 64'd0 || cp_rst)) strobe_errors++;

      if (have_previous) begin
        if ((sel != last_sel || trim_mode != last_trim_mode || cp_trim != last_cp_trim) &&
            (last_pfd_en || pfd_en || !cp_rst || en_pair != 64'd0))
          select_errors++;
        if (last_en_pair == 64'd0 && en_pair != 64'd0 && !(last_pfd_en && !last_cp_rst && pfd_en))
          start_errors++;
        // in eval the rings stop with pfd_en, in trim after RING_TRIM clk inside the window
        if (last_en_pair != 64'd0 && en_pair == 64'd0) begin
          if (last_trim_mode ? !(last_pfd_en && pfd_en) : !(last_pfd_en && !pfd_en)) stop_errors++;
          if (ring_length != (last_trim_mode ? RING_TRIM : N_EVAL)) length_errors++;
        end
        if (last_pfd_en && !pfd_en && window_length != (last_trim_mode ? N_TRIM : N_EVAL))
          length_errors++;
        if (!last_pfd_en && pfd_en && (clear_length < N_CLEAR || cp_rst || en_pair != 64'd0))
          arm_errors++;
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

  // a reset between two edges starts the monitor afresh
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

  // clk edges from now until ready
  int clock_edges = 0;
  always @(posedge clk) clock_edges++;

  task automatic count_wake(output int edges);
    int base = clock_edges;
    while (ready !== 1'b1 && clock_edges - base < 4 * T_WAKE) begin
      @(posedge clk);
      #1;
    end
    edges = clock_edges - base;
  endtask

  task automatic pulse_start();
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  // one start: trim, 64 pairs, done
  task automatic evaluate(input logic [3:0] code, input logic [63:0] bits, input string name,
                          input int start_again_at = -1);
    logic [63:0] received = 64'd0;
    int          strobes = 0;
    int          trim_steps = 0;
    int          cycles = 0;
    int          errors_before = protocol_errors;
    logic [3:0]  code_found = 4'hx;
    logic        was_trim = 1'b0;
    logic        done_fell = 1'b0;

    trim_code = code;
    pattern = bits;
    @(negedge clk);
    start = 1'b1;
    @(posedge clk);
    #1;
    start = 1'b0;
    done_fell = (done === 1'b0) && (trim_mode === 1'b1);

    while (!(done === 1'b1 && resp_valid === 1'b0) && cycles < 20000) begin
      if (was_trim && !trim_mode) code_found = cp_trim;
      was_trim = trim_mode;
      if (latch_clk && trim_mode) trim_steps++;
      if (resp_valid) begin
        if (strobes < 64) received[strobes] = resp;
        strobes++;
      end
      if (start_again_at >= 0 && strobes == start_again_at && sel == 6'(start_again_at)) begin
        start = 1'b1;
        start_again_at = -1;
      end else begin
        start = 1'b0;
      end
      @(posedge clk);
      #1;
      cycles++;
    end
    start = 1'b0;

    check(done_fell, {name, ": start clears done and enters trim"});
    check(trim_steps == 4, {name, ": four trim steps"});
    check(code_found === code, {name, $sformatf(": trim code %0d (found %0d)", code, code_found)});
    check(strobes == 64, {name, $sformatf(": resp_valid count 64 (got %0d)", strobes)});
    check(received === bits, {name, $sformatf(": response %h (got %h)", bits, received)});
    check(done === 1'b1, {name, ": done"});
    check(protocol_errors == errors_before, {name, ": stand-in saw the expected windows"});

    clocks(100);
    check(done === 1'b1 && ready === 1'b1 && cp_trim === code && en_pair === 64'd0 &&
          pfd_en === 1'b0 && resp_valid === 1'b0, {name, ": done and code held while idle"});
  endtask

  int edges;

  initial begin
    $timeformat(-9, 1, " ns", 1);
    if ($test$plusargs("wave")) begin
      $dumpfile("ctrl_tb.vcd");
      $dumpvars(0, ctrl_tb);
    end

    // reset by pd alone, clk held low
    pd = 1'b1;
    rst_n = 1'b1;
    start = 1'b0;
    #5;
    check(all_known(), "pd with clk held: no output X or Z");
    check(in_reset_state(), "pd with clk held: reset values");

    // reset by rst_n, clk running
    pd = 1'b0;
    rst_n = 1'b0;
    restart_clock();
    clocks(5);
    check(all_known(), "rst_n with clk running: no output X or Z");
    check(in_reset_state(), "rst_n with clk running: reset values");

    // wake, start ignored before ready
    @(negedge clk);
    rst_n = 1'b1;
    monitor_on = 1'b1;
    fork
      count_wake(edges);
      begin
        clocks(T_WAKE / 2);
        pulse_start();
        clocks(2);
        check(trim_mode === 1'b0 && cp_rst === 1'b1 && pfd_en === 1'b0 && ready === 1'b0,
              "start ignored during wake");
      end
    join
    check(edges >= T_WAKE, $sformatf("ready only after %0d clk (got %0d)", T_WAKE, edges));
    check(edges == T_WAKE + RELEASE_CLOCKS,
          $sformatf("ready at reset release plus %0d clk (got %0d edges)", T_WAKE, edges));
    clocks(5);
    check(trim_mode === 1'b0 && done === 1'b0 && cp_rst === 1'b1, "idle after wake, no pending start");

    // trim codes and responses
    evaluate(4'd10, 64'hC3A5_0F96_5A3C_E718, "code 10");
    evaluate(4'd3, 64'h0123_4567_89AB_CDEF, "code 3", 30);
    evaluate(4'd15, 64'hFFFF_0000_AAAA_5555, "code 15");
    evaluate(4'd0, 64'h8000_0000_0000_0001, "code 0");

    // pd clears done
    stop_clock();
    pd = 1'b1;
    #1;
    check(done === 1'b0 && ready === 1'b0 && in_reset_state(), "pd clears done with clk held");
    #200;
    pd = 1'b0;
    restart_clock();
    count_wake(edges);
    check(edges == T_WAKE + RELEASE_CLOCKS, $sformatf("full wake after pd (got %0d)", edges));

    // pd mid-evaluation with clk stopped
    trim_code = 4'd10;
    pattern = 64'hC3A5_0F96_5A3C_E718;
    pulse_start();
    wait (sel == 6'd20 && en_pair != 64'd0);
    clocks(10);
    stop_clock();
    check(en_pair[20] === 1'b1 && pfd_en === 1'b1, "pair 20 integrating before pd");
    pd = 1'b1;
    #0.5;
    check(en_pair === 64'd0, "pd with clk stopped: en_pair 0 at once");
    check(pfd_en === 1'b0, "pd with clk stopped: pfd_en 0 at once");
    check(ready === 1'b0, "pd with clk stopped: ready 0 at once");
    check(in_reset_state(), "pd with clk stopped: state cleared");
    #500;
    check(in_reset_state() && all_known(), "pd held: outputs stay in reset");
    pd = 1'b0;
    #50;
    check(in_reset_state(), "pd released, clk still stopped: no change");
    restart_clock();
    count_wake(edges);
    check(edges == T_WAKE + RELEASE_CLOCKS,
          $sformatf("full wake after pd mid-evaluation (got %0d)", edges));
    evaluate(4'd10, 64'hC3A5_0F96_5A3C_E718, "after pd");

    // rst_n during a trim strobe with clk stopped
    pulse_start();
    wait (trim_mode && latch_clk && cp_trim[2]);
    stop_clock();
    check(latch_clk === 1'b1, "latch strobe before rst_n");
    rst_n = 1'b0;
    #0.5;
    check(latch_clk === 1'b0 && trim_mode === 1'b0 && in_reset_state(),
          "rst_n with clk stopped: strobe and trim cleared at once");
    #100;
    rst_n = 1'b1;
    restart_clock();
    count_wake(edges);
    check(edges == T_WAKE + RELEASE_CLOCKS,
          $sformatf("full wake after rst_n mid-trim (got %0d)", edges));
    evaluate(4'd7, 64'h5A5A_5A5A_0FF0_0FF0, "after rst_n");

    // sequence monitor totals
    check(unknown_errors == 0, $sformatf("no X or Z while running (%0d)", unknown_errors));
    check(order_errors == 0, $sformatf("en_pair one-hot on sel, sel 0 in trim (%0d)", order_errors));
    check(select_errors == 0,
          $sformatf("sel, trim_mode, cp_trim change only with pfd_en 0, cp_rst 1 (%0d)",
                    select_errors));
    check(start_errors == 0, $sformatf("pfd_en released before the rings start (%0d)", start_errors));
    check(stop_errors == 0, $sformatf("rings stop with pfd_en in eval and inside the window in trim (%0d)",
                                      stop_errors));
    check(arm_errors == 0, $sformatf("cp_rst held %0d clk before pfd_en (%0d)", N_CLEAR, arm_errors));
    check(length_errors == 0, $sformatf("windows of %0d and %0d clk, ring on %0d clk in trim (%0d)",
                                        N_TRIM, N_EVAL, RING_TRIM, length_errors));
    check(strobe_errors == 0, $sformatf("latch strobed with rings and pfd off (%0d)", strobe_errors));

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed == 0 ? 0 : 1);
  end

  initial begin
    #5ms;
    $display("FAIL timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish_and_return(1);
  end

endmodule
