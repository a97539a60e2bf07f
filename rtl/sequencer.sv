// Bring-up sequencer on clk_ref: bias wait, word-clock check, adapt,
// PRBS lock, each with its own time-out; ready, out of reach or time-out.
// Time-outs in clk_ref cycles (6.4 ns):
//   T_BIAS  157    1 us bias wait, 50 times the bias block's 19 ns settling
//                  after enable at every corner (bench bias)
//   T_CLK   160    1 us for the first word-clock toggle: 16 clk_word cycles
//                  (102 ns) and the synchroniser, 8 times over
//   T_ADAPT 64400  412 us: a worst count of 96 decisions with half
//                  again as margin (144) at 447 cycles a decision
//                  (SETTLE 407 + 2 x CMP_WAIT 20)
//   T_LOCK  1563   10 us for PRBS lock: the checker seeds from one 64-bit word
//                  and locks in a few words (tens of ns); a hundredfold margin
//   T_LOST  64     cycles without a word-clock toggle (one every 16)
module sequencer #(
  parameter int T_BIAS  = 157,
  parameter int T_CLK   = 160,
  parameter int T_ADAPT = 64400,
  parameter int T_LOCK  = 1563,
  parameter int T_LOST  = 64
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,      // CTRL
  input  logic        restart,     // CTRL, one-cycle pulse
  input  logic        adapt_done,
  input  logic        adapt_oor,
  input  logic        lock_w,      // PRBS lock from clk_word, asynchronous
  input  logic        wtog,        // clk_flag from clk_word, asynchronous
  output logic        en,          // bias enable
  output logic        rst_div,     // clkdiv4 reset
  output logic        adapt_run,
  output logic [2:0]  state,
  output logic        ready,
  output logic        lock,
  output logic        oor,
  output logic        timeout,
  output logic [2:0]  to_state,    // state whose time-out fired
  output logic        wclk_run,
  output logic        clk_lost,    // sticky until restart
  output logic [23:0] settle       // clk_ref cycles the adaptation took
);
  typedef enum logic [2:0] {OFF, BIAS, CLKCHK, ADAPT, LOCK, READY, HALT} st_t;
  st_t st;
  logic [23:0] timer;
  logic [6:0]  quiet;
  logic        lock_s, t_s, t_d, edge_t, armed;

  sync2 #(.W(2)) u_sync (.clk(clk), .rst_n(rst_n), .d({lock_w, wtog}), .q({lock_s, t_s}));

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
          if (lock_s) st <= READY;
          else if (timer == 24'(T_LOCK - 1)) begin
            timeout <= 1'b1; to_state <= LOCK; st <= HALT;
          end
        default: timer <= timer;                      // READY, HALT
      endcase
    end

  assign state    = st;
  assign ready    = st == READY && !clk_lost;
  assign lock     = lock_s && armed && !clk_lost;
  assign wclk_run = armed && !clk_lost;
endmodule
