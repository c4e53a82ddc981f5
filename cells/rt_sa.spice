* rt_sa: sense amplifier of one bit of ratiotimed-sram (v2, sizing in progress)
.subckt rt_sa DL DLB PREB SAE Q VDD VSS wi=2 li=0.5 wt=1 lt=0.15 wn=1 lnl=0.3 wp=1 lpl=0.3 wrx=0.42 wro=0.42 wbn=0.84 wbp=0.42 wln=0.42 wlp=0.84 wdp=3 wdn=1.5 wpc=0.42 wpe=0.42 wrt=0.42 wt2=1 ld1=0.5 ld2=0.5
* DL/DLB precharge and equalize
XP1 DL PREB VDD VDD sky130_fd_pr__pfet_01v8 w={wpc} l=0.15 ad={0.145*wpc} as={0.29*wpc} pd={wpc+0.29} ps={2*wpc+0.58}
XPE DL PREB DLB VDD sky130_fd_pr__pfet_01v8 w={wpe} l=0.15 ad={0.145*wpe} as={0.145*wpe} pd={wpe+0.29} ps={wpe+0.29}
XP2 DLB PREB VDD VDD sky130_fd_pr__pfet_01v8 w={wpc} l=0.15 ad={0.145*wpc} as={0.29*wpc} pd={wpc+0.29} ps={2*wpc+0.58}
* StrongARM
XM0 T SAE VSS VSS sky130_fd_pr__nfet_01v8 w={wt} l={lt} ad={0.29*wt} as={0.29*wt} pd={2*wt+0.58} ps={2*wt+0.58}
XM0B T SAED VSS VSS sky130_fd_pr__nfet_01v8 w={wt2} l=0.15 ad={0.29*wt2} as={0.29*wt2} pd={2*wt2+0.58} ps={2*wt2+0.58}
* SAED: SAE delayed on its rise only (long nfet in the first inverter, long pfet in the second)
XS1 SAEB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2 SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={ld1} ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3 SAED SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l={ld2} ad=0.122 as=0.122 pd=1.42 ps=1.42
XS4 SAED SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM1 X1 DL T VSS sky130_fd_pr__nfet_01v8 w={wi} l={li} ad={0.29*wi} as={0.145*wi} pd={2*wi+0.58} ps={wi+0.29}
XM2 X2 DLB T VSS sky130_fd_pr__nfet_01v8 w={wi} l={li} ad={0.29*wi} as={0.145*wi} pd={2*wi+0.58} ps={wi+0.29}
XM3 ON OP X1 VSS sky130_fd_pr__nfet_01v8 w={wn} l={lnl} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XM4 OP ON X2 VSS sky130_fd_pr__nfet_01v8 w={wn} l={lnl} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XM5 ON OP VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lpl} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XM6 OP ON VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={lpl} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XR1 ON SAE VDD VDD sky130_fd_pr__pfet_01v8 w={wro} l=0.15 ad={0.29*wro} as={0.29*wro} pd={2*wro+0.58} ps={2*wro+0.58}
XR2 OP SAE VDD VDD sky130_fd_pr__pfet_01v8 w={wro} l=0.15 ad={0.29*wro} as={0.29*wro} pd={2*wro+0.58} ps={2*wro+0.58}
XR3 X1 SAE VDD VDD sky130_fd_pr__pfet_01v8 w={wrx} l=0.15 ad={0.29*wrx} as={0.29*wrx} pd={2*wrx+0.58} ps={2*wrx+0.58}
XR4 X2 SAE VDD VDD sky130_fd_pr__pfet_01v8 w={wrx} l=0.15 ad={0.29*wrx} as={0.29*wrx} pd={2*wrx+0.58} ps={2*wrx+0.58}
XR5 T SAE VDD VDD sky130_fd_pr__pfet_01v8 w={wrt} l=0.15 ad={0.29*wrt} as={0.29*wrt} pd={2*wrt+0.58} ps={2*wrt+0.58}
* output buffers: SN = not ON (DL won), RN = not OP (DLB won); low trip
XIA1 SN ON VDD VDD sky130_fd_pr__pfet_01v8 w={wbp} l=0.15 ad={0.29*wbp} as={0.29*wbp} pd={2*wbp+0.58} ps={2*wbp+0.58}
XIA2 SN ON VSS VSS sky130_fd_pr__nfet_01v8 w={wbn} l=0.15 ad={0.29*wbn} as={0.29*wbn} pd={2*wbn+0.58} ps={2*wbn+0.58}
XIB1 RN OP VDD VDD sky130_fd_pr__pfet_01v8 w={wbp} l=0.15 ad={0.29*wbp} as={0.29*wbp} pd={2*wbp+0.58} ps={2*wbp+0.58}
XIB2 RN OP VSS VSS sky130_fd_pr__nfet_01v8 w={wbn} l=0.15 ad={0.29*wbn} as={0.29*wbn} pd={2*wbn+0.58} ps={2*wbn+0.58}
* NOR SR latch: QL = NOR(RN, QLB), QLB = NOR(SN, QL)
XLA1 LA RN VDD VDD sky130_fd_pr__pfet_01v8 w={wlp} l=0.15 ad={0.145*wlp} as={0.29*wlp} pd={wlp+0.29} ps={2*wlp+0.58}
XLA2 QL QLB LA VDD sky130_fd_pr__pfet_01v8 w={wlp} l=0.15 ad={0.29*wlp} as={0.145*wlp} pd={2*wlp+0.58} ps={wlp+0.29}
XLA3 QL RN VSS VSS sky130_fd_pr__nfet_01v8 w={wln} l=0.15 ad={0.145*wln} as={0.29*wln} pd={wln+0.29} ps={2*wln+0.58}
XLA4 QL QLB VSS VSS sky130_fd_pr__nfet_01v8 w={wln} l=0.15 ad={0.145*wln} as={0.29*wln} pd={wln+0.29} ps={2*wln+0.58}
XLB1 LB SN VDD VDD sky130_fd_pr__pfet_01v8 w={wlp} l=0.15 ad={0.145*wlp} as={0.29*wlp} pd={wlp+0.29} ps={2*wlp+0.58}
XLB2 QLB QL LB VDD sky130_fd_pr__pfet_01v8 w={wlp} l=0.15 ad={0.29*wlp} as={0.145*wlp} pd={2*wlp+0.58} ps={wlp+0.29}
XLB3 QLB SN VSS VSS sky130_fd_pr__nfet_01v8 w={wln} l=0.15 ad={0.145*wln} as={0.29*wln} pd={wln+0.29} ps={2*wln+0.58}
XLB4 QLB QL VSS VSS sky130_fd_pr__nfet_01v8 w={wln} l=0.15 ad={0.145*wln} as={0.29*wln} pd={wln+0.29} ps={2*wln+0.58}
* Q driver
XD1 Q QLB VDD VDD sky130_fd_pr__pfet_01v8 w={wdp} l=0.15 ad={0.29*wdp} as={0.29*wdp} pd={2*wdp+0.58} ps={2*wdp+0.58}
XD2 Q QLB VSS VSS sky130_fd_pr__nfet_01v8 w={wdn} l=0.15 ad={0.29*wdn} as={0.29*wdn} pd={2*wdn+0.58} ps={2*wdn+0.58}
.ends rt_sa
