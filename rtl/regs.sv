// Register block
//
// A simple synchronous bus on clk_ref. Writes take effect on the clock edge
// with wr high; rdata is registered, valid the cycle after addr. Unused bits
// and addresses read 0; writes to read-only registers are ignored.
//
// addr  name         bits     access  meaning
// 0x0   CTRL         0        rw      enable (1 after reset: bias on from reset)
//                    1        w       restart (write 1: one-cycle pulse, reads 0)
//                    2        rw      manual alpha (ALPHA1..3 written are used)
//                    3        rw      PRBS31 (0: PRBS7)
// 0x1   STATUS       2:0      r       state: 0 off, 1 bias wait, 2 clock check,
//                                     3 adapt, 4 lock, 5 ready, 6 halted
//                    3        r       ready
//                    4        r       out of reach
//                    5        r       time-out
//                    6        r       word clock running
//                    7        r       clock lost (sticky until restart)
//                    8        r       lf or high-pass trim code at its limit
//                                     (-128 or +127)
//                    9        r       PRBS lock
//                    10       r       swing code at its limit: the signal read less than
//                                     the reference at code 0, or more at code 15
//                    11       r       lock lost (sticky until restart): the checker
//                                     re-seeded after four words in a row with more
//                                     than 48 of 64 bits wrong
//                    14:12    r       state whose time-out fired
// 0x2   ALPHA1       4:0      rw      read: code driven; write: manual code
// 0x3   ALPHA2       4:0      rw      as ALPHA1
// 0x4   ALPHA3       4:0      rw      as ALPHA1
// 0x5   SWING        3:0      r       swing_dac code
// 0x6   TRIM_HF      7:0      r       det_trim code, high-pass (two's complement)
// 0x7   TRIM_LF      7:0      r       det_trim code, lf (two's complement)
// 0x8   STAGE_EN     2:0      r       ctle enables of stages 1 (always on), 2, 3
// 0x9   PRBS_ERRORS  31:0     r       error count, saturating: wrong bits while
//                                     locked, one a word with a zero run while
//                                     unlocked; 0 from a restart until the
//                                     checker is enabled again
// 0xA   SETTLE       23:0     r       clk_ref cycles the adaptation took
//                    31:24    r       decisions it took
module regs (
  input  logic        clk,
  input  logic        rst_n,
  // bus
  input  logic [3:0]  addr,
  input  logic [31:0] wdata,
  input  logic        wr,
  output logic [31:0] rdata,
  // control out
  output logic        enable, restart, manual, prbs31,
  output logic [4:0]  man_a1, man_a2, man_a3,
  // status in
  input  logic [2:0]  state, to_state,
  input  logic        ready, oor, timeout, wclk_run, clk_lost, trim_lim, lock,
  input  logic        sw_lim, lock_lost,
  input  logic [4:0]  a1, a2, a3,
  input  logic [3:0]  sw,
  input  logic [7:0]  trim_hf, trim_lf,
  input  logic        en2, en3,
  input  logic [31:0] errors,
  input  logic [23:0] settle,
  input  logic [7:0]  decisions
);
  localparam logic [3:0] CTRL = 4'h0, STATUS = 4'h1, ALPHA1 = 4'h2, ALPHA2 = 4'h3,
    ALPHA3 = 4'h4, SWING = 4'h5, TRIM_HF = 4'h6, TRIM_LF = 4'h7, STAGE_EN = 4'h8,
    PRBS_ERRORS = 4'h9, SETTLE = 4'hA;

  // writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable <= 1'b1; restart <= 1'b0; manual <= 1'b0; prbs31 <= 1'b0;
      man_a1 <= '0; man_a2 <= '0; man_a3 <= '0;
    end else begin
      restart <= wr && addr == CTRL && wdata[1];
      if (wr)
        case (addr)
          CTRL:    {prbs31, manual, enable} <= {wdata[3], wdata[2], wdata[0]};
          ALPHA1:  man_a1 <= wdata[4:0];
          ALPHA2:  man_a2 <= wdata[4:0];
          ALPHA3:  man_a3 <= wdata[4:0];
          default: ;
        endcase
    end

  // reads
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rdata <= '0;
    else
      case (addr)
        CTRL:        rdata <= {28'd0, prbs31, manual, 1'b0, enable};
        STATUS:      rdata <= {17'd0, to_state, lock_lost, sw_lim, lock, trim_lim, clk_lost,
                               wclk_run, timeout, oor, ready, state};
        ALPHA1:      rdata <= {27'd0, a1};
        ALPHA2:      rdata <= {27'd0, a2};
        ALPHA3:      rdata <= {27'd0, a3};
        SWING:       rdata <= {28'd0, sw};
        TRIM_HF:     rdata <= {24'd0, trim_hf};
        TRIM_LF:     rdata <= {24'd0, trim_lf};
        STAGE_EN:    rdata <= {29'd0, en3, en2, 1'b1};
        PRBS_ERRORS: rdata <= errors;
        SETTLE:      rdata <= {decisions, settle};
        default:     rdata <= '0;
      endcase
endmodule
