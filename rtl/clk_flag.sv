// Word-clock alive flag
module clk_flag (
  input  logic clk_word,
  input  logic rst_n,
  output logic tog
);
  // Toggles every 16 clk_word cycles, for the clock watch on clk_ref.
  logic [3:0] cnt;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      cnt <= '0;
      tog <= 1'b0;
    end else begin
      cnt <= cnt + 4'd1;
      if (cnt == 4'd15) tog <= ~tog;
    end
endmodule
