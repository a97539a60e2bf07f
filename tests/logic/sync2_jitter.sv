// Test stand-in for rtl/sync2.sv: each change of each bit reaches the
// first flop a random extra cycle late, as a metastable flop may resolve.
module sync2 #(
  parameter int W = 1
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [W-1:0] d,
  output logic [W-1:0] q
);
  logic [W-1:0] s1, late;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      s1 <= '0; q <= '0; late <= '0;
    end else begin
      for (int i = 0; i < W; i++)
        if (d[i] != s1[i] && !late[i] && $urandom_range(1, 0) == 1) late[i] <= 1'b1;
        else begin s1[i] <= d[i]; late[i] <= 1'b0; end
      q <= s1;
    end
endmodule
