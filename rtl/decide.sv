// One chopped decision
module decide #(
  parameter int SETTLE   = 407,  // clk_ref cycles, 2.6 us = 6.7 tau at 0.39 us
  parameter int CMP_WAIT = 20    // clk_ref cycles, 128 ns: 100 ns after swap plus the synchroniser
) (
  input  logic clk,
  input  logic rst_n,
  input  logic clr,      // abandon a decision in progress
  input  logic go,       // settings changed on this edge: start a decision
  input  logic compare,  // det_cmp output, asynchronous
  output logic swap,
  output logic done,     // one-cycle pulse, result valid
  output logic more,     // signal reads more than the reference
  output logic less      // signal reads less
);
  // Wait for the detectors to settle after a change of the analog settings,
  // then compare twice with swap toggled between. Both agree: more or less.
  // They disagree: the two powers are equal within the comparator's offset
  // (more = less = 0).
  typedef enum logic [1:0] {IDLE, SETTLING, FIRST, SECOND} st_t;
  st_t st;
  logic [15:0] cnt;
  logic c_s, first;

  sync2 #(.W(1)) u_sync (.clk(clk), .rst_n(rst_n), .d(compare), .q(c_s));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= IDLE; cnt <= '0; first <= 1'b0;
      swap <= 1'b0; done <= 1'b0; more <= 1'b0; less <= 1'b0;
    end else begin
      done <= 1'b0;
      if (clr) st <= IDLE;
      else if (go) begin                       // restart on any change
        st  <= SETTLING;
        cnt <= 16'(SETTLE - 1);
      end else if (st != IDLE && cnt != 0)
        cnt <= cnt - 16'd1;
      else case (st)
        SETTLING: begin                        // settled: first comparison
          st  <= FIRST;
          cnt <= 16'(CMP_WAIT - 1);
        end
        FIRST: begin                           // sample, then chop
          first <= c_s;
          swap  <= ~swap;
          st    <= SECOND;
          cnt   <= 16'(CMP_WAIT - 1);
        end
        SECOND: begin                          // sample and judge
          more <= first & c_s;
          less <= ~first & ~c_s;
          done <= 1'b1;
          st   <= IDLE;
        end
        default: st <= IDLE;
      endcase
    end
endmodule
