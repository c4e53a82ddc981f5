* rt_rowdec: the row decoder of ratiotimed-sram (a level, .included by the benches, never listed).
* Ports: A5 A4 A3 A2 ACTW ACTN RDONE WL0..WL15 RWL VDD VDDL VSS (VDDL: the replica wordline's
* driver alone, a line of the architecture's energy budget).
* Row r = 4 A[5:4] + A[3:2]. A[3:2] feeds a predecoder gated by ACTW (active-high access enable,
* the address settled before it rises, DR15) giving PA0..3; A[5:4] feeds one with EN tied to
* VDD giving PB0..3. WL r = NOR(PA[r mod 4], PB[r div 4]), so every wordline rises and falls
* with ACTW. The replica wordline RWL is driven by a copy of the wordline driver, RWL =
* NOR(RDONE, ACTN): it rises with the control's ACT, ahead of the wordlines by the copy of the
* detector in their lead, and ends at RBL's trip (DR26). Its last stage is a wordline's and RWL
* carries a wordline's load (the replica's access gates and its wire in rt_macro), so it rises
* like the far wordline (DR25). No copy of the gated predecoder stands in its path: two gates
* fewer from CLK to RWL (DR28; doc/failures.md).
*
* Predecoded lines run vertically along the 16 rows of driver, 16 x 2.2 um of cell height plus
* the turn into the predecoder: about 40 um on met1/met2 at about 0.14 fF/um with neighbours
* (the rate rt_cell uses for its own wires), 6 fF on each line, until the decoder is drawn.
.include ../cells/rt_predec.spice
.include ../cells/rt_wldrv.spice
.subckt rt_rowdec A5 A4 A3 A2 ACTW ACTN RDONE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 RWL VDD VDDL VSS
* predecoder of A[3:2], gated by the access enable: active-low PA0..3
XPDA A3 A2 ACTW PA0 PA1 PA2 PA3 VDD VSS rt_predec
* predecoder of A[5:4], always enabled: active-low PB0..3
XPDB A5 A4 VDD PB0 PB1 PB2 PB3 VDD VSS rt_predec
* wire load of the eight predecoded lines (40 um each)
CWPA0 PA0 VSS 6f
CWPA1 PA1 VSS 6f
CWPA2 PA2 VSS 6f
CWPA3 PA3 VSS 6f
CWPB0 PB0 VSS 6f
CWPB1 PB1 VSS 6f
CWPB2 PB2 VSS 6f
CWPB3 PB3 VSS 6f
* wordline drivers: WL r from PA[r mod 4] and PB[r div 4]
XWL0 PA0 PB0 WL0 VDD VSS rt_wldrv
XWL1 PA1 PB0 WL1 VDD VSS rt_wldrv
XWL2 PA2 PB0 WL2 VDD VSS rt_wldrv
XWL3 PA3 PB0 WL3 VDD VSS rt_wldrv
XWL4 PA0 PB1 WL4 VDD VSS rt_wldrv
XWL5 PA1 PB1 WL5 VDD VSS rt_wldrv
XWL6 PA2 PB1 WL6 VDD VSS rt_wldrv
XWL7 PA3 PB1 WL7 VDD VSS rt_wldrv
XWL8 PA0 PB2 WL8 VDD VSS rt_wldrv
XWL9 PA1 PB2 WL9 VDD VSS rt_wldrv
XWL10 PA2 PB2 WL10 VDD VSS rt_wldrv
XWL11 PA3 PB2 WL11 VDD VSS rt_wldrv
XWL12 PA0 PB3 WL12 VDD VSS rt_wldrv
XWL13 PA1 PB3 WL13 VDD VSS rt_wldrv
XWL14 PA2 PB3 WL14 VDD VSS rt_wldrv
XWL15 PA3 PB3 WL15 VDD VSS rt_wldrv
* replica wordline: a wordline driver, RWL = NOR(RDONE, ACTN) (RDONE on the NOR's output-side
* input, the one that ends it)
XRWL RDONE ACTN RWL VDDL VSS rt_wldrv
.ends rt_rowdec
