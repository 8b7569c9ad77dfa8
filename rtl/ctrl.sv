`timescale 1ns/1ps

module ctrl #(
  parameter int T_WAKE = 32,
  parameter int N_TRIM = 16,
  parameter int N_EVAL = 64,
  parameter int N_CLEAR = 4,
  parameter int RING_TRIM = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pd,
  input  logic        start,
  input  logic        dec,
  output logic [63:0] en_pair,
  output logic [5:0]  sel,
  output logic        trim_mode,
  output logic        pfd_en,
  output logic [3:0]  cp_trim,
  output logic        cp_rst,
  output logic        latch_clk,
  output logic        ready,
  output logic        resp,
  output logic        resp_valid,
  output logic        done
);

  localparam int LONGEST = (T_WAKE > N_EVAL) ? ((T_WAKE > N_TRIM) ? T_WAKE : N_TRIM)
                                             : ((N_EVAL > N_TRIM) ? N_EVAL : N_TRIM);
  localparam int TIMER_BITS = $clog2(LONGEST + 1);

  // reset synchronizer
  // pd or rst_n clears every flop at once, also with clk held low, and the
  // release waits two clk edges.
  logic       async_reset_n;
  logic [1:0] reset_sync;
  logic       reset_n;

  assign async_reset_n = rst_n & ~pd;

  always_ff @(posedge clk or negedge async_reset_n)
    if (!async_reset_n) reset_sync <= 2'b00;
    else                reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // sequence state
  // The phase is held in the output flops themselves (cp_rst, pfd_en, run,
  // latch_clk) so that no decoded glitch reaches the analog path.
  logic                  busy;
  logic                  run;
  logic [TIMER_BITS-1:0] timer;
  logic [1:0]            bit_index;
  logic [5:0]            pair;

  wire phase_clear  = busy & cp_rst;
  wire phase_arm    = busy & pfd_en & ~run;
  wire phase_run    = busy & run;
  wire phase_strobe = busy & latch_clk;
  wire phase_stop   = busy & ~cp_rst & ~pfd_en & ~latch_clk;

  wire [TIMER_BITS-1:0] run_last =
    trim_mode ? TIMER_BITS'(N_TRIM - 1) : TIMER_BITS'(N_EVAL - 1);
  wire [TIMER_BITS-1:0] clear_last = TIMER_BITS'(N_CLEAR - 1);
  wire [TIMER_BITS-1:0] wake_last  = TIMER_BITS'(T_WAKE - 1);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      ready      <= 1'b0;
      busy       <= 1'b0;
      cp_rst     <= 1'b1;
      pfd_en     <= 1'b0;
      run        <= 1'b0;
      latch_clk  <= 1'b0;
      timer      <= '0;
      bit_index  <= 2'd3;
      pair       <= 6'd0;
      trim_mode  <= 1'b0;
      cp_trim    <= 4'b0000;
      resp       <= 1'b0;
      resp_valid <= 1'b0;
      done       <= 1'b0;
    end else begin
      resp_valid <= 1'b0;

      // wake
      if (!ready) begin
        if (timer == wake_last) begin
          ready <= 1'b1;
          timer <= '0;
        end else begin
          timer <= timer + 1'b1;
        end

      // idle
      end else if (!busy) begin
        if (start) begin
          busy      <= 1'b1;
          done      <= 1'b0;
          trim_mode <= 1'b1;
          pair      <= 6'd0;
          bit_index <= 2'd3;
          cp_trim   <= 4'b1000;
          timer     <= '0;
        end

      // pump reset to vref, pfd cleared
      end else if (phase_clear) begin
        if (timer == clear_last) begin
          cp_rst <= 1'b0;
          pfd_en <= 1'b1;
          timer  <= '0;
        end else begin
          timer <= timer + 1'b1;
        end

      // pfd armed one clk ahead of the rings
      end else if (phase_arm) begin
        run <= 1'b1;

      // integrate
      end else if (phase_run) begin
        if (timer == run_last) begin
          run    <= 1'b0;
          pfd_en <= 1'b0;
          timer  <= '0;
        end else begin
          timer <= timer + 1'b1;
        end

      // latch strobe
      end else if (phase_stop) begin
        latch_clk <= 1'b1;

      // decision
      end else if (phase_strobe) begin
        latch_clk <= 1'b0;
        cp_rst    <= 1'b1;
        if (trim_mode) begin
          cp_trim[bit_index] <= ~dec;
          if (bit_index == 2'd0) begin
            trim_mode <= 1'b0;
          end else begin
            cp_trim[bit_index - 1'b1] <= 1'b1;
            bit_index <= bit_index - 1'b1;
          end
        end else begin
          resp       <= dec;
          resp_valid <= 1'b1;
          if (pair == 6'd63) begin
            busy <= 1'b0;
            done <= 1'b1;
            pair <= 6'd0;
          end else begin
            pair <= pair + 1'b1;
          end
        end
      end
    end
  end

  // pair enable decode
  assign sel = pair;

  // In trim the pfd holds both flip-flops set from the ring's first edges to the
  // end of the window, so the ring stops after RING_TRIM clk: its later edges move
  // no charge, and it draws no current for the rest of the window.
  wire ring_on = run & ~(trim_mode & (timer >= TIMER_BITS'(RING_TRIM)));

  assign en_pair = 64'(ring_on) << pair;

endmodule
