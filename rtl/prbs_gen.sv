// PRBS generator
module prbs_gen (
  input  logic        clk_word,
  input  logic        rst_n,     // asynchronous, active low
  input  logic        mode31,    // 0: PRBS7, 1: PRBS31
  output logic [63:0] word       // bit 0 the oldest
);
  // 64 bits a clock, bit 0 the oldest. PRBS7 is x^7 + x^6 + 1, so
  // b[n] = b[n-6] ^ b[n-7]; PRBS31 is x^31 + x^28 + 1, so b[n] = b[n-28] ^ b[n-31].
  localparam logic [30:0] SEED = '1;

  logic [30:0] hist;             // the last 31 bits sent, bit 30 the newest
  logic [30:0] start;            // history the next bits grow from
  logic [94:0] s7, s31;          // start then the next 64 bits, in time order, by each polynomial
  logic        stuck;            // all-zero history, as after a switch from PRBS31 to PRBS7

  assign stuck = mode31 ? hist == '0 : hist[30:24] == '0;

  // next 64 bits by the recurrence
  assign start = stuck ? SEED : hist;   // restart a stuck history from the seed
  assign s7[30:0]  = start;
  assign s31[30:0] = start;
  for (genvar n = 31; n < 95; n++) begin : step
    assign s7[n]  = s7[n-6] ^ s7[n-7];
    assign s31[n] = s31[n-28] ^ s31[n-31];
  end

  // state and output
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      hist <= SEED;
      word <= '0;
    end else begin
      hist <= mode31 ? s31[94:64] : s7[94:64];
      word <= mode31 ? s31[94:31] : s7[94:31];
    end
endmodule
