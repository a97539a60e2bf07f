// Bring-up sequencer
module sequencer #(
  // time-outs in clk_ref cycles of 6.4 ns
  // 1 us bias wait: 50 times the bias block's 19 ns settling after enable at
  // every corner (bench bias)
  parameter int T_BIAS  = 157,
  // 1 us for the first word-clock toggle: 16 clk_word cycles (102 ns) and the
  // synchroniser, ten times over
  parameter int T_CLK   = 160,
  // 392 us: twice the adaptation's 68 decisions at most (8 zero trim, 8 lf
  // trim, 1 signal, 5 swing, 8 high-pass trim, 2 + 2 to engage stages 1 and 2
  // at 31, and for stage 3 one lf decision, the reach check and 32 steps) at
  // 450 cycles a decision (SETTLE 407 + 2 x CMP_WAIT 20 + 3), under the
  // 400 us that a bring-up may take
  parameter int T_ADAPT = 61200,
  // 10 us for PRBS lock: the checker's enable crosses in a few clk_word
  // cycles, then it waits 4 more and locks on 4 clean words (about 100 ns);
  // a hundredfold margin
  parameter int T_LOCK  = 1563,
  // cycles without a word-clock toggle (one every 16 clk_word cycles)
  parameter int T_LOST  = 64
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,      // CTRL
  input  logic        restart,     // CTRL, one-cycle pulse
  input  logic        adapt_done,
  input  logic        adapt_oor,
  input  logic        lock_w,      // PRBS lock from clk_word, asynchronous
  input  logic        lost_w,      // PRBS re-seed since enable, from clk_word, asynchronous
  input  logic        wtog,        // clk_flag from clk_word, asynchronous
  output logic        en,          // bias enable
  output logic        rst_div,     // clkdiv4 reset
  output logic        adapt_run,
  output logic        chk_en,      // PRBS checker enable, to clk_word
  output logic [2:0]  state,
  output logic        ready,
  output logic        lock,
  output logic        lock_lost,   // sticky until restart
  output logic        oor,
  output logic        timeout,
  output logic [2:0]  to_state,    // state whose time-out fired
  output logic        wclk_run,
  output logic        clk_lost,    // sticky until restart
  output logic [23:0] settle       // clk_ref cycles the adaptation took
);
  // Bring-up on clk_ref: bias wait, word-clock check, adapt and PRBS lock,
  // each with its own time-out; ready, out of reach or time-out.
  typedef enum logic [2:0] {OFF, BIAS, CLKCHK, ADAPT, LOCK, READY, HALT} st_t;
  st_t st;
  logic [23:0] timer;
  logic [6:0]  quiet;
  logic        lock_s, lost_s, t_s, t_d, edge_t, armed;

  sync2 #(.W(3)) u_sync (.clk(clk), .rst_n(rst_n), .d({lost_w, lock_w, wtog}),
    .q({lost_s, lock_s, t_s}));

  // The checker is enabled from the adaptation's end (LOCK) through ready
  // and a halt that follows them, so a halted lane keeps its count; a
  // restart or any other state clears it. By then the gearbox has carried
  // data for at least the clock check, and its reset words of zeros, which
  // the checker counts as a dead lane, are long gone. While the enable is
  // low, the checker's lock and lost flags read low and its count reads 0,
  // so that a restart never shows the last run's.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                               chk_en <= 1'b0;
    else if (restart || !enable)              chk_en <= 1'b0;
    else if (st == LOCK)                      chk_en <= 1'b1;
    else if (st != READY && st != HALT)       chk_en <= 1'b0;

  // clock watch: armed at the first toggle after clkdiv4's release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      t_d <= 1'b0; armed <= 1'b0; quiet <= '0; clk_lost <= 1'b0;
    end else begin
      t_d <= t_s;
      if (restart || !enable) begin
        armed <= 1'b0; clk_lost <= 1'b0; quiet <= '0;
      end else if (edge_t && !rst_div) begin
        armed <= 1'b1; quiet <= '0;
      end else if (armed && !clk_lost) begin
        if (quiet == 7'(T_LOST - 1)) clk_lost <= 1'b1;
        else quiet <= quiet + 7'd1;
      end
    end
  assign edge_t = t_s ^ t_d;

  // sequence
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= BIAS; timer <= '0; en <= 1'b1; rst_div <= 1'b1; adapt_run <= 1'b0;
      oor <= 1'b0; timeout <= 1'b0; to_state <= '0; settle <= '0;
    end else if (!enable) begin                       // powered down
      st <= OFF; en <= 1'b0; rst_div <= 1'b1; adapt_run <= 1'b0;
      oor <= 1'b0; timeout <= 1'b0; timer <= '0;
    end else if (restart || st == OFF) begin          // start afresh
      st <= BIAS; en <= 1'b1; rst_div <= 1'b1; adapt_run <= 1'b0;
      oor <= 1'b0; timeout <= 1'b0; to_state <= '0; settle <= '0; timer <= '0;
    end else if (clk_lost && st != HALT) begin        // dead word clock
      st <= HALT;
      if (st == ADAPT) adapt_run <= 1'b0;
    end else begin
      timer <= timer + 24'd1;
      case (st)
        BIAS:
          if (timer == 24'(T_BIAS - 1)) begin
            rst_div <= 1'b0; st <= CLKCHK; timer <= '0;
          end
        CLKCHK:
          if (armed) begin
            adapt_run <= 1'b1; st <= ADAPT; timer <= '0;
          end else if (timer == 24'(T_CLK - 1)) begin
            timeout <= 1'b1; to_state <= CLKCHK; st <= HALT;
          end
        ADAPT:
          if (adapt_done) begin
            settle <= timer;
            if (adapt_oor) begin oor <= 1'b1; st <= HALT; end
            else begin st <= LOCK; timer <= '0; end
          end else if (timer == 24'(T_ADAPT - 1)) begin
            timeout <= 1'b1; to_state <= ADAPT; st <= HALT; adapt_run <= 1'b0;
          end
        LOCK:
          if (lock) st <= READY;
          else if (timer == 24'(T_LOCK - 1)) begin
            timeout <= 1'b1; to_state <= LOCK; st <= HALT;
          end
        default: timer <= timer;                      // READY, HALT
      endcase
    end

  assign state    = st;
  assign ready     = st == READY && !clk_lost;
  assign lock      = lock_s && chk_en && armed && !clk_lost;
  assign lock_lost = lost_s && chk_en;
  assign wclk_run  = armed && !clk_lost;
endmodule
