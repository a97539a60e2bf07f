// Self-synchronising PRBS checker, 64 bits a clock, bit 0 the oldest.
// Each bit is predicted from the earlier received bits by the polynomial (PRBS7 x^7 + x^6 + 1:
// b[n] = b[n-6] ^ b[n-7]; PRBS31 x^31 + x^28 + 1: b[n] = b[n-28] ^ b[n-31]), so it locks at any word
// boundary with no slip. A single line error counts 3 with either polynomial: the bit itself and the
// two later bits whose taps use it (n+6 and n+7 for PRBS7, n+28 and n+31 for PRBS31).
// A run of 7 (PRBS7) or 31 (PRBS31) zeros, across word borders too, refuses lock, drops it if held
// and counts one error for that word, so a dead lane that sends zeros never reads as locked and
// error-free. Lock takes LOCK_WORDS clean words in a row; while locked every mismatch counts.
// Three stages: flags and each byte's count, the word's count, then lock and the saturating sum. Raise enable only once the
// words carry data: the gearbox's reset words are zeros, which count as a dead lane.
module prbs_chk #(
  parameter int LOCK_WORDS = 4     // clean words in a row for lock
) (
  input  logic        clk_word,
  input  logic        rst_n,       // asynchronous, active low
  input  logic        enable,      // already synchronised to clk_word; low clears lock and count
  input  logic        mode31,
  input  logic [63:0] word,        // bit 0 oldest
  output logic        locked,
  output logic [31:0] errors       // saturating at all ones
);
  logic [30:0] hist;               // the last 31 bits received, bit 30 the newest
  logic [94:0] seq;                // hist then word, in time order
  logic [63:0] miss;               // bits that break the recurrence
  logic [63:0] run7, run31;        // a run of 7 or 31 zeros ends at this bit
  logic        zeros;              // one ends in this word
  logic [31:0] bytes_q;            // stage 1: mismatches in each byte, four bits a byte
  logic        zeros_q, clean_q;
  logic [6:0]  n_miss;
  logic [6:0]  n_miss_q;           // stage 2: mismatches in the word
  logic        zeros_qq, clean_qq;
  logic [7:0]  inc;                // errors this word
  logic [8:0]  lo_sum;             // low byte plus inc, with its carry
  logic [23:0] hi_up;              // high bits plus one, beside the low sum
  logic [31:0] next_errors;
  localparam int GW = $clog2(LOCK_WORDS + 1);
  localparam logic [GW-1:0] LOCK = GW'(LOCK_WORDS);
  logic [GW-1:0] good;             // clean words in a row, saturating at LOCK

  assign seq = {word, hist};

  // prediction and zero runs
  always_comb
    for (int n = 0; n < 64; n++) begin
      miss[n]  = mode31 ? seq[n+31] ^ seq[n+3] ^ seq[n] : seq[n+31] ^ seq[n+25] ^ seq[n+24];
      run7[n]  = seq[n+31 -: 7] == '0;
      run31[n] = seq[n+31 -: 31] == '0;
    end
  assign zeros = mode31 ? |run31 : |run7;

  // count: each byte in stage 1, their sum in stage 2
  function automatic logic [3:0] ones8(input logic [7:0] bits);
    ones8 = '0;
    for (int i = 0; i < 8; i++) ones8 = ones8 + 4'(bits[i]);
  endfunction
  always_comb begin
    n_miss = '0;
    for (int b = 0; b < 8; b++) n_miss = n_miss + 7'(bytes_q[4*b +: 4]);
  end

  // saturating sum: carry select on the low byte, so the high bits' increment runs beside it
  assign inc    = 8'(locked ? n_miss_q : 7'd0) + 8'(zeros_qq);
  assign lo_sum = 9'(errors[7:0]) + 9'(inc);
  assign hi_up  = errors[31:8] + 1'b1;
  assign next_errors = !lo_sum[8]         ? {errors[31:8], lo_sum[7:0]}
                     : errors[31:8] == '1 ? '1
                     :                      {hi_up, lo_sum[7:0]};

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      hist     <= '1;              // ones, so that no zero run starts in the reset state
      bytes_q  <= '0;
      zeros_q  <= 1'b0;
      clean_q  <= 1'b0;            // the empty pipeline reads as unclean, uncounted words
      n_miss_q <= '0;
      zeros_qq <= 1'b0;
      clean_qq <= 1'b0;
      good     <= '0;
      locked   <= 1'b0;
      errors   <= '0;
    end else begin
      // stage 1: history and flags
      hist     <= seq[94:64];
      for (int b = 0; b < 8; b++) bytes_q[4*b +: 4] <= ones8(miss[8*b +: 8]);
      zeros_q  <= zeros;
      clean_q  <= miss == '0 && !zeros;
      // stage 2: count
      n_miss_q <= n_miss;
      zeros_qq <= zeros_q;
      clean_qq <= clean_q;
      // stage 3: lock and sum
      if (!enable) begin
        good   <= '0;
        locked <= 1'b0;
        errors <= '0;
      end else begin
        if (!clean_qq)               good <= '0;
        else if (good != LOCK)       good <= good + 1'b1;
        if (zeros_qq)                                 locked <= 1'b0;
        else if (clean_qq && good >= LOCK - 1'b1)     locked <= 1'b1;
        errors <= next_errors;
      end
    end
endmodule
