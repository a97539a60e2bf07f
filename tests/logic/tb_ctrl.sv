// Test harness: the control modules wired as the top will wire them, with
// the PRBS checker's lock and error count as inputs from the test.
module tb_ctrl #(
  parameter int SETTLE = 407, CMP_WAIT = 20,
  parameter int T_BIAS = 157, T_CLK = 160, T_ADAPT = 61200, T_LOCK = 1563,
  parameter logic [4:0] REACH_CODE = 5'd10
) (
  input  logic        clk_ref, clk_word, rst_n,
  input  logic        compare, lock_w, lost_w,
  input  logic        count_on,    // the count crosses whatever the checker's enable
  input  logic [31:0] errs_w,
  input  logic [3:0]  addr,
  input  logic [31:0] wdata,
  input  logic        wr,
  output logic [31:0] rdata,
  output logic        rst, en, en2, en3, lf, swap, cal, swen,
  output logic [4:0]  a1, a2, a3,
  output logic [3:0]  sw,
  output logic [7:0]  trim,
  output logic [31:0] errors
);
  logic enable, restart, manual, prbs31, adapt_run, adapt_done, oor_a, trim_lim, sw_lim;
  logic chk_en, lock_lost;
  logic ready, lock, oor, timeout, wclk_run, clk_lost, wtog;
  logic [2:0] state, to_state;
  logic [4:0] man_a1, man_a2, man_a3;
  logic [7:0] trim_hf, trim_lf;
  logic [7:0] decisions;
  logic [23:0] settle;

  clk_flag u_flag (.clk_word(clk_word), .rst_n(rst_n), .tog(wtog));

  count_cross #(.W(32)) u_cross (.clk_word(clk_word), .rst_w_n(rst_n), .count_w(errs_w),
    .clk_ref(clk_ref), .rst_n(rst_n), .clr(!(chk_en || count_on)), .count_r(errors));

  sequencer #(.T_BIAS(T_BIAS), .T_CLK(T_CLK), .T_ADAPT(T_ADAPT), .T_LOCK(T_LOCK)) u_seq (
    .clk(clk_ref), .rst_n(rst_n), .enable(enable), .restart(restart),
    .adapt_done(adapt_done), .adapt_oor(oor_a), .lock_w(lock_w), .lost_w(lost_w), .wtog(wtog),
    .en(en), .rst_div(rst), .adapt_run(adapt_run), .chk_en(chk_en), .state(state), .ready(ready),
    .lock(lock), .lock_lost(lock_lost), .oor(oor), .timeout(timeout), .to_state(to_state),
    .wclk_run(wclk_run), .clk_lost(clk_lost), .settle(settle));

  adapt #(.SETTLE(SETTLE), .CMP_WAIT(CMP_WAIT), .REACH_CODE(REACH_CODE)) u_adapt (
    .clk(clk_ref), .rst_n(rst_n), .run(adapt_run), .manual(manual),
    .man_a1(man_a1), .man_a2(man_a2), .man_a3(man_a3), .compare(compare),
    .a1(a1), .a2(a2), .a3(a3), .en2(en2), .en3(en3), .sw(sw), .swen(swen), .lf(lf), .cal(cal),
    .swap(swap), .trim(trim), .trim_lf(trim_lf), .trim_hf(trim_hf),
    .trim_lim(trim_lim), .sw_lim(sw_lim), .done(adapt_done), .oor(oor_a), .decisions(decisions));

  regs u_regs (
    .clk(clk_ref), .rst_n(rst_n), .addr(addr), .wdata(wdata), .wr(wr), .rdata(rdata),
    .enable(enable), .restart(restart), .manual(manual), .prbs31(prbs31),
    .man_a1(man_a1), .man_a2(man_a2), .man_a3(man_a3),
    .state(state), .to_state(to_state), .ready(ready), .oor(oor), .timeout(timeout),
    .wclk_run(wclk_run), .clk_lost(clk_lost), .trim_lim(trim_lim), .lock(lock),
    .sw_lim(sw_lim), .lock_lost(lock_lost), .a1(a1), .a2(a2), .a3(a3), .sw(sw), .trim_hf(trim_hf), .trim_lf(trim_lf),
    .en2(en2), .en3(en3), .errors(errors), .settle(settle), .decisions(decisions));
endmodule
