* tables: the sizing tables of ratiotimed-sram (make tables), one run per corner.
* signoff supplies the models, the temperature and .param vdd. This deck writes raw numbers in
* SI units into its run folder, and scripts/tables.py turns them into tables/*.csv:
*   gmid_<family>.txt  l vgs id gm gds vth cgg   (W=1 um, |VDS|=VDD/2, one line per point)
*   caps.txt           family w capbd cgdo cdrain_off cgate_on cgate_sat   (L=0.15)
*   cell.txt           inst lpg vbl icell vq vqb   (bit cell storing 0, WL=BLB=VDD)
*   fo4_r<n>.txt       time v(in) v(out) i(in) of the measured FO4 stage, p/n ratio n
* PMOS devices are biased mirror-wise (source and body at 0, gate and drain negative), so the
* same sources serve both polarities; the script reports magnitudes (|VGS|, |ID|, |VTH|).
* Every junction is given: ad=as=W*0.29 um, pd=ps=2*(W+0.29) um (a contacted 0.29 um stripe).
.include ../cells/rt_cell.spice
.csparam vddc={vdd}

*** 1. gm/ID: five lengths of each family, W=1 um. Each gate hangs off the common gate node
* through its own 0 V source, so that source's AC current is jw*Cgg of the device alone
* (intrinsic, overlap and fringe together).
.subckt gmid_nfet_01v8 d g
VA1 g g1 0
VA2 g g2 0
VA3 g g3 0
VA4 g g4 0
VA5 g g5 0
X1 d g1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 d g2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
X3 d g3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
X4 d g4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
X5 d g5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt gmid_pfet_01v8 d g
VA1 g g1 0
VA2 g g2 0
VA3 g g3 0
VA4 g g4 0
VA5 g g5 0
X1 d g1 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 d g2 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
X3 d g3 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
X4 d g4 0 0 sky130_fd_pr__pfet_01v8 w=1 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
X5 d g5 0 0 sky130_fd_pr__pfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt gmid_pfet_01v8_hvt d g
VA1 g g1 0
VA2 g g2 0
VA3 g g3 0
VA4 g g4 0
VA5 g g5 0
X1 d g1 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 d g2 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
X3 d g3 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
X4 d g4 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
X5 d g5 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
* VG carries |VGS| and the AC drive; EGP mirrors it for the PMOS gates
VG gn 0 0 ac 1
EGP gp 0 gn 0 -1
VDN dn 0 {vdd/2}
VDP dp 0 {-vdd/2}
Xnfet_01v8 dn gn gmid_nfet_01v8
Xpfet_01v8 dp gp gmid_pfet_01v8
Xpfet_01v8_hvt dp gp gmid_pfet_01v8_hvt

*** 4. capacitance per um, L=0.15. Each set has its own AC-driven terminals; every other
* terminal is held by a source or ground, so each source's AC current is its device's alone.
* XD: off, drain driven at |VDS|=VDD: drain junction plus gate-drain overlap (Cbit's share).
* XG: gate driven at |VGS|=VDD, drain at the source: the on gate (Cword's share).
* XS: gate driven at |VGS|=VDD with |VDS|=VDD: the on gate in saturation.
.subckt caps_nfet_01v8 w=1
VD d 0 {vdd} ac 1
XD d 0 0 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
VG g 0 {vdd} ac 1
XG 0 g 0 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
VS s 0 {vdd} ac 1
VSD sd 0 {vdd}
XS sd s 0 0 sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends
.subckt caps_pfet_01v8 w=1
VD d 0 {-vdd} ac 1
XD d 0 0 0 sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
VG g 0 {-vdd} ac 1
XG 0 g 0 0 sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
VS s 0 {-vdd} ac 1
VSD sd 0 {-vdd}
XS sd s 0 0 sky130_fd_pr__pfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends
Xcaps_nfet_01v8_1 caps_nfet_01v8 w=0.42
Xcaps_nfet_01v8_2 caps_nfet_01v8 w=1.0
Xcaps_pfet_01v8_1 caps_pfet_01v8 w=0.42
Xcaps_pfet_01v8_2 caps_pfet_01v8 w=1.0

*** 3. read current of the bit cell storing 0 (Q=0, so BL discharges), WL=BLB=VDD. BL comes
* from VBL through a 0 V meter per cell, so the meter's current is Icell. Beside rt_cell itself,
* bench copies of it with the access length lpg varied show the read current against L.
.subckt cell_lpg BL BLB WL VDD VSS lpg=1.5
* a copy of cells/rt_cell.spice with the access length as a parameter (the lpg=1.5 copy must
* read as rt_cell does; scripts/tables.py compares them)
XPG1 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lpg} ad=0.061 as=0.122 pd=0.71 ps=1.42
XPG2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lpg} ad=0.061 as=0.122 pd=0.71 ps=1.42
XPD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XPD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.160 as=0.160 pd=1.68 ps=1.68
XPU1 Q QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPU2 QB Q VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
VSUP vdd 0 {vdd}
VBL blv 0 {vdd}
VIc blv blc 0
XC blc vdd vdd vdd 0 rt_cell
VIl015 blv bl015 0
VIl050 blv bl050 0
VIl100 blv bl100 0
VIl150 blv bl150 0
XL015 bl015 vdd vdd vdd 0 cell_lpg lpg=0.15
XL050 bl050 vdd vdd vdd 0 cell_lpg lpg=0.5
XL100 bl100 vdd vdd vdd 0 cell_lpg lpg=1.0
XL150 bl150 vdd vdd vdd 0 cell_lpg lpg=1.5
.nodeset v(xc.q)=0 v(xc.qb)={vdd}
.nodeset v(xl015.q)=0 v(xl015.qb)={vdd} v(xl050.q)=0 v(xl050.qb)={vdd}
.nodeset v(xl100.q)=0 v(xl100.qb)={vdd} v(xl150.q)=0 v(xl150.qb)={vdd}

*** 2. FO4: the measured inverter X2 (the unit: nfet 0.42, pfet wp, L=0.15) drives four
* copies of itself, and each of those drives four more, so its load has its true Miller charge.
* X1 before it is a unit loaded the same way (X2 and three copies with their own fan-out of
* four), so X2's input edge is an FO4 edge too; X0, a unit driving four, shapes X1's input from
* the ideal source. VQ meters the charge into X2's input alone: its Cin is Q/VDD for a full swing.
.subckt inv in out vdd wp=0.84
XN out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends
* four units on one input, their outputs free
.subckt fan4 in vdd wp=0.84
X1 in o1 vdd inv wp={wp}
X2 in o2 vdd inv wp={wp}
X3 in o3 vdd inv wp={wp}
X4 in o4 vdd inv wp={wp}
.ends
* a unit whose output feeds four units, each of which feeds a free fan4
.subckt fo4stage in out vdd wp=0.84
X0 in out vdd inv wp={wp}
X1 out o1 vdd inv wp={wp}
X2 out o2 vdd inv wp={wp}
X3 out o3 vdd inv wp={wp}
X4 out o4 vdd inv wp={wp}
XL1 o1 vdd fan4 wp={wp}
XL2 o2 vdd fan4 wp={wp}
XL3 o3 vdd fan4 wp={wp}
XL4 o4 vdd fan4 wp={wp}
.ends
.subckt fo4 in vdd wp=0.84
X0 in a0 vdd inv wp={wp}
X1 a0 a1 vdd inv wp={wp}
XS0 a0 vdd fan4_3 wp={wp}
VQ a1 a1q 0
X2 a1q a2 vdd fo4stage wp={wp}
XS1 a1 s1 vdd fo4stage wp={wp}
XS2 a1 s2 vdd fo4stage wp={wp}
XS3 a1 s3 vdd fo4stage wp={wp}
.ends
* X0's other three loads (X1 is the fourth)
.subckt fan4_3 in vdd wp=0.84
X1 in o1 vdd inv wp={wp}
X2 in o2 vdd inv wp={wp}
X3 in o3 vdd inv wp={wp}
.ends
* one input edge each way into X0: X2's input rises first, near 0.15 ns, and falls near 1.1 ns
VIN fin 0 PULSE(0 {vdd} 50p 30p 30p 1000p 3n)
XR1 fin vdd fo4 wp=0.42
XR2 fin vdd fo4 wp=0.84
XR3 fin vdd fo4 wp=1.26

.control
set num_threads=1
set wr_singlescale
echo "vdd = $&vddc" > vdd.txt

* 4: one AC point gives the capacitances (and the operating point their junction values)
ac lin 1 1e6 1e6
let w2pi = 2*pi*1e6
echo "# family w capbd cgdo cdrain_off cgate_on cgate_sat" > caps.txt
foreach f nfet_01v8 pfet_01v8
  foreach i 1 2
    set x = "xcaps_{$f}_{$i}"
    let w = @m.{$x}.xd.msky130_fd_pr__{$f}[w]
    let cbd = @m.{$x}.xd.msky130_fd_pr__{$f}[capbd]
    let cov = @m.{$x}.xd.msky130_fd_pr__{$f}[cgdo]
    let cd = abs(imag(i(v.{$x}.vd)))/w2pi
    let cg = abs(imag(i(v.{$x}.vg)))/w2pi
    let cs = abs(imag(i(v.{$x}.vs)))/w2pi
    echo "$f $&w $&cbd $&cov $&cd $&cg $&cs" >> caps.txt
  end
end
destroy all

* 3: the cells' operating point with BL at VDD, then 0.2 V below VDD (its level near sense
* time); instance c is rt_cell itself, l015..l150 the bench copies
echo "# inst lpg vbl icell vq vqb" > cell.txt
foreach drop 0 0.2
  setplot const
  let vbl = vddc - $drop
  alter vbl dc = $&vbl
  op
  foreach x c l015 l050 l100 l150
    let lpg = @m.x{$x}.xpg1.msky130_fd_pr__nfet_01v8[l]
    let ic = i(vi{$x})
    let vq = v(x{$x}.q)
    let vqb = v(x{$x}.qb)
    echo "$x $&lpg $&vbl $&ic $&vq $&vqb" >> cell.txt
  end
  destroy all
end
alter vbl dc = $&vddc

* 1: |VGS| from 0 in 25 mV steps, the last step cut to end at VDD; at each step one AC point
* gives Cgg from the gate meters, and the device's own operating point gives id, gm, gds, vth
foreach f nfet_01v8 pfet_01v8 pfet_01v8_hvt
  echo "# l vgs id gm gds vth cgg" > gmid_{$f}.txt
end
setplot const
let k = 0
let vgs = 0
while k*0.025 lt vddc + 0.025 - 1e-6
  alter vg dc = $&vgs
  ac lin 1 1e6 1e6
  foreach f nfet_01v8 pfet_01v8 pfet_01v8_hvt
    foreach i 1 2 3 4 5
      set m = "m.x{$f}.x{$i}.msky130_fd_pr__{$f}"
      let l = @{$m}[l]
      let id = @{$m}[id]
      let gm = @{$m}[gm]
      let gds = @{$m}[gds]
      let vth = @{$m}[vth]
      let cgg = abs(imag(i(v.x{$f}.va{$i})))/(2*pi*1e6)
      echo "$&l $&vgs $&id $&gm $&gds $&vth $&cgg" >> gmid_{$f}.txt
    end
  end
  destroy all
  let k = k + 1
  let vgs = k*0.025 - (k*0.025 gt vddc)*(k*0.025 - vddc)
end

* 2: one transient, 1 ps steps at most, both edges through every FO4 chain
tran 0.5p 2.2n 0 1p
wrdata fo4_r1.txt v(xr1.a1) v(xr1.a2) i(v.xr1.vq)
wrdata fo4_r2.txt v(xr2.a1) v(xr2.a2) i(v.xr2.vq)
wrdata fo4_r3.txt v(xr3.a1) v(xr3.a2) i(v.xr3.vq)
.endc
.end
