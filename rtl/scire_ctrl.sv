// Top of the logic. Registers, sequencer and adaptation run on clk_ref;
// the gearbox and the PRBS checker on clk_par and clk_word, which clkdiv4
// gives only while the bias runs and its reset is released. rst_n is the
// logic's reset: every flip-flop takes it asynchronously, so none is unknown
// while clk_par and clk_word stand still.
// Crossings: compare into clk_ref inside decide; the checker's enable and
// PRBS mode into clk_word by sync2; lock and the clock flag into clk_ref
// inside sequencer; the error count by count_cross.
module scire_ctrl #(
  parameter int SETTLE   = 407,    // adapt: clk_ref cycles after a change, 2.6 us
  parameter int CMP_WAIT = 20,     // adapt: cycles before each comparison
  parameter int T_BIAS   = 157,    // sequencer time-outs (sequencer.sv)
  parameter int T_CLK    = 160,
  parameter int T_ADAPT  = 64400,
  parameter int T_LOCK   = 1563
) (
  input  logic        clk_ref,     // 156.25 MHz from the host, free-running
  input  logic        clk_par,     // 312.5 MHz from clkdiv4
  input  logic        clk_word,    // 156.25 MHz from clkdiv4
  input  logic        rst_n,       // the logic's reset, active low, asynchronous
  // register bus on clk_ref (regs.sv)
  input  logic [3:0]  addr,
  input  logic [31:0] wdata,
  input  logic        wr,
  output logic [31:0] rdata,
  // analog controls
  output logic        rst,         // clkdiv4 reset
  output logic        en,          // bias enable
  output logic        en2, en3,    // ctle enables of stages 2 and 3
  output logic [4:0]  a1, a2, a3,  // alpha_dac codes
  output logic [3:0]  sw,          // swing_dac code
  output logic        lf, swap, cal,
  output logic [7:0]  trim,        // det_trim code, two's complement
  input  logic        compare,     // det_cmp, asynchronous
  // data
  input  logic [31:0] par,         // deserialiser words w0..w31 on clk_par
  output logic [63:0] word         // the gearbox's word on clk_word, bit 0 the oldest
);
  localparam logic [2:0] ST_LOCK = 3'd4, ST_READY = 3'd5, ST_HALT = 3'd6;

  // clk_ref side
  logic        enable, restart, manual, prbs31;
  logic [4:0]  man_a1, man_a2, man_a3;
  logic        adapt_run, adapt_done, adapt_oor, trim_lim;
  logic [7:0]  trim_hf, trim_lf;
  logic [7:0]  decisions;
  logic [2:0]  state, to_state;
  logic        ready, lock, oor, timeout, wclk_run, clk_lost;
  logic [23:0] settle;
  logic [31:0] errors;
  logic        chk_en;
  // clk_word side
  logic        wtog, locked_w, chk_en_w, mode31_w;
  logic [31:0] errors_w;

  regs u_regs (
    .clk(clk_ref), .rst_n(rst_n), .addr(addr), .wdata(wdata), .wr(wr), .rdata(rdata),
    .enable(enable), .restart(restart), .manual(manual), .prbs31(prbs31),
    .man_a1(man_a1), .man_a2(man_a2), .man_a3(man_a3),
    .state(state), .to_state(to_state), .ready(ready), .oor(oor), .timeout(timeout),
    .wclk_run(wclk_run), .clk_lost(clk_lost), .trim_lim(trim_lim), .lock(lock),
    .a1(a1), .a2(a2), .a3(a3), .sw(sw), .trim_hf(trim_hf), .trim_lf(trim_lf),
    .en2(en2), .en3(en3), .errors(errors), .settle(settle), .decisions(decisions));

  sequencer #(.T_BIAS(T_BIAS), .T_CLK(T_CLK), .T_ADAPT(T_ADAPT), .T_LOCK(T_LOCK)) u_seq (
    .clk(clk_ref), .rst_n(rst_n), .enable(enable), .restart(restart),
    .adapt_done(adapt_done), .adapt_oor(adapt_oor), .lock_w(locked_w), .wtog(wtog),
    .en(en), .rst_div(rst), .adapt_run(adapt_run), .state(state), .ready(ready),
    .lock(lock), .oor(oor), .timeout(timeout), .to_state(to_state),
    .wclk_run(wclk_run), .clk_lost(clk_lost), .settle(settle));

  adapt #(.SETTLE(SETTLE), .CMP_WAIT(CMP_WAIT)) u_adapt (
    .clk(clk_ref), .rst_n(rst_n), .run(adapt_run), .manual(manual),
    .man_a1(man_a1), .man_a2(man_a2), .man_a3(man_a3), .compare(compare),
    .a1(a1), .a2(a2), .a3(a3), .en2(en2), .en3(en3), .sw(sw), .lf(lf), .cal(cal),
    .swap(swap), .trim(trim), .trim_lf(trim_lf), .trim_hf(trim_hf),
    .trim_lim(trim_lim), .done(adapt_done), .oor(adapt_oor), .decisions(decisions));

  // The checker is enabled from the adaptation's end (LOCK) through ready
  // and a halt that follows them, so a halted lane keeps its count; any
  // other state clears it. By then the gearbox has carried data for at least
  // the clock check, and its reset words of zeros, which the checker counts
  // as a dead lane, are long gone (doc/failures.md, Logic).
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n)                                      chk_en <= 1'b0;
    else if (state == ST_LOCK)                       chk_en <= 1'b1;
    else if (state != ST_READY && state != ST_HALT)  chk_en <= 1'b0;

  // clk_word side
  sync2 #(.W(2)) u_sync_w (.clk(clk_word), .rst_n(rst_n), .d({chk_en, prbs31}),
    .q({chk_en_w, mode31_w}));

  gearbox u_gear (.clk_par(clk_par), .clk_word(clk_word), .rst_n(rst_n), .par(par), .word(word));

  prbs_chk u_chk (.clk_word(clk_word), .rst_n(rst_n), .enable(chk_en_w), .mode31(mode31_w),
    .word(word), .locked(locked_w), .errors(errors_w));

  clk_flag u_flag (.clk_word(clk_word), .rst_n(rst_n), .tog(wtog));

  count_cross #(.W(32)) u_cross (.clk_word(clk_word), .rst_w_n(rst_n), .count_w(errors_w),
    .clk_ref(clk_ref), .rst_n(rst_n), .count_r(errors));
endmodule
