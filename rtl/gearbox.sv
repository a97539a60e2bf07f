// Gearbox
module gearbox (
  input  logic        clk_par,   // 312.5 MHz from clkdiv4
  input  logic        clk_word,  // 156.25 MHz from clkdiv4 (clk_par divided by two)
  input  logic        rst_n,     // asynchronous, active low
  input  logic [31:0] par,       // deserialiser outputs w0..w31, as the lane names them
  output logic [63:0] word       // two par words in time order, bit 0 the oldest
);
  // Two 32-bit deserialiser words into one 64-bit word. Deserialiser d drives
  // w[4d+0..4d+3], w[4d+0] its oldest bit, its four bits 8 UI apart. Time
  // position t (0 oldest .. 31) of one par word is w[4*ORDER[t % 8] + t / 8]:
  // ORDER lists the deserialisers by their stream lag, measured on the
  // transistor lane at tt (d4 69 UI first, d3 76 UI last). The word boundary
  // is arbitrary, so there is no slip and no alignment state.
  // ORDER = {4, 0, 6, 2, 5, 1, 7, 3}: the deserialiser at time position k of each 8 UI
  function automatic int order(input int k);
    case (k)
      0: return 4;  1: return 0;  2: return 6;  3: return 2;
      4: return 5;  5: return 1;  6: return 7;  default: return 3;
    endcase
  endfunction

  logic [31:0] timed;            // par in time order, bit 0 the oldest
  logic [31:0] newer, older;     // the last two timed words

  // time order: pure wiring
  always_comb
    for (int t = 0; t < 32; t++)
      timed[t] = par[4 * order(t % 8) + t / 8];

  // two words on clk_par
  always_ff @(posedge clk_par or negedge rst_n)
    if (!rst_n) begin
      newer <= '0;
      older <= '0;
    end else begin
      newer <= timed;
      older <= newer;
    end

  // one word on clk_word, which rises on every second clk_par rise and leads it (62 to 95 ps in
  // bench deser), so the word takes the two par words held before that edge
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) word <= '0;
    else        word <= {newer, older};
endmodule
