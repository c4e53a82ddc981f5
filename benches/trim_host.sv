// trim_host: the trim bench's digital side, run by ngspice's d_cosim under Icarus Verilog
// (benches/trim.sp). It holds the trim state machine (rtl/rt_trim.sv) as a processor's side
// would use it, and drives the state machine's user port:
//   1. reset for the first rising edge of CLK, then idle;
//   2. a read of word 0 of the search (access 0, edge 3), with start (sampled on the same edge,
//      while the state machine is idle and passes the read through): the four words start as
//      the inverse of the checkerboard the search writes (benches/trim_ic.inc), so Q then holds
//      the inverse of what the search's first read expects, as every other read of the search
//      finds it;
//   3. the state machine writes the checkerboard, which flips every cell of the four words, and
//      searches;
//   4. once done and not fail: the timed read of the trim bench through the user port at the
//      latched code, on row 15, column group 3 (bit 3 in column 15, the drawn column), the
//      search's word 3, which holds 0101 and whose read left Q at 0101: access 0 writes 1010,
//      1 reads it, 2 writes 0101, 3 reads it. Each write flips the word, and across the two
//      reads every Q bit rises once and falls once; access 0 is set on the falling edge on
//      which done is first seen. `mark` rises on the falling edge before
//      access 0's edge;
//   5. `fin` rises half a period after the edge that follows access 3's (or as soon as the
//      search fails), and the deck stops its transient there.
// d_cosim takes one input vector and one output vector. The user port's levels change on CLK's
// falling edge.
`timescale 1ns / 1ps
module trim_host (
    input  logic [4:0]  din,   // {clk, q[3:0]}
    output logic [22:0] dout   // {fin, mark, first[2:0], sat, fail, done, trim[2:0], d[3:0], a[5:0], wen, cen}
);
  logic       clk;
  logic [3:0] q;
  assign {clk, q} = din;

  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       u_cen = 1'b1, u_wen = 1'b1;
  logic [5:0] u_a = '0;
  logic [3:0] u_d = '0;
  logic       mark = 1'b0, fin = 1'b0;

  logic       cen, wen, busy, done, fail, sat;
  logic [5:0] a;
  logic [3:0] d;
  logic [2:0] trim, first;

  rt_trim dut (
      .clk, .rst_n, .start, .u_cen, .u_wen, .u_a, .u_d,
      .cen, .wen, .a, .d, .trim, .q, .busy, .done, .fail, .sat, .first
  );

  assign dout = {fin, mark, first, sat, fail, done, trim, d, a, wen, cen};

  // falling edge n comes after rising edge n; what it sets is sampled by rising edge n + 1
  int n = 0;     // falling edges seen
  int t0 = -1;   // falling edge that sets timed access 0
  int tn;        // t0 as this falling edge sees it
  always @(negedge clk) begin
    tn = (t0 < 0 && n > 3 && done && !fail) ? n : t0;
    t0 <= tn;
    n <= n + 1;
    u_cen <= 1'b1;
    u_wen <= 1'b1;
    start <= 1'b0;
    if (n == 1) rst_n <= 1'b1;
    // 2. read of the search's word 0 (row 12, column group 0), and start, both on edge 3
    if (n == 2) begin
      u_cen <= 1'b0;
      u_a   <= {4'd12, 2'd0};
      start <= 1'b1;
    end
    // 4. the timed read
    if (tn >= 0 && n >= tn && n <= tn + 3) begin
      u_cen <= 1'b0;
      u_wen <= ((n - tn) % 2 == 1);
      u_a   <= 6'd63;
      u_d   <= ((n - tn) == 0) ? 4'b1010 : 4'b0101;
      if (n == tn) mark <= 1'b1;
    end
    // 5. the end
    if ((tn >= 0 && n == tn + 5) || (n > 3 && done && fail)) fin <= 1'b1;
  end
endmodule
