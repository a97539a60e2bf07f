// PRBS checker
module prbs_chk #(
  parameter int LOCK_WORDS = 4,    // clean words in a row for lock
  parameter int LIVE_WAIT  = 4,    // cycles of enable before a word counts towards lock
  parameter int BAD_WORDS  = 4,    // words in a row that re-seed
  parameter int BAD_BITS   = 48    // wrong bits that make a word bad, when exceeded
) (
  input  logic        clk_word,
  input  logic        rst_n,       // asynchronous, active low
  input  logic        enable,      // already synchronised to clk_word; low clears lock, count and lost
  input  logic        mode31,
  input  logic [63:0] word,        // bit 0 oldest
  output logic        locked,
  output logic        lost,        // a re-seed since enable rose
  output logic [31:0] errors       // saturating at all ones
);
  // 64 bits a clock, bit 0 the oldest. PRBS7 is x^7 + x^6 + 1,
  // b[n] = b[n-6] ^ b[n-7]; PRBS31 is x^31 + x^28 + 1, b[n] = b[n-28] ^ b[n-31].
  // Unlocked, each bit is predicted from the earlier received bits, so the
  // checker seeds itself at any word boundary with no slip; it locks after
  // LOCK_WORDS words in a row that obey the recurrence and hold no run of 7
  // (PRBS7) or 31 (PRBS31) zeros, across word borders too. A word with such
  // a run refuses lock and counts one error, so a dead lane that sends zeros
  // never reads as error-free.
  // Locked, the reference runs on by itself from the last received state, and
  // each received bit that differs from it counts once, saturating; a
  // self-seeded prediction would count a single line error three times (the
  // bit and the two later bits whose taps use it). BAD_WORDS words in a row
  // with more than BAD_BITS of 64 bits wrong, which random data does not
  // give, re-seed the reference from the received bits and set lost.
  // enable low clears lock, count and lost; after it rises, no word counts
  // towards lock for LIVE_WAIT cycles, so nothing that the pipeline held
  // before counts. Raise enable only once the words carry data: the
  // gearbox's reset words are zeros, which count as a dead lane.
  // Three stages: flags, lock and each byte's count; the word's count; the
  // saturating sum and the re-seed.
  logic [30:0] hist;               // the last 31 bits received, bit 30 the newest
  logic [94:0] seq;                // hist then word, in time order
  logic [30:0] ref_q;              // locked: the reference's last 31 bits, bit 30 the newest
  logic [94:0] r7, r31;            // ref_q then the next 64 bits, by each polynomial
  logic [63:0] expect_w;           // the reference's word
  logic [63:0] miss;               // bits that break the recurrence of the received bits
  logic [63:0] run7, run31;        // a run of 7 or 31 zeros ends at this bit
  logic        zeros;              // one ends in this word
  logic        clean;              // the word obeys the recurrence and holds no such run
  // stage 1
  logic        lk;                 // locked: the reference runs by itself
  logic [31:0] bytes_q;            // wrong bits in each byte, four bits a byte
  logic        lk_q, zeros_q;      // the word was compared locked; it counts a zero run
  localparam int GW = $clog2(LOCK_WORDS + 1);
  localparam int LW = $clog2(LIVE_WAIT + 1);
  localparam int BW = $clog2(BAD_WORDS + 1);
  logic [GW-1:0] good;             // clean words in a row, saturating at LOCK_WORDS
  logic [LW-1:0] live;             // cycles of enable, saturating at LIVE_WAIT
  // stage 2
  logic [6:0]  n_wrong, n_wrong_q;
  logic        lk_qq, zeros_qq;
  // stage 3
  logic [BW-1:0] bad;              // bad words in a row
  logic        reseed;
  logic [7:0]  inc;                // errors this word
  logic [8:0]  lo_sum;             // low byte plus inc, with its carry
  logic [23:0] hi_up;              // high bits plus one, beside the low sum
  logic [31:0] next_errors;

  assign seq = {word, hist};

  // the reference's next 64 bits: both recurrences in full and one mux
  assign r7[30:0]  = ref_q;
  assign r31[30:0] = ref_q;
  for (genvar n = 31; n < 95; n++) begin : step
    assign r7[n]  = r7[n-6] ^ r7[n-7];
    assign r31[n] = r31[n-28] ^ r31[n-31];
  end
  assign expect_w = mode31 ? r31[94:31] : r7[94:31];

  // self-seeded prediction and zero runs on the received bits
  always_comb
    for (int n = 0; n < 64; n++) begin
      miss[n]  = mode31 ? seq[n+31] ^ seq[n+3] ^ seq[n] : seq[n+31] ^ seq[n+25] ^ seq[n+24];
      run7[n]  = seq[n+31 -: 7] == '0;
      run31[n] = seq[n+31 -: 31] == '0;
    end
  assign zeros = mode31 ? |run31 : |run7;
  assign clean = miss == '0 && !zeros;

  // count: each byte in stage 1, their sum in stage 2
  function automatic logic [3:0] ones8(input logic [7:0] bits);
    ones8 = '0;
    for (int i = 0; i < 8; i++) ones8 = ones8 + 4'(bits[i]);
  endfunction
  always_comb begin
    n_wrong = '0;
    for (int b = 0; b < 8; b++) n_wrong = n_wrong + 7'(bytes_q[4*b +: 4]);
  end

  // saturating sum: carry select on the low byte, so the high bits' increment runs beside it
  assign inc    = 8'(lk_qq ? n_wrong_q : 7'd0) + 8'(zeros_qq);
  assign lo_sum = 9'(errors[7:0]) + 9'(inc);
  assign hi_up  = errors[31:8] + 1'b1;
  assign next_errors = !lo_sum[8]         ? {errors[31:8], lo_sum[7:0]}
                     : errors[31:8] == '1 ? '1
                     :                      {hi_up, lo_sum[7:0]};

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      hist      <= '1;             // ones, so that no zero run starts in the reset state
      ref_q     <= '1;
      lk        <= 1'b0;
      good      <= '0;
      live      <= '0;
      bytes_q   <= '0;
      lk_q      <= 1'b0;
      zeros_q   <= 1'b0;
      n_wrong_q <= '0;
      lk_qq     <= 1'b0;
      zeros_qq  <= 1'b0;
      bad       <= '0;
      reseed    <= 1'b0;
      locked    <= 1'b0;
      lost      <= 1'b0;
      errors    <= '0;
    end else begin
      // stage 1: history, lock and the reference
      hist <= seq[94:64];
      for (int b = 0; b < 8; b++) bytes_q[4*b +: 4] <= ones8(word[8*b +: 8] ^ expect_w[8*b +: 8]);
      lk_q    <= lk && enable;
      zeros_q <= zeros && !lk && enable && live == LW'(LIVE_WAIT);
      if (!enable) begin
        lk <= 1'b0; good <= '0; live <= '0; ref_q <= seq[94:64];
      end else begin
        if (live != LW'(LIVE_WAIT)) live <= live + 1'b1;
        if (lk && !reseed) begin                                     // runs by itself
          ref_q <= mode31 ? r31[94:64] : r7[94:64];
          good  <= '0;
        end else begin                                               // follows the received bits
          ref_q <= seq[94:64];
          lk    <= 1'b0;
          if (lk || !clean || live != LW'(LIVE_WAIT)) good <= '0;      // re-seeded, or not clean
          else begin
            if (good != GW'(LOCK_WORDS)) good <= good + 1'b1;
            if (good >= GW'(LOCK_WORDS - 1)) lk <= 1'b1;
          end
        end
      end
      // stage 2: count
      n_wrong_q <= n_wrong;
      lk_qq     <= lk_q;
      zeros_qq  <= zeros_q;
      // stage 3: sum, lock out, re-seed
      if (!enable) begin
        bad <= '0; reseed <= 1'b0; locked <= 1'b0; lost <= 1'b0; errors <= '0;
      end else begin
        errors <= next_errors;
        locked <= lk_qq;
        reseed <= 1'b0;
        if (!lk_qq || n_wrong_q <= 7'(BAD_BITS)) bad <= '0;
        else if (bad == BW'(BAD_WORDS - 1) && !reseed) begin
          bad <= '0; reseed <= 1'b1; lost <= 1'b1;
        end else if (!reseed) bad <= bad + 1'b1;
      end
    end
endmodule
