// Adaptation
module adapt #(
  parameter int          SETTLE     = 407,   // clk_ref cycles after a change, 2.6 us
  parameter int          CMP_WAIT   = 20,    // clk_ref cycles before each comparison
  parameter logic [3:0]  SW_CAL     = 4'd4,  // swing code of the lf trim
  parameter logic [7:0]  SIG_MARGIN = 8'd27, // signal check: trim codes above the zero trim, 17 to 19.5 mV at tt
  parameter logic [4:0]  REACH_CODE = 5'd10  // stage 3's code for the reach check, about 4 dB less boost
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,        // high: adapt; a rising run starts afresh
  input  logic       manual,     // skip the alpha search, use man_a*
  input  logic [4:0] man_a1, man_a2, man_a3,
  input  logic       compare,    // det_cmp, asynchronous
  output logic [4:0] a1, a2, a3,
  output logic       en2, en3,   // ctle enables of stages 2 and 3
  output logic [3:0] sw,
  output logic       swen,       // swing_dac enable: low, the limiter's output rests at zero
  output logic       lf, cal, swap,
  output logic [7:0] trim,       // det_trim code driven
  output logic [7:0] trim_lf, trim_hf,
  output logic       trim_lim,   // the lf or high-pass trim code at either end of its range
  output logic       sw_lim,     // the swing match ended at code 0 or 15 and the signal lay beyond it
  output logic       done,
  output logic       oor,        // out of reach
  output logic [7:0] decisions
);
  // Runs on clk_ref: zero and lf trims, signal check, swing match and
  // high-pass trim, alpha search and reach.
  // compare high: the signal's detector reads more than the reference's; a
  // positive trim code makes the reference read more. Trim codes are two's
  // complement (-128..127); the bisection runs on the offset-binary code
  // u = trim + 128, so trim = u with its top bit inverted.
  typedef enum logic [3:0] {
    IDLE, ZERO_TRIM, LF_TRIM, SIGNAL, SWING, SW_FLOOR, HF_TRIM, ENGAGE, REACH_CHK, SEARCH, DONE
  } st_t;
  st_t st;

  logic       go, d_done, d_more, d_less, equal;
  logic [7:0] u;        // trim trial, offset binary
  logic [2:0] bi;       // bit under trial
  logic [1:0] k;        // stage being searched
  logic [4:0] cur;      // alpha of stage k
  logic [7:0] u_kept, u_next, u_found;
  logic [3:0] sw_kept, sw_next, sw_step;
  logic [7:0] trim_zero;          // det_trim code that balances the detectors at zero input
  logic [8:0] thr_sum;
  logic [7:0] thr;                // det_trim code of the signal check

  decide #(.SETTLE(SETTLE), .CMP_WAIT(CMP_WAIT)) u_dec (
    .clk(clk), .rst_n(rst_n), .clr(!run), .go(go), .compare(compare),
    .swap(swap), .done(d_done), .more(d_more), .less(d_less));

  // bisection: keep the trial bit when the signal reads more
  always_comb begin
    equal   = !d_more && !d_less;
    u_kept  = d_more ? u : (u & ~(8'd1 << bi));
    u_next  = u_kept | (8'd1 << (bi - 3'd1));
    u_found = (equal ? u : u_kept) ^ 8'h80;
    sw_kept = d_more ? sw : (sw & ~(4'd1 << bi));
    sw_next = sw_kept | (4'd1 << (bi - 3'd1));
    // one swing code on an lf imbalance
    if (d_more && sw != 4'd15)     sw_step = sw + 4'd1;
    else if (d_less && sw != 4'd0) sw_step = sw - 4'd1;
    else                           sw_step = sw;
    case (k)
      2'd1:    cur = a1;
      2'd2:    cur = a2;
      default: cur = a3;
    endcase
  end

  // the signal check's trim: the zero trim plus the margin, saturating at
  // +127, so a zero trim above +100 leaves it less than the margin above
  assign thr_sum = {trim_zero[7], trim_zero} + {1'b0, SIG_MARGIN};
  assign thr     = (!thr_sum[8] && thr_sum[7]) ? 8'h7F : thr_sum[7:0];

  // sequence
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= IDLE; go <= 1'b0;
      a1 <= '0; a2 <= '0; a3 <= '0; sw <= '0; lf <= 1'b0; cal <= 1'b0;
      u <= 8'h80; bi <= '0; k <= 2'd1; trim_zero <= '0; sw_lim <= 1'b0;
      trim_lf <= '0; trim_hf <= '0; oor <= 1'b0; decisions <= '0;
    end else begin
      go <= 1'b0;
      if (!run) st <= IDLE;                       // hold the codes
      else if (st == IDLE) begin                  // 1: zero trim, swing_dac off
        a1 <= '0; a2 <= '0; a3 <= '0; k <= 2'd1;
        sw <= 4'd0; cal <= 1'b1; lf <= 1'b1;
        u <= 8'h80; bi <= 3'd7;
        trim_zero <= '0; trim_lf <= '0; trim_hf <= '0; sw_lim <= 1'b0;
        oor <= 1'b0; decisions <= '0;
        st <= ZERO_TRIM; go <= 1'b1;
      end else if (st == DONE) begin              // manual codes follow CTRL
        if (manual) begin a1 <= man_a1; a2 <= man_a2; a3 <= man_a3; end
      end else if (d_done) begin
        if (decisions != 8'hFF) decisions <= decisions + 8'd1;
        go <= 1'b1;
        case (st)
          ZERO_TRIM:
            if (bi == 0 || equal) begin             // 1: lf trim on the limiter
              trim_zero <= u_found;
              sw <= SW_CAL; u <= 8'h80; bi <= 3'd7; st <= LF_TRIM;
            end else begin u <= u_next; bi <= bi - 3'd1; end
          LF_TRIM:
            if (bi == 0 || equal) begin             // 2: signal check
              trim_lf <= u_found;
              cal <= 1'b0; sw <= 4'd0; st <= SIGNAL;
            end else begin u <= u_next; bi <= bi - 3'd1; end
          SIGNAL:
            if (d_more) begin                       // 3: swing match
              sw <= 4'b1000; bi <= 3'd3; st <= SWING;
            end                                     // else wait for a signal
          SWING:
            if (equal) begin                        // 3: high-pass trim
              cal <= 1'b1; lf <= 1'b0; u <= 8'h80; bi <= 3'd7; st <= HF_TRIM;
            end else if (bi == 0) begin
              sw <= sw_kept;
              if (sw_kept == 4'd0) st <= SW_FLOOR;  // less at code 1: try code 0
              else begin
                sw_lim <= sw_kept == 4'd15;         // more at code 15
                cal <= 1'b1; lf <= 1'b0; u <= 8'h80; bi <= 3'd7; st <= HF_TRIM;
              end
            end else begin sw <= sw_next; bi <= bi - 3'd1; end
          SW_FLOOR: begin                           // the swing stays at 0
            sw_lim <= d_less;
            cal <= 1'b1; lf <= 1'b0; u <= 8'h80; bi <= 3'd7; st <= HF_TRIM;
          end
          HF_TRIM:
            if (bi == 0 || equal) begin
              trim_hf <= u_found;
              cal <= 1'b0;
              if (manual) begin                     // manual codes
                a1 <= man_a1; a2 <= man_a2; a3 <= man_a3;
                st <= DONE; go <= 1'b0;
              end else begin                        // 4: engage stage 1
                a1 <= 5'd31; k <= 2'd1; lf <= 1'b1; st <= ENGAGE;
              end
            end else begin u <= u_next; bi <= bi - 3'd1; end
          ENGAGE: begin                             // one lf decision
            lf <= 1'b0; sw <= sw_step;
            if (k == 2'd3) begin                    // 5: all three at 31
              a3 <= REACH_CODE; st <= REACH_CHK;
            end else st <= SEARCH;
          end
          REACH_CHK: begin
            a3 <= 5'd31;
            if (d_more) st <= SEARCH;
            else begin oor <= 1'b1; st <= DONE; go <= 1'b0; end
          end
          SEARCH:
            if (d_more && cur != 5'd0) begin        // step down
              case (k)
                2'd1:    a1 <= cur - 5'd1;
                2'd2:    a2 <= cur - 5'd1;
                default: a3 <= cur - 5'd1;
              endcase
            end else if (d_less && cur == 5'd31 && k != 2'd3) begin
              k <= k + 2'd1; lf <= 1'b1; st <= ENGAGE;   // engage the next
              if (k == 2'd1) a2 <= 5'd31; else a3 <= 5'd31;
            end else begin st <= DONE; go <= 1'b0; end   // 6: stop here
          default: st <= IDLE;
        endcase
      end
    end

  // analog drive: enables, swing enable and trim one cycle after the codes,
  // inside the wait
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en2 <= 1'b0; en3 <= 1'b0; swen <= 1'b1; trim <= '0; trim_lim <= 1'b0;
    end else begin
      en2  <= a2 != 5'd0;                  // stages at alpha 0 powered down
      en3  <= a3 != 5'd0;
      swen <= st != ZERO_TRIM && st != SIGNAL;
      trim <= cal ? (u ^ 8'h80) : st == SIGNAL ? thr : (lf ? trim_lf : trim_hf);
      trim_lim <= trim_lf == 8'h80 || trim_lf == 8'h7F ||   // -128 or +127
                  trim_hf == 8'h80 || trim_hf == 8'h7F;
    end

  assign done = st == DONE;
endmodule
