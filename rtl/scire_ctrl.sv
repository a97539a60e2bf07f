// Top of the logic
module scire_ctrl #(
  parameter int SETTLE   = 407,    // adapt: clk_ref cycles after a change, 2.6 us
  parameter int CMP_WAIT = 20,     // adapt: cycles before each comparison
  parameter int T_BIAS   = 157,    // sequencer time-outs (sequencer.sv)
  parameter int T_CLK    = 160,
  parameter int T_ADAPT  = 61200,
  parameter int T_LOCK   = 1563,
  // adapt: stage 3's code for the reach check; the model's widest margin
  // (0.43 dB) between the 20 dB channel in reach and the 30 dB channel out of
  // it, over the four corners and the swing and lf corner cases
  parameter logic [4:0] REACH_CODE = 5'd11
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
  output logic        swen,        // swing_dac enable
  output logic        lf, swap, cal,
  output logic [7:0]  trim,        // det_trim code, two's complement
  input  logic        compare,     // det_cmp, asynchronous
  // data
  input  logic [31:0] par,         // deserialiser words w0..w31 on clk_par
  output logic [63:0] word         // the gearbox's word on clk_word, bit 0 the oldest
);
  // Registers, sequencer and adaptation run on clk_ref; the gearbox and the
  // PRBS checker on clk_par and clk_word, which clkdiv4 gives only while the
  // bias runs and its reset is released. rst_n is the logic's reset: every
  // flip-flop takes it asynchronously, so none is unknown while clk_par and
  // clk_word stand still.
  // Crossings: compare into clk_ref inside decide; the checker's enable and
  // PRBS mode into clk_word by sync2; lock, lost and the clock flag into
  // clk_ref inside sequencer; the error count by count_cross.

  // clk_ref side
  logic        enable, restart, manual, prbs31;
  logic [4:0]  man_a1, man_a2, man_a3;
  logic        adapt_run, adapt_done, adapt_oor, trim_lim, sw_lim;
  logic [7:0]  trim_hf, trim_lf;
  logic [7:0]  decisions;
  logic [2:0]  state, to_state;
  logic        ready, lock, lock_lost, oor, timeout, wclk_run, clk_lost;
  logic [23:0] settle;
  logic [31:0] errors;
  logic        chk_en;
  // clk_word side
  logic        wtog, locked_w, lost_w, chk_en_w, mode31_w;
  logic [31:0] errors_w;

  regs u_regs (
    .clk(clk_ref), .rst_n(rst_n), .addr(addr), .wdata(wdata), .wr(wr), .rdata(rdata),
    .enable(enable), .restart(restart), .manual(manual), .prbs31(prbs31),
    .man_a1(man_a1), .man_a2(man_a2), .man_a3(man_a3),
    .state(state), .to_state(to_state), .ready(ready), .oor(oor), .timeout(timeout),
    .wclk_run(wclk_run), .clk_lost(clk_lost), .trim_lim(trim_lim), .lock(lock),
    .sw_lim(sw_lim), .lock_lost(lock_lost), .a1(a1), .a2(a2), .a3(a3), .sw(sw), .trim_hf(trim_hf), .trim_lf(trim_lf),
    .en2(en2), .en3(en3), .errors(errors), .settle(settle), .decisions(decisions));

  sequencer #(.T_BIAS(T_BIAS), .T_CLK(T_CLK), .T_ADAPT(T_ADAPT), .T_LOCK(T_LOCK)) u_seq (
    .clk(clk_ref), .rst_n(rst_n), .enable(enable), .restart(restart),
    .adapt_done(adapt_done), .adapt_oor(adapt_oor), .lock_w(locked_w), .lost_w(lost_w),
    .wtog(wtog), .en(en), .rst_div(rst), .adapt_run(adapt_run), .chk_en(chk_en),
    .state(state), .ready(ready), .lock(lock), .lock_lost(lock_lost), .oor(oor), .timeout(timeout), .to_state(to_state),
    .wclk_run(wclk_run), .clk_lost(clk_lost), .settle(settle));

  adapt #(.SETTLE(SETTLE), .CMP_WAIT(CMP_WAIT), .REACH_CODE(REACH_CODE)) u_adapt (
    .clk(clk_ref), .rst_n(rst_n), .run(adapt_run), .manual(manual),
    .man_a1(man_a1), .man_a2(man_a2), .man_a3(man_a3), .compare(compare),
    .a1(a1), .a2(a2), .a3(a3), .en2(en2), .en3(en3), .sw(sw), .swen(swen), .lf(lf),
    .cal(cal), .swap(swap), .trim(trim), .trim_lf(trim_lf), .trim_hf(trim_hf),
    .trim_lim(trim_lim), .sw_lim(sw_lim), .done(adapt_done), .oor(adapt_oor), .decisions(decisions));

  // clk_word side
  sync2 #(.W(2)) u_sync_w (.clk(clk_word), .rst_n(rst_n), .d({chk_en, prbs31}),
    .q({chk_en_w, mode31_w}));

  gearbox u_gear (.clk_par(clk_par), .clk_word(clk_word), .rst_n(rst_n), .par(par), .word(word));

  prbs_chk u_chk (.clk_word(clk_word), .rst_n(rst_n), .enable(chk_en_w), .mode31(mode31_w),
    .word(word), .locked(locked_w), .lost(lost_w), .errors(errors_w));

  clk_flag u_flag (.clk_word(clk_word), .rst_n(rst_n), .tog(wtog));

  count_cross #(.W(32)) u_cross (.clk_word(clk_word), .rst_w_n(rst_n), .count_w(errors_w),
    .clk_ref(clk_ref), .rst_n(rst_n), .clr(!chk_en), .count_r(errors));
endmodule
