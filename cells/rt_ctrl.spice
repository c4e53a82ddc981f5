* rt_ctrl: the macro's control block, built from sky130_fd_sc_hd cells (their transistor
* netlists from the kit) and a few own devices. Ports:
*   in : CLK CEN WEN A5..A0 D3..D0 RDONE (the replica's detector: rises at RBL's trip)
*   out: RA5..RA2 (row address to the predecoders), DQ3..DQ0 (write data), ACTW (wordline
*        enable), ACTN (the replica wordline's enable, active low), PREB (precharge off when
*        high), SEL3..SEL0 / SELB3..SELB0 (column select, true and complement), WE (write
*        enable), SAE (sense enable)
*   supplies, one a line of the architecture's energy budget (the energy bench's ammeters):
*        VDD flops, clock, pulse and latches; VDDS the SAE latch and its drive; VDDR the copy of
*        the detector and SAE path; VDDW the wordline enable; VDDL the replica wordline's
*        enable; VDDP PREB, SEL, SELB and WE. VSS.
* Sequence (architecture, access sequence and budgets; DR23-DR28):
* - Start (step 1): CEN is caught by a latch open while CLK is low (an integrated clock gate's
*   latch), and a pulse TXN = NAND3(CLKB, ENL, CLKDN), low from CLK's rise for five own
*   inverters, sets the ACT latch: two gates after the clock buffer, not behind a flop's
*   clock-to-Q (DR28; doc/failures.md).
* - The address flops then settle after ACT (clock-to-Q); the wordline enable ACTW waits for
*   them behind the copy of the detector path (below), and WE rises with ACTW, not with PREB,
*   so neither a wrong row opens nor a wrong column is written while the address settles (DR15).
* - RWL (rt_rowdec) = NOR(RDONE, ACTN) through a wordline driver's stages: it rises with ACT
*   and ends at RBL's trip (DR26), so RBL stops just below the trip.
* - PREB = ACT or ACTWD (ACTW delayed by four inverters, longer than the gated predecoder
*   and the wordline driver take to end the far wordline): precharge off with ACT, back on
*   after the far wordline has fallen (DR8). SEL and SELB follow PREB, WE follows ACTW or
*   ACTWD: on with the wordline enable (the address has settled), off with the precharge.
* - ACTW = AND3(CSD, SSETB, ACT): CSD is the end of the copy of the detector, in the wordline's
*   lead, so that t_res = (far WL to SAE) - (RWL to RBL's trip) stays small (DR4, DR25); SSETB
*   ends the wordlines at the SAE set (DR27); ACT ends them in a write.
* - Read: RDONE and ACT and read set the SAE latch (SSETB low). SAE is the latch's own nand2_8
*   (one gate after SSETB, DR28) and is held until precharge turns back on (DR6). SAE's rise
*   takes SEL down and SELB up: DL/DLB are cut off from the bitlines when the amplifier
*   fires, so it decides on its held, isolated inputs (DR23). SAE ends ACT.
* - Write: a write timer (ACTW through two long-channel inverters, so it counts from the
*   wordline's own enable) ends ACT; SSETB stays high and SAE low, so Q holds (DR7, DR22).
* Delays are own inverters, some long-channel (the kit's dlygate4sd3 and clkdlybuf4s50 carry hvt
* PMOS of L=0.5, a bin that fails BSIM4's check at ss; its dlymetal6s2s cells cost more energy,
* doc/failures.md).
.subckt rt_ctrl CLK CEN WEN A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 RDONE RA5 RA4 RA3 RA2 DQ3 DQ2 DQ1 DQ0
+ ACTW ACTN PREB SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 WE SAE VDD VDDS VDDR VDDW VDDL VDDP VSS
* clock buffer into the 7 flops, the clock gate, the CEN latch, the pulse gate and its delay
* (about 25 fF with wire): clkbuf_4
XCKB CLK VSS VSS VDD VDD CLKB sky130_fd_sc_hd__clkbuf_4
* input flops
XFWEN CLKB WEN VSS VSS VDD VDD WENQ sky130_fd_sc_hd__dfxtp_1
XFA5 CLKB A5 VSS VSS VDD VDD RA5 sky130_fd_sc_hd__dfxtp_1
XFA4 CLKB A4 VSS VSS VDD VDD RA4 sky130_fd_sc_hd__dfxtp_1
XFA3 CLKB A3 VSS VSS VDD VDD RA3 sky130_fd_sc_hd__dfxtp_1
XFA2 CLKB A2 VSS VSS VDD VDD RA2 sky130_fd_sc_hd__dfxtp_1
XFA1 CLKB A1 VSS VSS VDD VDD AQ1 sky130_fd_sc_hd__dfxtp_1
XFA0 CLKB A0 VSS VSS VDD VDD AQ0 sky130_fd_sc_hd__dfxtp_1
* the four D flops are clocked only at a write's edge (read energy, DR19): an integrated clock
* gate latches WRQ = not WEN and not CEN while CLK is low; DQ is needed only when WE rises
XWRQ WEN CEN VSS VSS VDD VDD WRQ sky130_fd_sc_hd__nor2_1
XCKG CLKB WRQ VSS VSS VDD VDD GCLKD sky130_fd_sc_hd__dlclkp_1
XFD3 GCLKD D3 VSS VSS VDD VDD DQ3 sky130_fd_sc_hd__dfxtp_1
XFD2 GCLKD D2 VSS VSS VDD VDD DQ2 sky130_fd_sc_hd__dfxtp_1
XFD1 GCLKD D1 VSS VSS VDD VDD DQ1 sky130_fd_sc_hd__dfxtp_1
XFD0 GCLKD D0 VSS VSS VDD VDD DQ0 sky130_fd_sc_hd__dfxtp_1
* start: ENL = not CEN, caught while CLK is low (held while it is high, like the flops' D); TXN =
* NAND3(CLKB, ENL, CLKDN) is low from CLKB's rise until CLKDN, CLKB through five own inverters
* (two of them long-channel, L=0.5), falls: about 0.4 ns at tt and 0.3 ns at ff (doc/failures.md),
* long enough for the ACT latch to hold itself, short against the quickest access's end. Both
* clock edges run through it; own inverters take about a fifth of the energy of the kit's delay
* cells (doc/failures.md).
XENI CEN VSS VSS VDD VDD CENN sky130_fd_sc_hd__inv_1
XENL CENN CLKB VSS VSS VDD VDD ENL sky130_fd_sc_hd__dlxtn_1
XPD1N CKD1 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPD1P CKD1 CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPD2N CKD2 CKD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPD2P CKD2 CKD1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPD3N CKD3 CKD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPD3P CKD3 CKD2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPD4N CKD4 CKD3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPD4P CKD4 CKD3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPD5N CLKDN CKD4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPD5P CLKDN CKD4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTXN CLKB ENL CLKDN VSS VSS VDD VDD TXN sky130_fd_sc_hd__nand3_2
* ACT latch (NAND pair): set by TXN low, reset by ENDN low. ACT drives the ACTW and3, the
* three enable inverters, the SAE set nand3, the copy's inverter and its own latch (about 20 fF)
XACT1 TXN ACTB VSS VSS VDD VDD ACT sky130_fd_sc_hd__nand2_4
XACT2 ACT ENDN VSS VSS VDD VDD ACTB sky130_fd_sc_hd__nand2_2
* power-up (DR20): a small MOS capacitor holds ACT to VSS and one holds ACTB to VDD while the
* supply rises, so the latch comes up reset (about 6 fF each: small against the set pulse)
XACTC1 VSS ACT VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1.0 ad=0.22 as=0.22 pd=2.08 ps=2.08
XACTC2 VDD ACTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=1.0 ad=0.22 as=0.22 pd=2.08 ps=2.08
* RWL's enable: ACTN into the replica wordline's NOR (rt_rowdec), its PB input (about 6 fF)
XRWA ACT VSS VSS VDDL VDDL ACTN sky130_fd_sc_hd__inv_2
* the copy of the detector in the wordline's lead (DR4, DR25): ACT through an inverter falls as
* RBL does, then the detector's three stages as in rt_replica (an lvt pfet 2.0/0.35 against an
* nfet 0.84/0.5, then 0.42/0.42 and 1.68/0.84), CSD loaded as RDONE is (the SAE set NAND3's
* input and RWL's NOR input, about 7 fF with the and3's input); CSD rises with the copy's RDONE.
* Nothing is added to the copy's first stage: a gate load on CD1 that centred t_res at tt made
* the wordline late at ss, and code 3 lost a bit under ripple there (doc/failures.md)
XCPI ACT VSS VSS VDDR VDDR CPN sky130_fd_sc_hd__inv_2
XCD1P CD1 CPN VDDR VDDR sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCD1N CD1 CPN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCD2P CD2 CD1 VDDR VDDR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCD2N CD2 CD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCD3P CSD CD2 VDDR VDDR sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCD3N CSD CD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* RWL's NOR input on RDONE (rt_wldrv's PA pins, hvt pfet 3.0 and nfet 0.8): its copy on CSD
XCDLP CDL CSD VDDR VDDR sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCDLN CDL CSD VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
* the wordline enable: ACTW = CSD and SSETB and ACT (and3_2 into the gated predecoder's four
* enable gates and its wire, about 30 fF)
XAW CSD SSETB ACT VSS VSS VDDW VDDW ACTW sky130_fd_sc_hd__and3_2
* SAE latch (NAND pair, active-low inputs): set by RDONE in a read access (SSETB low), reset while
* PREB is low (precharge on, DR6, DR18). SAE is the set nand2_8 itself, into the four amplifiers'
* SAE inputs (about 20 fF each as drawn, rt_sa's own wire included) and the wire and the END NOR;
* SAEN (nand2_2) into the four SELB NAND3s
XSS RDONE ACT WENQ VSS VSS VDDS VDDS SSETB sky130_fd_sc_hd__nand3_2
XSA1 SSETB SAEN VSS VSS VDDS VDDS SAE sky130_fd_sc_hd__nand2_8
XSA2 PREB SAE VSS VSS VDDS VDDS SAEN sky130_fd_sc_hd__nand2_2
* power-up: the same skew as the ACT latch, so SAE comes up low
XSAC1 VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1.0 ad=0.22 as=0.22 pd=2.08 ps=2.08
XSAC2 VDDS SAEN VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.75 l=1.0 ad=0.22 as=0.22 pd=2.08 ps=2.08
* write timer (DR7, DR22): ACTWW = ACTW in a write (and2b: not WENQ and ACTW), so that it does
* not switch in a read, through two long-channel inverters. Each stage is an nfet W=0.42 L=1.0 /
* pfet W=0.84 L=1.0 inverter loading the next one's gate (about 9 fF), about 0.45 ns a stage at
* tt; the wordline stays high for the timer plus the end of the access, at least three flip
* times of the cell at every corner (benches/steps.sp prints both)
XWWE WENQ ACTW VSS VSS VDD VDD ACTWW sky130_fd_sc_hd__and2b_1
XWN1 ACTD1 ACTWW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWP1 ACTD1 ACTWW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWN2 ACTD2 ACTD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWP2 ACTD2 ACTD1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
* WT = ACTD2 and ACTWW: the wordline has been enabled for the timer, in a write; ACTWW in the
* gate ends WT as soon as the enable falls
XWTN ACTD2 ACTWW VSS VSS VDD VDD WT sky130_fd_sc_hd__and2_1
* END = SAE or WT
XEND SAE WT VSS VSS VDD VDD ENDN sky130_fd_sc_hd__nor2_1
* ACTWD: ACTW delayed by four own inverters (two long-channel, as in the start pulse), longer
* than the gated predecoder and the wordline driver take to end the far wordline (DR8; steps
* prints the margin, pre_after_wl_ns: 0.16 ns at ff, 0.33 at ss on the extracted column).
XWD1N AWD1 ACTW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWD1P AWD1 ACTW VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWD2N AWD2 AWD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWD2P AWD2 AWD1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWD3N AWD3 AWD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWD3P AWD3 AWD2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XWD4N ACTWD AWD3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XWD4P ACTWD AWD3 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* precharge off from ACT until ACTWD falls: PREB = NAND(not ACT, not ACTWD). nand2_8 drives
* the 16 columns' precharge, the amplifiers' and the replica's
XPRA ACT VSS VSS VDDP VDDP ACTNP sky130_fd_sc_hd__inv_4
XPRR ACTWD VSS VSS VDDP VDDP ACTWDN sky130_fd_sc_hd__inv_1
XPRB ACTNP ACTWDN VSS VSS VDDP VDDP PREB sky130_fd_sc_hd__nand2_8
* the write enable, active low: SELENN = NOR(ACTW, ACTWD)
XSEN ACTW ACTWD VSS VSS VDDP VDDP SELENN sky130_fd_sc_hd__nor2_1
* write enable: a write access, from the wordline enable (the address has settled, DR15) until
* the precharge turns back on (DR8)
XWE WENQ SELENN VSS VSS VDDP VDDP WEI sky130_fd_sc_hd__nor2_1
XWEB WEI VSS VSS VDDP VDDP WE sky130_fd_sc_hd__buf_2
* column select: SELBc = NAND3(decoded c, PREB, SAEN), a nand3_2 into 8 PMOS legs and the inverter
* SELc (inv_2 into 8 NMOS legs and wire, about 15 fF). SEL rises two gates after PREB, well before
* the wordline (a NOR3 with its three-high PMOS stack is too slow at ss, doc/failures.md), and
* falls three gates after SAE rises (SAEN, SELB, SEL; DR23). While the column address settles a
* wrong SEL may rise for a moment: in a read every bitline and DL sit at VDD, and in a write WE
* waits for ACTW
XA1N AQ1 VSS VSS VDDP VDDP AQ1N sky130_fd_sc_hd__inv_1
XA0N AQ0 VSS VSS VDDP VDDP AQ0N sky130_fd_sc_hd__inv_1
XDC0 AQ1 AQ0 VSS VSS VDDP VDDP DC0 sky130_fd_sc_hd__nor2_1
XDC1 AQ1 AQ0N VSS VSS VDDP VDDP DC1 sky130_fd_sc_hd__nor2_1
XDC2 AQ1N AQ0 VSS VSS VDDP VDDP DC2 sky130_fd_sc_hd__nor2_1
XDC3 AQ1N AQ0N VSS VSS VDDP VDDP DC3 sky130_fd_sc_hd__nor2_1
XS0 DC0 PREB SAEN VSS VSS VDDP VDDP SELB0 sky130_fd_sc_hd__nand3_2
XS1 DC1 PREB SAEN VSS VSS VDDP VDDP SELB1 sky130_fd_sc_hd__nand3_2
XS2 DC2 PREB SAEN VSS VSS VDDP VDDP SELB2 sky130_fd_sc_hd__nand3_2
XS3 DC3 PREB SAEN VSS VSS VDDP VDDP SELB3 sky130_fd_sc_hd__nand3_2
XSN0 SELB0 VSS VSS VDDP VDDP SEL0 sky130_fd_sc_hd__inv_2
XSN1 SELB1 VSS VSS VDDP VDDP SEL1 sky130_fd_sc_hd__inv_2
XSN2 SELB2 VSS VSS VDDP VDDP SEL2 sky130_fd_sc_hd__inv_2
XSN3 SELB3 VSS VSS VDDP VDDP SEL3 sky130_fd_sc_hd__inv_2
.ends rt_ctrl
