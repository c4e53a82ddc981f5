// rt_trim: the replica trim search of ratiotimed-sram (specification, trim search; architecture,
// trim and later parts). After reset and a start it writes a checkerboard to four words once,
// then tries the trim codes from 0 (fastest) to 7, reading the four words at each code. The first
// code whose sixteen bits all read right, plus three, is latched and drives TRIM from then on
// (saturating at 7, flag sat); if no code passes, fail is raised and TRIM stays at 7, the
// slowest code, the most split a failed part can have.
//
// Timing against the macro (one CLK, its rising edge starts an access):
// - The search's state advances on CLK's rise. The macro's CEN, WEN, A and D are decoded from
//   it (and muxed with the user's port), so they change a clock-to-output after a rise and hold
//   until after the next: a whole cycle of setup, and hold from the logic's own delay, as from a
//   processor's flops on the same clock (flow/rt_trim.sdc times both against the macro's input
//   cells). TRIM, which feeds the replica's load switches and no flop, is registered on CLK's
//   fall. (A first version registered all five on the fall: the fall flops' clock-to-Q, the
//   port mux and its buffer missed the half cycle by 0.59 ns at the slow corner, flow/.)
// - Q holds a read's data from its access time (at most 4.0 ns, the specification's read access)
//   until the next read's data arrives (at least the fast corner's access after the next edge):
//   it is registered on the rising edge after the read, so no macro delay reaches a flop's D in
//   less than a cycle.
// - TRIM changes only between accesses: each code's four reads are followed by two idle cycles
//   (CEN high), in which the last read's data is registered and compared; the next code is set
//   on the falling edge after them, 2.5 periods after the last read's edge, when that access
//   and its precharge have ended.
// - When idle (after reset, or once a search has ended) the user's port passes through to the
//   macro (a mux only), and TRIM holds the latched code (RESET_CODE until a search ends).
//   start is a level, sampled on each rising edge while idle: a one-cycle pulse runs one search
//   (held high, the searches repeat). A start while a search runs is ignored. A reset (rst_n
//   low, asynchronous) aborts a search and returns TRIM to RESET_CODE at once: an access under
//   way when it does may read wrong.
//
// The four words: w = 0..3 at row ROW0 + w, column group w (A[5:2] = ROW0 + w, A[1:0] = w), so
// each column group and the last row (the farthest from the sense amplifiers) are read; word w
// holds D[i] = (w + i) mod 2, so consecutive reads return the two complementary words and every
// Q bit changes at every read.
`timescale 1ns / 1ps
module rt_trim #(
    parameter logic [3:0] ROW0       = 4'd12,  // first of the four rows the search uses
    parameter logic [2:0] RESET_CODE = 3'd3    // TRIM before a search ends: the least trimmed code
) (
    input  logic       clk,        // the macro's CLK
    input  logic       rst_n,      // asynchronous reset, active low
    input  logic       start,      // sampled on CLK's rise while idle: starts a search
    // the user's port, passed to the macro while idle
    input  logic       u_cen,
    input  logic       u_wen,
    input  logic [5:0] u_a,
    input  logic [3:0] u_d,
    // to and from the macro
    output logic       cen,
    output logic       wen,
    output logic [5:0] a,
    output logic [3:0] d,
    output logic [2:0] trim,
    input  logic [3:0] q,
    // status
    output logic       busy,       // a search runs (registered on CLK's fall: status only)
    output logic       done,       // the last search has ended (pass or fail); cleared by start
    output logic       fail,       // no code read all sixteen bits right
    output logic       sat,        // first + 3 exceeded 7: TRIM saturated at 7
    output logic [2:0] first       // the first code that read right (valid with done and !fail)
);

  typedef enum logic [2:0] {
    S_IDLE,   // user's port through; TRIM = latched code
    S_START,  // one idle access: TRIM still holds the old code through a user access just made
    S_WRITE,  // four writes, word = idx
    S_READ,   // four reads at code = c, word = idx
    S_GAP1,   // two idle accesses after a code's reads: the last read is registered, then compared
    S_GAP2
  } state_t;

  state_t     state;
  logic [1:0] idx;       // word within a phase
  logic [2:0] c;         // code under test
  logic [2:0] code;      // latched code
  logic       err;       // a read at code c so far read wrong
  // read pipeline: the read issued for the next edge (pend1), then the one whose Q is in q_r
  logic       pend1_v, pend2_v;
  logic [3:0] pend1_x, pend2_x;
  logic [3:0] q_r;

  // word idx's data: D[i] = (idx + i) mod 2
  logic [3:0] wd;
  assign wd = {~idx[0], idx[0], ~idx[0], idx[0]};

  // the access the state asks for at the next rising edge
  logic       n_cen, n_wen;
  logic [5:0] n_a;
  logic [3:0] n_d;
  logic [2:0] n_trim;
  always_comb begin
    n_cen  = 1'b1;
    n_wen  = 1'b1;
    n_a    = {ROW0 + {2'b00, idx}, idx};
    n_d    = wd;
    n_trim = c;
    case (state)
      S_IDLE:  n_trim = code;
      S_START: n_trim = code;
      S_WRITE: begin n_cen = 1'b0; n_wen = 1'b0; end
      S_READ:  n_cen = 1'b0;
      default: ;  // S_GAP1, S_GAP2: idle accesses at the code under test
    endcase
  end

  // the comparison of the read registered in q_r (complete one edge after the read's Q arrives)
  logic miss, err_n;
  assign miss  = pend2_v && (q_r != pend2_x);
  assign err_n = err || miss;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= S_IDLE;
      idx   <= '0;
      c     <= '0;
      code  <= RESET_CODE;
      err   <= 1'b0;
      done  <= 1'b0;
      fail  <= 1'b0;
      sat   <= 1'b0;
      first <= '0;
      pend1_v <= 1'b0;
      pend2_v <= 1'b0;
      pend1_x <= '0;
      pend2_x <= '0;
      q_r     <= '0;
    end else begin
      q_r     <= q;
      pend1_v <= (state == S_READ);
      pend1_x <= wd;
      pend2_v <= pend1_v;
      pend2_x <= pend1_x;
      err     <= err_n;
      case (state)
        S_IDLE:
          if (start) begin
            state <= S_START;
            done  <= 1'b0;
            fail  <= 1'b0;
            sat   <= 1'b0;
          end
        S_START: begin
          state <= S_WRITE;
          idx   <= '0;
          c     <= '0;
        end
        S_WRITE: begin
          idx <= idx + 2'd1;
          if (idx == 2'd3) begin
            state <= S_READ;
            err   <= 1'b0;
          end
        end
        S_READ: begin
          idx <= idx + 2'd1;
          if (idx == 2'd3) state <= S_GAP1;
        end
        S_GAP1: state <= S_GAP2;
        S_GAP2: begin
          // every read of code c has been compared: err_n covers the last one
          err <= 1'b0;
          if (!err_n) begin
            state <= S_IDLE;
            done  <= 1'b1;
            first <= c;
            code  <= (c > 3'd4) ? 3'd7 : c + 3'd3;
            sat   <= (c > 3'd4);
          end else if (c == 3'd7) begin
            state <= S_IDLE;
            done  <= 1'b1;
            fail  <= 1'b1;
            code  <= 3'd7;
          end else begin
            state <= S_READ;
            c     <= c + 3'd1;
          end
        end
        default: state <= S_IDLE;
      endcase
    end
  end

  // TRIM and the busy flag, registered on CLK's fall: TRIM changes half a cycle after the rise
  // that moved the state (2.5 periods after a code's last read), never near an access's edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      trim <= RESET_CODE;
    end else begin
      busy <= (state != S_IDLE);
      trim <= n_trim;
    end
  end

  // CEN, WEN, A, D for the access at the next rising edge: the search's while it runs, else the
  // user's (they may glitch after a rise while the state decodes; the macro samples them only at
  // the next rise)
  logic s_busy;
  assign s_busy = (state != S_IDLE);
  assign cen    = s_busy ? n_cen : u_cen;
  assign wen    = s_busy ? n_wen : u_wen;
  assign a      = s_busy ? n_a   : u_a;
  assign d      = s_busy ? n_d   : u_d;

endmodule
