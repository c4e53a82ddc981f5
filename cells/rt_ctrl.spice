* rt_ctrl: the macro's control block, built from sky130_fd_sc_hd cells (their transistor
* netlists from the kit). Ports:
*   in : CLK CEN WEN A5..A0 D3..D0 RDONE (replica detector) RWLF (far end of RWL)
*   out: RA5..RA2 (row address to the predecoders), DQ3..DQ0 (write data), ACTW (wordline
*        enable), ACTWR (replica wordline enable), PREB (precharge off when high),
*        SEL3..SEL0 / SELB3..SELB0 (column select, true and complement), WE (write enable),
*        SAE (sense enable)
* Sequence (architecture, access sequence):
* - CLK is buffered into 13 flops (CEN, WEN, A5..A0, D3..D0).
* - When a toggle flop clocked with the input flops changes (DR10, DR15: after their
*   clock-to-Q, so the address is settled), the pulse SET raises ACT through a NOR latch if
*   CEN was low.
* - PREB = ACT or RWLF: precharge turns off with ACT, and turns back on only after the far end
*   of RWL has fallen (DR8). SEL, SELB and WE are gated by PREB, so they follow the same edges.
* - ACTW (to the gated predecoder) and ACTWR (to the replica wordline's copy of it, in
*   rt_rowdec) both come from ACTW0 = ACT and PREB and not SAE, each through an and2 of the
*   same kind, so RWL and the far WL are built alike gate for gate (DR4). ACTW's rise also waits
*   for a copy of the detector and SAE path (the replica's detector stages, the nand3, the SAE
*   latch's nand2): RWL leads the far WL by that path's own delay, which cancels it, so that
*   t_res = (far WL to SAE) - (RWL to RBL's trip) stays small (DR4, DR16). Both fall together
*   with ACTW0, so RWL's far end still marks the end of the wordline (DR8).
* - Read: RDONE and ACT and read set the SAE latch; SAE ends ACT. SAE is held until precharge
*   turns back on (PREB low resets the latch): after the wordline has fallen, long after the
*   StrongARM has decided (DR6), and early enough that its reset kick on DL is taken by the DL
*   precharge before the next access (DR18; the first cut held SAE until the next CLK edge, and
*   the reset then lifted DL 0.1-0.3 V above VDD into the next read). Write: a write timer (RWL's
*   far end through three long-channel inverters, so it counts from the wordline's own rise)
*   ends ACT; RDONE is ignored and SAE stays low, so Q holds (DR7, DR22).
* Short delays are dlymetal6s2s_1 cells (dlygate4sd3 and clkdlybuf4s50 carry hvt PMOS of L=0.5,
* a bin that fails BSIM4's check at ss, doc/failures.md); the write timer's long delay is own
* long-channel inverters, since the kit's delay cells are 50-80 ps each at tt.
.subckt rt_ctrl CLK CEN WEN A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 RDONE RWLF RA5 RA4 RA3 RA2 DQ3 DQ2 DQ1 DQ0 ACTW ACTWR PREB SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 WE SAE VDD VSS
* clock buffer into the 13 flops (about 30 fF of clock pins and wire)
XCKB CLK VSS VSS VDD VDD CLKB sky130_fd_sc_hd__clkbuf_4
* input flops
XFCEN CLKB CEN VSS VSS VDD VDD CENQ sky130_fd_sc_hd__dfxtp_1
XFWEN CLKB WEN VSS VSS VDD VDD WENQ sky130_fd_sc_hd__dfxtp_1
XFA5 CLKB A5 VSS VSS VDD VDD RA5 sky130_fd_sc_hd__dfxtp_1
XFA4 CLKB A4 VSS VSS VDD VDD RA4 sky130_fd_sc_hd__dfxtp_1
XFA3 CLKB A3 VSS VSS VDD VDD RA3 sky130_fd_sc_hd__dfxtp_1
XFA2 CLKB A2 VSS VSS VDD VDD RA2 sky130_fd_sc_hd__dfxtp_1
XFA1 CLKB A1 VSS VSS VDD VDD AQ1 sky130_fd_sc_hd__dfxtp_1
XFA0 CLKB A0 VSS VSS VDD VDD AQ0 sky130_fd_sc_hd__dfxtp_1
* the four D flops are clocked only at a write's edge (read energy, DR19: in a read they only
* burned clock power): an integrated clock gate latches WRQ = not WEN and not CEN while CLK is
* low; DQ is needed only when WE rises, more than a nanosecond after the edge
XWRQ WEN CEN VSS VSS VDD VDD WRQ sky130_fd_sc_hd__nor2_1
XCKG CLKB WRQ VSS VSS VDD VDD GCLKD sky130_fd_sc_hd__dlclkp_1
XFD3 GCLKD D3 VSS VSS VDD VDD DQ3 sky130_fd_sc_hd__dfxtp_1
XFD2 GCLKD D2 VSS VSS VDD VDD DQ2 sky130_fd_sc_hd__dfxtp_1
XFD1 GCLKD D1 VSS VSS VDD VDD DQ1 sky130_fd_sc_hd__dfxtp_1
XFD0 GCLKD D0 VSS VSS VDD VDD DQ0 sky130_fd_sc_hd__dfxtp_1
* SET: a toggle flop of the same kind as the input flops changes state at their clock-to-Q at
* every edge; the XNOR of its output and the same output four delay cells later is low for a
* pulse that starts when the flops have settled (DR10, DR15) and tracks them over corners.
XTF CLKB TQN VSS VSS VDD VDD TQ sky130_fd_sc_hd__dfxtp_1
XTFI TQ VSS VSS VDD VDD TQN sky130_fd_sc_hd__inv_1
XTD1 TQ VSS VSS VDD VDD TQD1 sky130_fd_sc_hd__dlymetal6s2s_1
XTD2 TQD1 VSS VSS VDD VDD TQD2 sky130_fd_sc_hd__dlymetal6s2s_1
XTD3 TQD2 VSS VSS VDD VDD TQD3 sky130_fd_sc_hd__dlymetal6s2s_1
XTD4 TQD3 VSS VSS VDD VDD TQD4 sky130_fd_sc_hd__dlymetal6s2s_1
XTX TQ TQD4 VSS VSS VDD VDD TXN sky130_fd_sc_hd__xnor2_1
* SET = not TXN and not CENQ (an access was asked for at this edge)
XSET TXN CENQ VSS VSS VDD VDD SET sky130_fd_sc_hd__nor2_1
* ACT latch (NOR pair): set by SET, reset by END; kept small and light so that it flips
* within the SET pulse, and buffered (ACT feeds five gates and the write timer)
XACT1 END ACTN VSS VSS VDD VDD ACTL sky130_fd_sc_hd__nor2_1
XACT2 SET ACTL VSS VSS VDD VDD ACTN sky130_fd_sc_hd__nor2_1
XACTB ACTL VSS VSS VDD VDD ACT sky130_fd_sc_hd__buf_4
* power-up: a supply ramp left this latch set (RWL at 74 % of VDD at tt, power_up bench); a small
* MOS capacitor holds ACTL to VSS and one holds ACTN to VDD while the supply rises, so it comes
* up reset (about 6 fF each: small against the set pulse's drive)
XACTC1 VSS ACTL VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1.0 ad=0.22 as=0.22 pd=2.08 ps=2.08
XACTC2 VDD ACTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=1.0 ad=0.22 as=0.22 pd=2.08 ps=2.08
* precharge off from ACT until RWL's far end has fallen (DR8); buf_8 drives 16 columns, the
* SA precharge and the replica (about 80 fF)
XPRO ACT RWLF VSS VSS VDD VDD PREO sky130_fd_sc_hd__or2_2
XPRB PREO VSS VSS VDD VDD PREB sky130_fd_sc_hd__buf_8
XPRN PREB VSS VSS VDD VDD PREBN sky130_fd_sc_hd__inv_1
* wordline enables. ACTW0 = ACT and PREB and not SAE (nand3_2, inv_2): the wordline and RWL end
* as soon as the SAE latch is set, about 0.3 ns before ACT's own fall would end them, so the
* bitlines of all sixteen columns stop falling at the decision (read energy, DR19) and the
* restore starts from a smaller swing (DR17); both fall together with ACTW0, so RWL's far end
* still marks the wordline's end (DR8). ACTW drives the gated predecoder (about 28 fF,
* benches/rowdec.sp), ACTWR the replica wordline's predecoder copy (the same load): an and2_4
* each, rising through pin A. ACTW's rise waits for ACTWD, the copy of the detector and SAE path
* below; its fall follows ACTW0 at once.
XACW1 ACT PREB SAEN VSS VSS VDD VDD ACTWN sky130_fd_sc_hd__nand3_2
XACW2 ACTWN VSS VSS VDD VDD ACTW0 sky130_fd_sc_hd__inv_2
XAG2 ACTWD ACTW0 VSS VSS VDD VDD ACTW sky130_fd_sc_hd__and2_4
XAR2 ACTW0 VDD VSS VSS VDD VDD ACTWR sky130_fd_sc_hd__and2_4
* the copy of the detector and SAE path, driven by ACTWN's fall as the detector is by RBL's:
* detector stages 1-3 as in rt_replica (with its stage 4 as load), the nand3_1 and the SAE
* latch's nand2_4 into SAE's load (four rt_sa SAE inputs and the wire, about 25 fF, a stand-in
* capacitor). The write uses the same path: the first version bypassed it in a write through an
* or2 in each path, two more stages that the read paid for at ss (benches/steps.sp at ss).
XCD1P CD1 ACTWN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCD1N CD1 ACTWN VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the detector's first stage is slower on RBL's ramp than on ACTWN's sharp edge: this load on
* the copy's first stage (an nfet gate, about 35 fF) makes up the difference at mid codes
XCD1C VSS CD1 VSS VSS sky130_fd_pr__nfet_01v8 w=4.4 l=1.0 ad=1.28 as=1.28 pd=9.38 ps=9.38
XCD2P CD2 CD1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCD2N CD2 CD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCD3P CD3 CD2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCD3N CD3 CD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCD4P CD4 CD3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XCD4N CD4 CD3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCS1 CD3 VDD VDD VSS VSS VDD VDD CS1 sky130_fd_sc_hd__nand3_1
XCS2 CS1 VDD VSS VSS VDD VDD ACTWD sky130_fd_sc_hd__nand2_4
CCS2 ACTWD VSS 25f
* SAE latch (NAND pair, active-low inputs): set by RDONE in a read access (SSETB low; RDONE on
* the nand3's pin A, as the copy's), reset while PREB is low (precharge on, DR6, DR18). Its
* nand2_4 drives the four SA tails itself: a buf_4 after it added two stages to the path that
* RWL's lead must cancel, and to the access at ss.
XSS RDONE ACT WENQ VSS VSS VDD VDD SSETB sky130_fd_sc_hd__nand3_1
XSA1 SSETB SAEN VSS VSS VDD VDD SAE sky130_fd_sc_hd__nand2_4
XSA2 PREB SAE VSS VSS VDD VDD SAEN sky130_fd_sc_hd__nand2_1
* power-up: the same skew as the ACT latch, so SAE comes up low
XSAC1 VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1.0 ad=0.22 as=0.22 pd=2.08 ps=2.08
XSAC2 VDD SAEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=1.0 ad=0.22 as=0.22 pd=2.08 ps=2.08
* write timer (DR7, DR22): RWL's far end (it rises with the far WL) through two long-channel
* inverters, in a write only. Each stage is an nfet W=0.42 L=1.0 / pfet W=0.84 L=1.0 inverter
* loading the next one's gate (about 9 fF), about 0.45 ns a stage at tt (benches/ctrl.sp);
* counted from the wordline's own rise, the wordline stays high for the timer plus the end of
* the access, at least three flip times of the cell at every corner (benches/steps.sp prints
* both). The first cut's two stages from ACT held it 1.8-2.1 flip times (DR22); three stages
* from RWL's far end held it 2.14 ns at tt, 6.6 flip times, and left the bitlines 0.9 V short at
* the next edge (benches/steps.sp).
XWN1 ACTD1 RWLF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWP1 ACTD1 RWLF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWN2 ACTD2 ACTD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWP2 ACTD2 ACTD1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
* WT = not WENQ and ACTD2 and RWLF: RWL's far end has been high for the timer, in a write. RWLF
* in the gate ends WT as soon as RWL falls: ACTD2 alone stayed high about 2.5 ns after RWL fell
* at ss and held END over the next write's set pulse, which was lost (pattern at ss)
XWTN WENQ ACTD2 RWLF VSS VSS VDD VDD WT sky130_fd_sc_hd__and3b_1
* END = SAE or WT
XEND SAE WT VSS VSS VDD VDD END sky130_fd_sc_hd__or2_1
* write enable: a write access, within PREB's window (DR8)
XWE WENQ PREBN VSS VSS VDD VDD WEI sky130_fd_sc_hd__nor2_1
XWEB WEI VSS VSS VDD VDD WE sky130_fd_sc_hd__buf_2
* column select from A1 A0, within PREB's window
XA1N AQ1 VSS VSS VDD VDD AQ1N sky130_fd_sc_hd__inv_1
XA0N AQ0 VSS VSS VDD VDD AQ0N sky130_fd_sc_hd__inv_1
XS0 AQ1 AQ0 PREBN VSS VSS VDD VDD SELI0 sky130_fd_sc_hd__nor3_1
XS1 AQ1 AQ0N PREBN VSS VSS VDD VDD SELI1 sky130_fd_sc_hd__nor3_1
XS2 AQ1N AQ0 PREBN VSS VSS VDD VDD SELI2 sky130_fd_sc_hd__nor3_1
XS3 AQ1N AQ0N PREBN VSS VSS VDD VDD SELI3 sky130_fd_sc_hd__nor3_1
* SEL drives 8 NMOS legs (4 bits, both lines), SELB 8 PMOS legs: about 15 fF each with wire
XSB0 SELI0 VSS VSS VDD VDD SEL0 sky130_fd_sc_hd__buf_2
XSB1 SELI1 VSS VSS VDD VDD SEL1 sky130_fd_sc_hd__buf_2
XSB2 SELI2 VSS VSS VDD VDD SEL2 sky130_fd_sc_hd__buf_2
XSB3 SELI3 VSS VSS VDD VDD SEL3 sky130_fd_sc_hd__buf_2
XSN0 SELI0 VSS VSS VDD VDD SELB0 sky130_fd_sc_hd__inv_2
XSN1 SELI1 VSS VSS VDD VDD SELB1 sky130_fd_sc_hd__inv_2
XSN2 SELI2 VSS VSS VDD VDD SELB2 sky130_fd_sc_hd__inv_2
XSN3 SELI3 VSS VSS VDD VDD SELB3 sky130_fd_sc_hd__inv_2
.ends rt_ctrl
