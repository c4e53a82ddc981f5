* rt_ctrl: the macro's control block, built from sky130_fd_sc_hd cells (their transistor
* netlists from the kit). Ports:
*   in : CLK CEN WEN A5..A0 D3..D0 RDONE (replica detector) RWLF (far end of RWL)
*   out: RA5..RA2 (row address to the predecoders), DQ3..DQ0 (write data), ACTW (wordline
*        enable), ACTWR (replica wordline enable), PREB (precharge off when high),
*        SEL3..SEL0 / SELB3..SELB0 (column select, true and complement), WE (write enable),
*        SAE (sense enable)
* Sequence (architecture, access sequence):
* - CLK is buffered into 12 flops (WEN, A5..A0, D3..D0, and the toggle flop below).
* - A toggle flop clocked with the input flops changes state at an edge with CEN low (its D is
*   XNOR(TQ, CEN)); the XNOR of TQ and TQ six delay cells later is then low for a pulse, TXN,
*   that starts at the flops' clock-to-Q (DR10, DR15: the address is settled) and tracks them
*   over the corners. TXN sets the ACT latch directly. (The first version toggled at every edge
*   and gated a NOR latch's set with a CEN flop: two stages more. With four delay cells the pulse
*   was too short for the NAND latch to hold itself in a run with a looser tolerance; six hold it.)
* - PREB = ACT or RWLF, as NAND(not ACT, not RWLF) into the precharge gates: precharge turns off
*   with ACT, and turns back on only after the far end of RWL has fallen (DR8). SEL, SELB and WE
*   are gated by PREB, so they follow the same edges.
* - ACTWN = NAND(ACT, SAEN): the wordlines rise with ACT and end when the SAE latch is set. ACTWR
*   (to the replica wordline's copy of the gated predecoder, in rt_rowdec) is its inverse; ACTW
*   (to the gated predecoder) waits in addition for a copy of the detector and SAE path driven
*   by ACTWN's fall: RWL leads the far WL by that path's delay, which cancels it, so that
*   t_res = (far WL to SAE) - (RWL to RBL's trip) stays small (DR4, DR16). Both fall with
*   ACTWN, so RWL's far end still marks the end of the wordline (DR8).
* - Read: RDONE and ACT and read set the SAE latch; SAE ends ACT. SAE is held until precharge
*   turns back on (PREB low resets the latch): after the wordline has fallen, long after the
*   StrongARM has decided (DR6), and early enough that its reset kick on DL is taken by the DL
*   precharge before the next access (DR18). Write: a write timer (RWL's far end through two
*   long-channel inverters, so it counts from the wordline's own rise) ends ACT; RDONE is
*   ignored and SAE stays low, so Q holds (DR7, DR22).
* Stage count from CLK to RWL: clkbuf, flop, XNOR, NAND latch, NAND, inverter, predecoder, three
* driver stages. The version before had a CEN flop's NOR, a NOR latch and its buffer, and waited
* for PREB in ACTW's NAND3 (0.35 ns at tt): CLK to RWL 1.76 ns at tt and about 2.75 ns at ss, so
* the access at 1.62 V overran the 5 ns cycle; this one 1.00 ns at tt (steps at tt) and 1.58 ns
* at ss before the clkbuf_8 (steps at ss), the lead's runs (doc/failures.md).
* Short delays are dlymetal6s2s_1 cells (dlygate4sd3 and clkdlybuf4s50 carry hvt PMOS of L=0.5,
* a bin that fails BSIM4's check at ss, doc/failures.md); the write timer's long delay is own
* long-channel inverters, since the kit's delay cells are 50-80 ps each at tt.
.subckt rt_ctrl CLK CEN WEN A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 RDONE RWLF RA5 RA4 RA3 RA2 DQ3 DQ2 DQ1 DQ0 ACTW ACTWR PREB SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 WE SAE VDD VSS
* clock buffer into the 12 flops and the clock gate (about 30 fF of clock pins and wire); a
* clkbuf_8, and the pulse's xnor2_2 and SSETB's nand3_2 below, took 26 ps off the access at ss
* (trim at ss, the lead's runs: 4.007 -> 3.981 ns)
XCKB CLK VSS VSS VDD VDD CLKB sky130_fd_sc_hd__clkbuf_8
* input flops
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
* TXN: the toggle flop, of the same kind as the input flops, changes state at their clock-to-Q
* when CEN was low at the edge; the XNOR of its output and the same output six delay cells later
* is low for a pulse (about 0.6 ns at tt) that starts when the flops have settled (DR10, DR15)
XTF CLKB TD VSS VSS VDD VDD TQ sky130_fd_sc_hd__dfxtp_1
XTFD TQ CEN VSS VSS VDD VDD TD sky130_fd_sc_hd__xnor2_1
XTD1 TQ VSS VSS VDD VDD TQD1 sky130_fd_sc_hd__dlymetal6s2s_1
XTD2 TQD1 VSS VSS VDD VDD TQD2 sky130_fd_sc_hd__dlymetal6s2s_1
XTD3 TQD2 VSS VSS VDD VDD TQD3 sky130_fd_sc_hd__dlymetal6s2s_1
XTD4 TQD3 VSS VSS VDD VDD TQD4 sky130_fd_sc_hd__dlymetal6s2s_1
XTD5 TQD4 VSS VSS VDD VDD TQD5 sky130_fd_sc_hd__dlymetal6s2s_1
XTD6 TQD5 VSS VSS VDD VDD TQD6 sky130_fd_sc_hd__dlymetal6s2s_1
XTX TQ TQD6 VSS VSS VDD VDD TXN sky130_fd_sc_hd__xnor2_2
* ACT latch (NAND pair): set by TXN low, reset by ENDN low. ACT's nand2_4 drives ACTWN's
* nand2_4, the precharge inverter, the SAE set nand3 and the latch's own nand2_2 (about 25 fF)
XACT1 TXN ACTB VSS VSS VDD VDD ACT sky130_fd_sc_hd__nand2_4
XACT2 ACT ENDN VSS VSS VDD VDD ACTB sky130_fd_sc_hd__nand2_2
* power-up: a supply ramp left this latch set (RWL at 74 % of VDD at tt, power_up bench); a small
* MOS capacitor holds ACT to VSS and one holds ACTB to VDD while the supply rises, so it comes
* up reset (about 6 fF each: small against the set pulse's drive)
XACTC1 VSS ACT VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1.0 ad=0.22 as=0.22 pd=2.08 ps=2.08
XACTC2 VDD ACTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=1.0 ad=0.22 as=0.22 pd=2.08 ps=2.08
* precharge off from ACT until RWL's far end has fallen (DR8): PREB = NAND(not ACT, not RWLF).
* nand2_8 drives the 16 columns' precharge, the SA precharges and the replica's (RBL and the
* trim loads' 24 um): about 0.2 pF. Its fall, which starts the restore, runs through its NMOS
* stack: the or2_2 and buf_8 before it took 0.76 ns from RWL's fall to PREB's at ss, this 0.38 ns
XPRA ACT VSS VSS VDD VDD ACTN sky130_fd_sc_hd__inv_2
XPRR RWLF VSS VSS VDD VDD RWLFB sky130_fd_sc_hd__inv_2
XPRB ACTN RWLFB VSS VSS VDD VDD PREB sky130_fd_sc_hd__nand2_8
XPRN PREB VSS VSS VDD VDD PREBN sky130_fd_sc_hd__inv_1
* wordline enables. ACTWN = NAND(ACT, SAEN): the wordline and RWL end as soon as the SAE latch
* is set, about 0.3 ns before ACT's own fall would end them, so the bitlines of all sixteen
* columns stop falling at the decision (read energy, DR19) and the restore starts from a smaller
* swing (DR17). ACTWR (inv_4) drives the replica wordline's predecoder copy, ACTW (and2_4) the
* gated predecoder (about 28 fF each, benches/rowdec.sp). ACTW's rise waits for CSD, the end of
* the copy of the detector and SAE path below; its fall follows ACTWR's at once.
XACW1 ACT SAEN VSS VSS VDD VDD ACTWN sky130_fd_sc_hd__nand2_4
XAG2 ACTWR CSD VSS VSS VDD VDD ACTW sky130_fd_sc_hd__and2_4
XAR2 ACTWN VSS VSS VDD VDD ACTWR sky130_fd_sc_hd__inv_4
* the copy of the detector and SAE path, driven by ACTWN's fall as the detector is by RBL's:
* detector stages 1-3 as in rt_replica (with its stage 4 as load), the nand3_2 (XSS's copy) and
* the SAE latch's nand2_2 (XSA1's, loaded by a nand2_2 as XSA1 is by XSA2), then an inverter and
* a nand2 into a stand-in capacitor, two stages for the buf_12 into the four SAs' SAE inputs. CSD
* then lets ACTW's and2_4 rise. CSD = NAND(not CS2, WENQ) is high at once in a write, so ACTW
* rises with ACTWR: the write has no detector to cancel, and the copy's 0.6 ns at tt (1.0 ns at
* ss) came off the write's wordline, 2.68 flip times at tt (steps at tt, the lead's run); with
* the bypass 4.32. WENQ enters at the last gate, through its NMOS: after a write, CSD must fall
* before ACTWR rises. A first version, an or2_2 of CS2 and not WENQ, fell through the or2's
* series PMOS and was late at sf: ACTW rose with ACTWR in the read after a write and WL15 with
* RWL, t_res +619 ps at code 0 (steps at sf, CI run of dc90831).
XCD1P CD1 ACTWN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCD1N CD1 ACTWN VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the detector's first stage is slower on RBL's ramp than on ACTWN's sharp edge: this load on
* the copy's first stage (an nfet gate, about 60 fF) makes up the difference at the high codes.
* With 4.4 um and the copy's old end (a nand2_4 into 25 fF) t_res was +230..+305 ps at tt on
* the drawn column (CI run of 989f8ce); 7.6 um with the two stages and 20 fF after CS2: largest
* |t_res| 66 ps at tt (code 0, negative), 191 ps at ss, where the detector's first stage trips
* near the NMOS threshold (steps, CI run of 2a120c7)
XCD1C VSS CD1 VSS VSS sky130_fd_pr__nfet_01v8 w=7.6 l=1.0 ad=2.2 as=2.2 pd=15.8 ps=15.8
XCD2P CD2 CD1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCD2N CD2 CD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCD3P CD3 CD2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCD3N CD3 CD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCD4P CD4 CD3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XCD4N CD4 CD3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCS1 CD3 VDD VDD VSS VSS VDD VDD CS1 sky130_fd_sc_hd__nand3_2
XCS2 CS1 VDD VSS VSS VDD VDD CS2 sky130_fd_sc_hd__nand2_2
XCS3 VDD CS2 VSS VSS VDD VDD CS3 sky130_fd_sc_hd__nand2_2
XCSN CS2 VSS VSS VDD VDD CS2N sky130_fd_sc_hd__inv_2
XCSB CS2N WENQ VSS VSS VDD VDD CSD sky130_fd_sc_hd__nand2_2
CCSD CSD VSS 20f
* SAE latch (NAND pair, active-low inputs): set by RDONE in a read access (SSETB low; RDONE on
* the nand3's pin A, as the copy's), reset while PREB is low (precharge on, DR6, DR18). A small
* nand2_2 pair and a buf_12 into SAE: the four SAs' reset PMOS, SAED inverters and weak tails
* and the wire (about 0.1 pF). SSETB to SAE takes 0.43 ns at ss (the lead's timing deck), as the
* first version's nand2_4 latch driving SAE itself did (0.45 ns); the pair's own nodes are light,
* so its set does not wait for SAE's load.
XSS RDONE ACT WENQ VSS VSS VDD VDD SSETB sky130_fd_sc_hd__nand3_2
XSA1 SSETB SAEN VSS VSS VDD VDD SAEX sky130_fd_sc_hd__nand2_2
XSA2 PREB SAEX VSS VSS VDD VDD SAEN sky130_fd_sc_hd__nand2_2
XSAB SAEX VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_12
* power-up: the same skew as the ACT latch, so SAE comes up low
XSAC1 VSS SAEX VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1.0 ad=0.22 as=0.22 pd=2.08 ps=2.08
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
XEND SAE WT VSS VSS VDD VDD ENDN sky130_fd_sc_hd__nor2_1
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
