* rowdec: timing and select of the row decoder rt_rowdec (levels/rt_rowdec.spice), the project's
* own design check (no locked row).
* Every WL and RWL carries 16 rt_cell (their bitlines held at VDD by sources, storage free).
* Row 15 (A5..A2 = 1111): ACTW pulses high for 1.5 ns (100 ps edges) from 1.0 ns and RWLB (RWL's
* enable ACTN) pulses low with it; the address then moves to row 0 at 3.5 ns (ACTW low) and a second pulse at 5.0 ns
* reads row 0. Figures: wl_rise_ns (ACTW 50 % to WL15 50 % rising; budget 0.6 ns at ss,
* architecture step 3), wl_fall_ns, rwl_rise_ns (RWLB 50 % to RWL 50 %), wl_rwl_skew_ps (WL15
* minus RWL at 50 %), wl_top_v and wl_low_v (WL15's levels), other_wl_max_v (every unselected
* wordline in both accesses, to stay below 0.2 VDD), wl0_rise_ns, the decoder's energy for one
* access (WL15 and RWL), Cword (a 17th loaded row switched by an ideal source), and the
* decoder's standby current with ACTW low (ff 105 C is the corner of standby_leakage:
* run with --corner ff --at temp=105).
.include ../cells/rt_cell.spice
.include ../levels/rt_rowdec.spice

* one row of the array: 16 cells on a wordline, bitlines at VDD
.subckt row16 WL BL BLB VDD VSS
XC0 BL BLB WL VDD VSS rt_cell
XC1 BL BLB WL VDD VSS rt_cell
XC2 BL BLB WL VDD VSS rt_cell
XC3 BL BLB WL VDD VSS rt_cell
XC4 BL BLB WL VDD VSS rt_cell
XC5 BL BLB WL VDD VSS rt_cell
XC6 BL BLB WL VDD VSS rt_cell
XC7 BL BLB WL VDD VSS rt_cell
XC8 BL BLB WL VDD VSS rt_cell
XC9 BL BLB WL VDD VSS rt_cell
XC10 BL BLB WL VDD VSS rt_cell
XC11 BL BLB WL VDD VSS rt_cell
XC12 BL BLB WL VDD VSS rt_cell
XC13 BL BLB WL VDD VSS rt_cell
XC14 BL BLB WL VDD VSS rt_cell
XC15 BL BLB WL VDD VSS rt_cell
* storage written as a checkerboard at the start (free afterwards); without it the operating
* point leaves every cell at its metastable point
.ic v(XC0.Q)=0 v(XC1.Q)={vdd} v(XC2.Q)=0 v(XC3.Q)={vdd} v(XC4.Q)=0 v(XC5.Q)={vdd}
.ic v(XC6.Q)=0 v(XC7.Q)={vdd} v(XC8.Q)=0 v(XC9.Q)={vdd} v(XC10.Q)=0 v(XC11.Q)={vdd}
.ic v(XC12.Q)=0 v(XC13.Q)={vdd} v(XC14.Q)=0 v(XC15.Q)={vdd}
.ic v(XC0.QB)={vdd} v(XC1.QB)=0 v(XC2.QB)={vdd} v(XC3.QB)=0 v(XC4.QB)={vdd} v(XC5.QB)=0
.ic v(XC6.QB)={vdd} v(XC7.QB)=0 v(XC8.QB)={vdd} v(XC9.QB)=0 v(XC10.QB)={vdd} v(XC11.QB)=0
.ic v(XC12.QB)={vdd} v(XC13.QB)=0 v(XC14.QB)={vdd} v(XC15.QB)=0
.ends row16

* supplies: the decoder on its own source, to measure its current
VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
* address: row 15 until 3.5 ns, then row 0 (changed while ACTW is low, DR15)
VA5 a5 0 dc {vdd} pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
VA4 a4 0 dc {vdd} pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
VA3 a3 0 dc {vdd} pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
VA2 a2 0 dc {vdd} pwl(0 {vdd} 3.5n {vdd} 3.6n 0)
* access enable and replica request: 1.5 ns wide at 50 %, 100 ps edges, two accesses
VACTW actw 0 pwl(0 0 1.0n 0 1.1n {vdd} 2.5n {vdd} 2.6n 0 5.0n 0 5.1n {vdd} 6.5n {vdd} 6.6n 0)
VRWLB rwlb 0 pwl(0 {vdd} 1.0n {vdd} 1.1n 0 2.5n 0 2.6n {vdd} 5.0n {vdd} 5.1n 0 6.5n 0 6.6n {vdd})

* RWL = NOR(RDONE, ACTN): ACTN is the pulse rwlb, RDONE held low (no replica here)
XDUT a5 a4 a3 a2 actw rwlb 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+ wl15 rwl vddr vddr 0 rt_rowdec
XR0 wl0 bl blb vdd 0 row16
XR1 wl1 bl blb vdd 0 row16
XR2 wl2 bl blb vdd 0 row16
XR3 wl3 bl blb vdd 0 row16
XR4 wl4 bl blb vdd 0 row16
XR5 wl5 bl blb vdd 0 row16
XR6 wl6 bl blb vdd 0 row16
XR7 wl7 bl blb vdd 0 row16
XR8 wl8 bl blb vdd 0 row16
XR9 wl9 bl blb vdd 0 row16
XR10 wl10 bl blb vdd 0 row16
XR11 wl11 bl blb vdd 0 row16
XR12 wl12 bl blb vdd 0 row16
XR13 wl13 bl blb vdd 0 row16
XR14 wl14 bl blb vdd 0 row16
XR15 wl15 bl blb vdd 0 row16
XRR rwl bl blb vdd 0 row16
* Cword: one more row, its wordline switched by an ideal source, charge over swing
VWLC wlc 0 pwl(0 0 1.0n 0 1.1n {vdd} 2.5n {vdd} 2.6n 0)
XRC wlc bl blb vdd 0 row16

.control
set num_threads=1
save i(vwlc) v(vdd) v(actw) v(rwlb) v(rwl) v(xdut.pa3) v(xdut.pa0) i(vddr) v(wl0) v(wl1) v(wl2) v(wl3)
+ v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
tran 2p 9n
meas tran vd find v(vdd) at=0.5n
let vh = 0.5*vd
* first access, row 15
meas tran t_wlr trig v(actw) val=$&vh rise=1 targ v(wl15) val=$&vh rise=1
meas tran t_wlf trig v(actw) val=$&vh fall=1 targ v(wl15) val=$&vh fall=1
meas tran t_par trig v(actw) val=$&vh rise=1 targ v(xdut.pa3) val=$&vh fall=1
meas tran t_rwl trig v(rwlb) val=$&vh fall=1 targ v(rwl) val=$&vh rise=1
meas tran t_wl50 when v(wl15)=$&vh rise=1
meas tran t_rwl50 when v(rwl)=$&vh rise=1
meas tran wltop max v(wl15) from=1n to=2.6n
meas tran wllow min v(wl15) from=3.5n to=4.9n
* second access, row 0
meas tran t_wl0r trig v(actw) val=$&vh rise=2 targ v(wl0) val=$&vh rise=1
meas tran t_wl0f trig v(actw) val=$&vh fall=2 targ v(wl0) val=$&vh fall=1
meas tran wl0top max v(wl0) from=5n to=6.6n
* unselected wordlines: rows 0..14 during and around the first access, rows 1..15 the second
let om = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  meas tran mx max v(wl$n) from=0 to=4.9n
  if mx > om
    let om = mx
  end
end
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran mx max v(wl$n) from=4.9n to=9n
  if mx > om
    let om = mx
  end
end
* decoder energy of one access (ACTW up and down, row 15, RWL with it; before the address moves)
meas tran qacc integ i(vddr) from=0.9n to=3.4n
* Cword of a row of 16 cells
meas tran qwl integ i(vwlc) from=0.9n to=2.4n
let wl_rise_ns = t_wlr*1e9
let wl_fall_ns = t_wlf*1e9
let pa_fall_ps = t_par*1e12
let rwl_rise_ns = t_rwl*1e9
let wl_rwl_skew_ps = (t_wl50 - t_rwl50)*1e12
let wl_top_v = wltop
let wl_low_v = wllow
let wl0_rise_ns = t_wl0r*1e9
let wl0_fall_ns = t_wl0f*1e9
let wl0_top_v = wl0top
let other_wl_max_v = om
let other_wl_max_frac = om/vd
let decode_energy_pj = -qacc*vd*1e12
let cword_ff = -qwl/vd*1e15
echo "vdd_v = $&vd"
echo "wl_rise_ns = $&wl_rise_ns"
echo "wl_fall_ns = $&wl_fall_ns"
echo "pa_fall_ps = $&pa_fall_ps"
echo "rwl_rise_ns = $&rwl_rise_ns"
echo "wl_rwl_skew_ps = $&wl_rwl_skew_ps"
echo "wl_top_v = $&wl_top_v"
echo "wl_low_v = $&wl_low_v"
echo "wl0_rise_ns = $&wl0_rise_ns"
echo "wl0_fall_ns = $&wl0_fall_ns"
echo "wl0_top_v = $&wl0_top_v"
echo "other_wl_max_v = $&other_wl_max_v"
echo "other_wl_max_frac = $&other_wl_max_frac"
echo "decode_energy_pj = $&decode_energy_pj"
echo "cword_ff = $&cword_ff"
*
* standby current of the decoder with ACTW low, RWLB high: its DC state, for the address of
* row 15 (the transient's start) and of row 0. An operating point and not the transient's tail:
* after an address change the stack nodes of the always-enabled predecoder creep up through
* devices in subthreshold, a current that falls as 1/t (tens of nA at 5 ns, far below a nA
* by the leakage bench's 10 us); the decoder holds no state, so its DC point is its standby.
op
let ilk15 = -i(vddr)*1e9
set s15 = $&ilk15
alter va5 dc=0
alter va4 dc=0
alter va3 dc=0
alter va2 dc=0
op
let standby_row0_na = -i(vddr)*1e9
let standby_row15_na = $s15
let standby_na = standby_row15_na
if standby_row0_na > standby_na
  let standby_na = standby_row0_na
end
echo "standby_row15_na = $&standby_row15_na"
echo "standby_row0_na = $&standby_row0_na"
echo "standby_na = $&standby_na"
.endc
.end
