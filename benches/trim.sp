* trim: the trim search of the specification, run by the state machine rtl/rt_trim.sv in the
* loop with the transistor macro, then a timed read at the code it latched (rows read_access and
* bitline_split; DR2, DR6, DR9, DR17).
* The digital side (benches/trim_host.sv: the state machine and a processor's side that drives
* its user port) runs in Icarus Verilog under ngspice's d_cosim, one input vector (CLK, Q) and
* one output vector (the macro's CEN, WEN, A, D, TRIM and the state machine's status).
* The search's four words (rows 12..15, column groups 0..3) start as the inverse of the
* checkerboard it writes, from an initial condition on their cells that the supply ramp resolves
* (benches/trim_ic.inc, scripts/stim.py; init_ok counts the 16 cells in that state before the
* first write, and with fewer no figure is printed), so every write of the search flips its
* cells. The host reads word 0 (so that the search's first read changes every Q) and starts
* the search on the same edge: the state machine writes the checkerboard and reads the four words at codes 0, 1,
* ... until all sixteen bits read right; it latches that code + 3 (trim.first, trim.code,
* trim.sat) or, with no passing code, raises fail (trim.fail = 1): then no split or access is
* printed, so the rows that need them fail (DR9). Once done, the host makes the timed read
* through the user port at the latched code on row 15, column 15 (bit 3 in the drawn column):
* write 1010, read, write 0101, read; each write flips the word and every Q bit rises in one
* read and falls in the other. trim.access_ns is the slowest of the eight CLK-to-Q edges (50 %
* to 50 %); trim.split_mv is printed twice, on BL15/BLB15 and on DL/DLB of bit 3 (DR2), each the
* smaller of the two reads at SAE's 50 % rise (BL15 falls in one read, BLB15 in the other);
* trim.sae_high_ns is how long SAE stays high in the first timed read (DR6); trim.shortfall_mv
* the largest shortfall below VDD of BL15, BLB15, DL, DLB and RBL at the CLK edges of timed
* accesses 1..3 and the edge after, and trim.rbl_min_v RBL's least level in the run (DR17).
* The state machine's CEN, WEN, A and D change a clock-to-output after CLK's rise (decoded from
* its state), the host's user port and TRIM after CLK's fall; TRIM only between accesses, 2.5
* periods after the edge of a code's last read (rt_trim.sv).
* Delays, explicit (the XSPICE default is 1 ns): the analog-to-digital bridges 10 ps; d_cosim
* 400 ps on every output, the clock-to-output of the synthesised state machine (its flow, flow/:
* the hold slack at the fast corner against the macro's 0.3 ns hold window leaves about that),
* so that its outputs change after the macro's input flops have sampled; the digital-to-analog
* bridges the benches' 50 ps edges (a first version scaled 0/1 V levels by the supply's node in
* B sources: at fs they took about 30 Newton iterations a time point, doc/failures.md).
* Integration: ngspice cuts the truncation tolerance trtol from 7 to 1 where XSPICE devices are
* present; this deck sets 3 (xtrtol). Against 1: access within 7 ps and split within 2.1 mV at tt
* and ss, in 23 % less time; with 7 the timed read at tt split 34 mV less than at 1 and than the
* .control search this bench had before (doc/failures.md).
.param per=5n tr=50p
.param vdd=1.8
.csparam per={per}
.csparam vsup={vdd}
.include ramp.inc
.include macro.inc
.include trim_ic.inc
VCLK clk 0 PULSE(0 {vdd} {per} {tr} {tr} {per/2-tr} {per})
* analog to digital: CLK and Q at half the corner's supply
AADC [clk q3 q2 q1 q0] [dclk dq3 dq2 dq1 dq0] tadc
.model tadc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* the digital side; its .vvp is compiled into the run's folder by .control before the transient
AHOST [dclk dq3 dq2 dq1 dq0] [dfin dmark df2 df1 df0 dsat dfail ddone dt2 dt1 dt0 dd3 dd2 dd1 dd0
+ da5 da4 da3 da2 da1 da0 dwen dcen] thost
.model thost d_cosim simulation="ivlng" sim_args=["trim_host.vvp"] delay=400p
* digital to analog, with the benches' 50 ps edges: the status at 0/1 V levels, the macro's
* inputs at the corner's supply. The four inputs that are high from reset (CEN, WEN, and TRIM's
* code 3, T1 and T0) ramp with the supply (benches/ramp.inc): a source in series takes the
* bridge's level down to 0 V at time 0 and to nothing at the ramp's end, so that no input stands
* above the ramping supply (DR20).
ADACS [dfin dmark df2 df1 df0 dsat dfail ddone] [xfin xmark xf2 xf1 xf0 xsat xfail xdone] tdacs
.model tdacs dac_bridge out_low=0 out_high=1 t_rise={tr} t_fall={tr}
ADAC [dt2 dt1 dt0 dd3 dd2 dd1 dd0 da5 da4 da3 da2 da1 da0 dwen dcen] [t2 xt1 xt0 d3 d2 d1 d0
+ a5 a4 a3 a2 a1 a0 xwen xcen] tdac
.model tdac dac_bridge out_low=0 out_high={vdd} t_rise={tr} t_fall={tr}
VRCEN cen xcen PWL(0 {-vdd} {tramp} 0)
VRWEN wen xwen PWL(0 {-vdd} {tramp} 0)
VRT1 t1 xt1 PWL(0 {-vdd} {tramp} 0)
VRT0 t0 xt0 PWL(0 {-vdd} {tramp} 0)
.control
set num_threads=1
* the truncation tolerance (see above)
set xtrtol=3
shell iverilog -g2012 -o trim_host.vvp $ROOT/benches/trim_host.sv $ROOT/rtl/rt_trim.sv
save v(q0) v(q1) v(q2) v(q3) v(clk) v(xdut.sae) v(xdut.xcol.bl15) v(xdut.xcol.blb15)
+ v(xdut.xcol.dl) v(xdut.xcol.dlb) v(xdut.xcol.xrep_rbl) v(xfin) v(xmark) v(xf2) v(xf1) v(xf0)
+ v(xsat) v(xfail) v(xdone) v(t2) v(t1) v(t0) v(initok)
* the search ends by edge 56 when no code passes (rt_trim: start sampled on edge 3, the
* decision on edge 14 + 6 c); the run stops half a period after the host raises fin
stop when v(xfin) gt 0.5
let tstop = 65 * per
tran 20p $&tstop uic
let tend = time[length(time) - 1] - 1p
* the four words' cells just before the search's first write (edge 5)
let tinit = 4.9 * per
meas tran initv find v(initok) at=$&tinit
let init_ok = floor(initv + 0.5)
print init_ok
meas tran vfin find v(xfin) at=$&tend
meas tran vdone find v(xdone) at=$&tend
if (vfin lt 0.5) | (vdone lt 0.5) | (init_ok lt 16)
  echo "trim: the search did not end within 65 periods, or a write of it did not flip its cells: no figure"
else
meas tran vfail find v(xfail) at=$&tend
if vfail gt 0.5
  let fail = 1
  let sat = 0
  print fail sat
else
  let fail = 0
  meas tran vsat find v(xsat) at=$&tend
  meas tran vf2 find v(xf2) at=$&tend
  meas tran vf1 find v(xf1) at=$&tend
  meas tran vf0 find v(xf0) at=$&tend
  meas tran vt2 find v(t2) at=$&tend
  meas tran vt1 find v(t1) at=$&tend
  meas tran vt0 find v(t0) at=$&tend
  let sat = vsat gt 0.5
  let first = 4 * (vf2 gt 0.5) + 2 * (vf1 gt 0.5) + (vf0 gt 0.5)
  let code = 4 * (vt2 gt vsup / 2) + 2 * (vt1 gt vsup / 2) + (vt0 gt vsup / 2)
  print first code sat fail
* the timed read: access j at edge e0 + j, e0 the edge after mark's rise (on a falling edge);
* read 1 (1010): Q1, Q3 rise, Q0, Q2 fall; read 3 (0101): Q0, Q2 rise, Q1, Q3 fall
  meas tran tmark when v(xmark)=0.5 rise=1
  let e0 = floor(tmark / per + 0.5)
  let half = vsup / 2
  let ta = (e0 + 1) * per
  let tb = (e0 + 3) * per
  let tca = ta - per / 4
  let tcb = tb - per / 4
  meas tran a_f0 trig v(clk) val=$&half rise=1 td=$&tca targ v(q0) val=$&half fall=1 td=$&ta
  meas tran a_r1 trig v(clk) val=$&half rise=1 td=$&tca targ v(q1) val=$&half rise=1 td=$&ta
  meas tran a_f2 trig v(clk) val=$&half rise=1 td=$&tca targ v(q2) val=$&half fall=1 td=$&ta
  meas tran a_r3 trig v(clk) val=$&half rise=1 td=$&tca targ v(q3) val=$&half rise=1 td=$&ta
  meas tran a_r0 trig v(clk) val=$&half rise=1 td=$&tcb targ v(q0) val=$&half rise=1 td=$&tb
  meas tran a_f1 trig v(clk) val=$&half rise=1 td=$&tcb targ v(q1) val=$&half fall=1 td=$&tb
  meas tran a_r2 trig v(clk) val=$&half rise=1 td=$&tcb targ v(q2) val=$&half rise=1 td=$&tb
  meas tran a_f3 trig v(clk) val=$&half rise=1 td=$&tcb targ v(q3) val=$&half fall=1 td=$&tb
  let acc = vector(8)
  let acc[0] = a_r0
  let acc[1] = a_r1
  let acc[2] = a_r2
  let acc[3] = a_r3
  let acc[4] = a_f0
  let acc[5] = a_f1
  let acc[6] = a_f2
  let acc[7] = a_f3
  let access_ns = vecmax(acc) * 1e9
  print access_ns
* SAE's first rise after the edges of timed accesses 1 and 3, the timed reads
  meas tran tsae_1 when v(xdut.sae)=$&half rise=1 td=$&ta
  meas tran tsae_3 when v(xdut.sae)=$&half rise=1 td=$&tb
  meas tran tsae_1f when v(xdut.sae)=$&half fall=1 td=$&tsae_1
  meas tran bl_1 find v(xdut.xcol.bl15) at=$&tsae_1
  meas tran blb_1 find v(xdut.xcol.blb15) at=$&tsae_1
  meas tran bl_3 find v(xdut.xcol.bl15) at=$&tsae_3
  meas tran blb_3 find v(xdut.xcol.blb15) at=$&tsae_3
  meas tran dl_1 find v(xdut.xcol.dl) at=$&tsae_1
  meas tran dlb_1 find v(xdut.xcol.dlb) at=$&tsae_1
  meas tran dl_3 find v(xdut.xcol.dl) at=$&tsae_3
  meas tran dlb_3 find v(xdut.xcol.dlb) at=$&tsae_3
  let sb = vector(2)
  let sb[0] = abs(bl_1 - blb_1)
  let sb[1] = abs(bl_3 - blb_3)
  let sd = vector(2)
  let sd[0] = abs(dl_1 - dlb_1)
  let sd[1] = abs(dl_3 - dlb_3)
  let split_bl_mv = 1000 * vecmin(sb)
  let split_dl_mv = 1000 * vecmin(sd)
  print split_bl_mv split_dl_mv
  let split_mv = split_bl_mv
  print split_mv
  let split_mv = split_dl_mv
  print split_mv
  let sae_high_ns = (tsae_1f - tsae_1) * 1e9
  print sae_high_ns
* lines at the CLK edges of timed accesses 1..3 and the edge after
  let short = vector(20)
  let e = 1
  while e lt 5
    let te = (e0 + e) * per
    meas tran l1 find v(xdut.xcol.bl15) at=$&te
    meas tran l2 find v(xdut.xcol.blb15) at=$&te
    meas tran l3 find v(xdut.xcol.dl) at=$&te
    meas tran l4 find v(xdut.xcol.dlb) at=$&te
    meas tran l5 find v(xdut.xcol.xrep_rbl) at=$&te
    let k = 5 * (e - 1)
    let short[k] = (vsup - l1) * 1000
    let short[k+1] = (vsup - l2) * 1000
    let short[k+2] = (vsup - l3) * 1000
    let short[k+3] = (vsup - l4) * 1000
    let short[k+4] = (vsup - l5) * 1000
    let e = e + 1
  end
  let shortfall_mv = vecmax(short)
  let t0 = 2.5 * per
  meas tran rmin min v(xdut.xcol.xrep_rbl) from=$&t0
  let rbl_min_v = rmin
  print shortfall_mv rbl_min_v
end
end
.endc
.end
