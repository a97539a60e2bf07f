// Two-flop synchroniser
module sync2 #(
  parameter int W = 1
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [W-1:0] d,      // from another clock domain
  output logic [W-1:0] q
);
  // For level signals, one bit a lane; asynchronous reset.
  logic [W-1:0] s1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      s1 <= '0;
      q  <= '0;
    end else begin
      s1 <= d;
      q  <= s1;
    end
endmodule
