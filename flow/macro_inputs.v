// The macro's input stage as rt_ctrl builds it from sky130_fd_sc_hd cells, for
// flow/macro_inputs.tcl: CLK through a clkbuf_8 into dfxtp_1 flops (WEN, A, D), CEN through an
// xnor2 into the toggle flop's D, CEN and WEN through a nor2_1 into the clock gate dlclkp_1.
module macro_inputs (
    input  CLK, A, CEN, WEN,
    output Q, WQ, TQ, GCLK
);
  wire clkb, wrq, tx;
  sky130_fd_sc_hd__clkbuf_8 ckb  (.A(CLK), .X(clkb));
  sky130_fd_sc_hd__dfxtp_1  fa   (.CLK(clkb), .D(A), .Q(Q));
  sky130_fd_sc_hd__dfxtp_1  fw   (.CLK(clkb), .D(WEN), .Q(WQ));
  sky130_fd_sc_hd__xnor2_1  tgl  (.A(TQ), .B(CEN), .Y(tx));
  sky130_fd_sc_hd__dfxtp_1  ft   (.CLK(clkb), .D(tx), .Q(TQ));
  sky130_fd_sc_hd__nor2_1   nwr  (.A(WEN), .B(CEN), .Y(wrq));
  sky130_fd_sc_hd__dlclkp_1 ckg  (.CLK(clkb), .GATE(wrq), .GCLK(GCLK));
endmodule
