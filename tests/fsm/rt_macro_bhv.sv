// rt_macro_bhv: a behavioural model of the macro's port, for the trim state machine's own bench
// (tests/fsm/tb_fsm.sv). It is no model of the circuit: it stores 64 words of 4 bits, returns a
// read's data one access time after CLK's rise, and reads wrong at a TRIM code below a chosen
// first passing code, in one of the ways listed at read_data. It checks the rules that the state
// machine must keep at the macro's port and counts each breach:
// - n_setup, n_hold: CEN stable T_SU before and T_HD after every CLK rise; WEN, A, D and TRIM
//   too at an access (CEN low at the rise).
// - n_trim: TRIM changes only between accesses: never from an access's rise until T_BUSY after
//   it. A change before the access's data has arrived makes that data unknown (Q goes to x).
// - n_x: an unknown CEN at a rise, or an unknown WEN, A, TRIM (and D, for a write) at an access.
// - n_toggle: every read expects, on every Q bit, a value other than the read before expected
//   (the right data of the two words); the first read after power_up has none before it.
// - n_noflip: every write flips every cell it writes. The array starts opposite the
//   checkerboard (chk), so that the search's writes flip all sixteen cells they write.
// The first breach is kept in first_viol, with its time.
`timescale 1ns / 1ps
module rt_macro_bhv #(
    parameter real T_ACC  = 4.0,  // CLK rise to Q of a read, ns: 4.0 the slow corner's limit, 1.9
                                  // the fast corner's measured access
    parameter real T_SU   = 1.0,  // inputs stable before CLK's rise, ns
    parameter real T_HD   = 1.0,  // and after it, ns
    parameter real T_BUSY = 5.0   // an access lasts a whole 5 ns period from its rise, ns
) (
    input  logic       CLK,
    input  logic       CEN,
    input  logic       WEN,
    input  logic [5:0] A,
    input  logic [3:0] D,
    output logic [3:0] Q,
    input  logic [2:0] TRIM
);

  // how reads fail at TRIM < first_pass
  localparam int F_ALL    = 0;  // every bit of every word reads inverted
  localparam int F_WORD   = 1;  // the word at fail_a reads inverted
  localparam int F_BIT    = 2;  // bit fail_bit of the word at fail_a reads inverted
  localparam int F_STUCK  = 3;  // Q is not driven: it holds the read before
  localparam int F_BIT0   = 4;  // bit fail_bit of every word reads 0
  localparam int F_LAST   = 5;  // F_BIT at code first_pass - 1 alone, F_ALL below it

  logic [3:0] mem[64];
  int         first_pass;  // the first TRIM code that reads right; 8: none
  int         fmode;
  logic [5:0] fail_a;
  int         fail_bit;

  int n_wr, n_rd, n_wr_bits, n_flip_bits;
  int n_setup, n_hold, n_trim, n_x, n_toggle, n_noflip;
  string   first_viol;
  realtime t_first_viol;

  // the last access, as the bench may read it
  logic [5:0] last_a;
  logic [2:0] last_trim;
  logic       last_wen;

  realtime t_rise, t_acc, t_cen, t_wen, t_a, t_d, t_trim;
  logic    acc_at_rise;  // the last rise started an access
  logic    rd_at_rise;   // and it was a read
  logic [3:0] prev_right;
  logic       have_prev;

  // the checkerboard the search writes: D[i] = (A[0] + i) mod 2, which for the search's word w
  // (A[1:0] = w) is its D[i] = (w + i) mod 2
  function automatic logic [3:0] chk(input logic [5:0] a);
    return a[0] ? 4'b0101 : 4'b1010;
  endfunction

  // the data a read returns at code trim
  function automatic logic [3:0] read_data(input logic [5:0] a, input logic [2:0] trim);
    logic [3:0] right;
    right = mem[a];
    if (int'(trim) >= first_pass) return right;
    case (fmode)
      F_ALL:   return ~right;
      F_WORD:  return (a == fail_a) ? ~right : right;
      F_BIT:   return (a == fail_a) ? right ^ (4'b1 << fail_bit) : right;
      F_STUCK: return Q;
      F_BIT0:  return right & ~(4'b1 << fail_bit);
      F_LAST:  return (int'(trim) == first_pass - 1)
                   ? ((a == fail_a) ? right ^ (4'b1 << fail_bit) : right) : ~right;
      default: return 4'bxxxx;
    endcase
  endfunction

  task automatic viol(inout int n, input string what);
    n++;
    if (first_viol == "") begin
      first_viol   = what;
      t_first_viol = $realtime;
    end
  endtask

  // the state at power-up: the array opposite the checkerboard, Q unknown, no breach counted
  task automatic power_up();
    for (int i = 0; i < 64; i++) mem[i] = ~chk(6'(i));
    Q = 4'bxxxx;
    n_wr = 0; n_rd = 0; n_wr_bits = 0; n_flip_bits = 0;
    n_setup = 0; n_hold = 0; n_trim = 0; n_x = 0; n_toggle = 0; n_noflip = 0;
    first_viol = "";
    t_first_viol = 0;
    t_rise = -1e9; t_acc = -1e9;
    t_cen = -1e9; t_wen = -1e9; t_a = -1e9; t_d = -1e9; t_trim = -1e9;
    acc_at_rise = 1'b0;
    rd_at_rise  = 1'b0;
    have_prev   = 1'b0;
    last_a = 'x; last_trim = 'x; last_wen = 'x;
  endtask

  // the failure: reads at a code below first fail as mode says (word a, bit b where it names one)
  task automatic set_fail(input int first, input int mode, input logic [5:0] a, input int b);
    first_pass = first;
    fmode      = mode;
    fail_a     = a;
    fail_bit   = b;
  endtask

  initial begin
    power_up();
    set_fail(0, F_ALL, '0, 0);
  end

  // input changes: hold after a rise, and TRIM against the access under way
  always @(CEN) begin
    if ($realtime - t_rise < T_HD)
      viol(n_hold, $sformatf("CEN changed %.2f ns after CLK's rise", $realtime - t_rise));
    t_cen = $realtime;
  end
  always @(WEN) begin
    if (acc_at_rise && $realtime - t_rise < T_HD)
      viol(n_hold, $sformatf("WEN changed %.2f ns after an access's rise", $realtime - t_rise));
    t_wen = $realtime;
  end
  always @(A) begin
    if (acc_at_rise && $realtime - t_rise < T_HD)
      viol(n_hold, $sformatf("A changed %.2f ns after an access's rise", $realtime - t_rise));
    t_a = $realtime;
  end
  always @(D) begin
    if (acc_at_rise && $realtime - t_rise < T_HD)
      viol(n_hold, $sformatf("D changed %.2f ns after an access's rise", $realtime - t_rise));
    t_d = $realtime;
  end
  always @(TRIM) begin
    if ($realtime - t_acc < T_BUSY) begin
      viol(n_trim, $sformatf("TRIM changed to %0d %.2f ns after an access's rise (TRIM %0d there)",
                             TRIM, $realtime - t_acc, last_trim));
      // a read whose data has not arrived yet reads unknown
      if (rd_at_rise && $realtime < t_acc + T_ACC) Q <= #(t_acc + T_ACC - $realtime) 4'bxxxx;
    end
    t_trim = $realtime;
  end

  always @(posedge CLK) begin
    logic [3:0] right, same;
    t_rise = $realtime;
    acc_at_rise = 1'b0;
    rd_at_rise  = 1'b0;
    if ($realtime - t_cen < T_SU)
      viol(n_setup, $sformatf("CEN changed %.2f ns before CLK's rise", $realtime - t_cen));
    if ($isunknown(CEN)) viol(n_x, "CEN unknown at CLK's rise");
    else if (CEN == 1'b0) begin
      acc_at_rise = 1'b1;
      t_acc       = $realtime;
      if ($realtime - t_wen < T_SU) viol(n_setup, "WEN changed within T_SU before an access");
      if ($realtime - t_a < T_SU) viol(n_setup, "A changed within T_SU before an access");
      if ($realtime - t_trim < T_SU) viol(n_setup, "TRIM changed within T_SU before an access");
      if ($isunknown({WEN, A, TRIM})) viol(n_x, "WEN, A or TRIM unknown at an access");
      last_a    = A;
      last_trim = TRIM;
      last_wen  = WEN;
      if (WEN == 1'b0) begin
        if ($realtime - t_d < T_SU) viol(n_setup, "D changed within T_SU before a write");
        if ($isunknown(D)) viol(n_x, "D unknown at a write");
        n_wr++;
        n_wr_bits += 4;
        n_flip_bits += $countones(mem[A] ^ D);
        if ((mem[A] ^ D) != 4'b1111)
          viol(n_noflip, $sformatf("a write of %b to A=%0d over %b flips not every cell", D, A,
                                   mem[A]));
        mem[A] = D;
      end else if (WEN == 1'b1) begin
        n_rd++;
        rd_at_rise = 1'b1;
        right = mem[A];
        if (have_prev) begin
          same = ~(right ^ prev_right);
          if (same != 4'b0000)
            viol(n_toggle, $sformatf("a read of A=%0d expects %b after a read that expected %b",
                                     A, right, prev_right));
        end
        prev_right = right;
        have_prev  = 1'b1;
        Q <= #(T_ACC) read_data(A, TRIM);
      end
    end
  end

endmodule
