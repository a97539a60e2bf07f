// Error count crossing
module count_cross #(
  parameter int W = 32
) (
  // word side
  input  logic         clk_word,
  input  logic         rst_w_n,   // asynchronous, with the logic's reset
  input  logic [W-1:0] count_w,   // live count, saturating
  // ref side
  input  logic         clk_ref,
  input  logic         rst_n,
  input  logic         clr,
  output logic [W-1:0] count_r
);
  // From clk_word to clk_ref by request and acknowledge. The word side holds
  // the count and toggles req; the ref side copies the held count once req
  // has passed two synchronising flops and one more, so the held count has
  // stood still for at least three clk_ref cycles when it is copied, and
  // returns the toggle as ack. The held count changes only after ack has
  // crossed back, at least two clk_word cycles after the copy. clr holds
  // count_r at zero and copies nothing, while the handshake runs on.
  logic [W-1:0] hold;
  logic req, ack, req_s, req_d, ack_s;

  // word side: capture and request when the last one is acknowledged
  sync2 #(.W(1)) u_ack (.clk(clk_word), .rst_n(rst_w_n), .d(ack), .q(ack_s));

  always_ff @(posedge clk_word or negedge rst_w_n)
    if (!rst_w_n) begin
      hold <= '0;
      req  <= 1'b0;
    end else if (ack_s == req) begin
      hold <= count_w;
      req  <= ~req;
    end

  // ref side: copy the held count when a new request arrives
  sync2 #(.W(1)) u_req (.clk(clk_ref), .rst_n(rst_n), .d(req), .q(req_s));

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      req_d   <= 1'b0;
      count_r <= '0;
      ack     <= 1'b0;
    end else begin
      req_d <= req_s;
      if (req_d != ack) begin
        count_r <= clr ? '0 : hold;
        ack     <= req_d;
      end else if (clr) count_r <= '0;
    end
endmodule
