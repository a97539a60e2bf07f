// Test top: the gearbox feeding the PRBS checker, as in the receiver.
module datapath_top (
  input  logic        clk_par,
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        mode31,
  input  logic [31:0] par,
  output logic [63:0] word,
  output logic        locked,
  output logic [31:0] errors
);
  gearbox gearbox (.clk_par(clk_par), .clk_word(clk_word), .rst_n(rst_n), .par(par), .word(word));
  prbs_chk prbs_chk (.clk_word(clk_word), .rst_n(rst_n), .enable(enable), .mode31(mode31), .word(word),
                     .locked(locked), .errors(errors));
endmodule
