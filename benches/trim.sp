* trim: the trim search of the specification, then a timed read at the chosen code (rows
* read_access and bitline_split; DR2, DR6, DR9). Until the SystemVerilog state machine takes
* over, the search is carried out here, in .control:
* 1. Search (tmode=0): accesses 0..3 write a checkerboard to four words (rows 12..15, column
*    groups 0..3, D_i = (j + i) mod 2 for access j); then for each code c = 0..7, fastest
*    first, accesses 4+4c .. 7+4c read the four words back with TRIM = c. The code changes
*    only between accesses: at 0.9 of a period after the edge of the access before the first
*    of them, when that access has ended and precharge is on (doc/failures.md). The first
*    code whose sixteen bits all read right is trim.first; trim.code = first + 3, saturating at 7
*    (trim.sat = 1); no passing code is trim.fail = 1, and then no split or access is printed,
*    so the rows that need them fail (DR9).
* 2. Timed read (tmode=1, code = trim.code): the sequence of benches/timed_stim.inc on row 15,
*    column 15: every Q rises in access 3 and falls in access 5. trim.access_ns is the slowest
*    of the eight CLK-to-Q edges (50 % to 50 %); trim.split_mv is printed twice, on BL15/BLB15
*    and on DL/DLB of bit 3 (DR2), each the smaller of the two reads at SAE's 50 % rise;
*    trim.sae_high_ns is how long SAE stays high after access 3's read (DR6).
.param per=5n tr=50p code=0 tmode=0
.param vdd=1.8
.param svm={vdd*(1-tmode)}
VDD vdd 0 {vdd}
.include macro.inc
VCLK clk 0 PULSE(0 {vdd} {per} {tr} {tr} {per/2-tr} {per})
* search sequence, scaled by 1-tmode; access j at edge j+3
VSA0 ts0 0 PULSE(0 {svm} {3.5*per} {tr} {tr} {per-tr} {2*per})
VSA2 ts2 0 PULSE(0 {svm} {3.5*per} {tr} {tr} {per-tr} {2*per})
VSA1 ts1 0 PULSE(0 {svm} {4.5*per} {tr} {tr} {2*per-tr} {4*per})
VSA3 ts3 0 PULSE(0 {svm} {4.5*per} {tr} {tr} {2*per-tr} {4*per})
VSA4 ts4 0 {svm}
VSA5 ts5 0 {svm}
VSD0 tsd0 0 PULSE(0 {svm} {3.5*per} {tr} {tr} {per-tr} {2*per})
VSD2 tsd2 0 PULSE(0 {svm} {3.5*per} {tr} {tr} {per-tr} {2*per})
VSD1 tsd1 0 PULSE(0 {svm} {2.5*per} {tr} {tr} {per-tr} {2*per})
VSD3 tsd3 0 PULSE(0 {svm} {2.5*per} {tr} {tr} {per-tr} {2*per})
VSCEN tscen 0 PWL(0 {svm} {2.5*per} {svm} {2.5*per+tr} 0 {38.5*per} 0 {38.5*per+tr} {svm})
VSWEN tswen 0 PWL(0 {svm} {2.5*per} {svm} {2.5*per+tr} 0 {6.5*per} 0 {6.5*per+tr} {svm})
* trim code: in the search c = floor((j-4)/4) for access j >= 4, each code set at 0.9 of a
* period after the edge before its first access; in the timed read the chosen code, held
* constant (VTT*, in series)
VST0 t0 tt0 PULSE(0 {svm} {10.9*per} {tr} {tr} {4*per-tr} {8*per})
VST1 t1 tt1 PULSE(0 {svm} {14.9*per} {tr} {tr} {8*per-tr} {16*per})
VST2 t2 tt2 PULSE(0 {svm} {22.9*per} {tr} {tr} {16*per-tr} {32*per})
VTT0 tt0 0 {vdd*tmode*(code-2*floor(code/2))}
VTT1 tt1 0 {vdd*tmode*(floor(code/2)-2*floor(code/4))}
VTT2 tt2 0 {vdd*tmode*floor(code/4)}
.include timed_stim.inc
.csparam per={per}
.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(vdd) v(clk) v(xdut.sae) v(xdut.xcol.bl15) v(xdut.xcol.blb15) v(xdut.xcol.dl) v(xdut.xcol.dlb)
* 1. search
let tstop = 39.1 * per
tran 50p $&tstop
let half = mean(v(vdd)) / 2
let first = -1
let c = 0
while c < 8
  let good = 1
  let j = 4 + 4 * c
  while j < 8 + 4 * c
    let t = (j + 4) * per
    meas tran qs0 find v(q0) at=$&t
    meas tran qs1 find v(q1) at=$&t
    meas tran qs2 find v(q2) at=$&t
    meas tran qs3 find v(q3) at=$&t
    if (qs0 gt half) ne (j - 2 * floor(j / 2))
      let good = 0
    end
    if (qs1 gt half) ne (j + 1 - 2 * floor((j + 1) / 2))
      let good = 0
    end
    if (qs2 gt half) ne (j - 2 * floor(j / 2))
      let good = 0
    end
    if (qs3 gt half) ne (j + 1 - 2 * floor((j + 1) / 2))
      let good = 0
    end
    let j = j + 1
  end
  echo "code $&c reads right: $&good"
  if first < 0
    if good = 1
      let first = c
    end
  end
  let c = c + 1
end
let fail = 0
let sat = 0
if first < 0
  let fail = 1
  print fail sat
else
  let code = first + 3
  if code > 7
    let code = 7
    let sat = 1
  end
  print first code sat fail
* 2. timed read at the chosen code
  alterparam tmode=1
  alterparam code=$&code
  reset
  let tstop2 = 9.1 * per
  tran 10p $&tstop2
  let half = mean(v(vdd)) / 2
  let ta = 5.9 * per
  let tb = 7.9 * per
  meas tran a_r0 trig v(clk) val=$&half rise=6 targ v(q0) val=$&half rise=1 td=$&ta
  meas tran a_r1 trig v(clk) val=$&half rise=6 targ v(q1) val=$&half rise=1 td=$&ta
  meas tran a_r2 trig v(clk) val=$&half rise=6 targ v(q2) val=$&half rise=1 td=$&ta
  meas tran a_r3 trig v(clk) val=$&half rise=6 targ v(q3) val=$&half rise=1 td=$&ta
  meas tran a_f0 trig v(clk) val=$&half rise=8 targ v(q0) val=$&half fall=1 td=$&tb
  meas tran a_f1 trig v(clk) val=$&half rise=8 targ v(q1) val=$&half fall=1 td=$&tb
  meas tran a_f2 trig v(clk) val=$&half rise=8 targ v(q2) val=$&half fall=1 td=$&tb
  meas tran a_f3 trig v(clk) val=$&half rise=8 targ v(q3) val=$&half fall=1 td=$&tb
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
* SAE rises once in each read access (1, 3, 5): the second and third are the timed reads
  meas tran tsae3 when v(xdut.sae)=$&half rise=2
  meas tran tsae5 when v(xdut.sae)=$&half rise=3
  meas tran tsae3f when v(xdut.sae)=$&half fall=1 td=$&ta
  meas tran bl3 find v(xdut.xcol.bl15) at=$&tsae3
  meas tran blb3 find v(xdut.xcol.blb15) at=$&tsae3
  meas tran bl5 find v(xdut.xcol.bl15) at=$&tsae5
  meas tran blb5 find v(xdut.xcol.blb15) at=$&tsae5
  meas tran dl3 find v(xdut.xcol.dl) at=$&tsae3
  meas tran dlb3 find v(xdut.xcol.dlb) at=$&tsae3
  meas tran dl5 find v(xdut.xcol.dl) at=$&tsae5
  meas tran dlb5 find v(xdut.xcol.dlb) at=$&tsae5
  let sb = vector(2)
  let sb[0] = abs(bl3 - blb3)
  let sb[1] = abs(bl5 - blb5)
  let sd = vector(2)
  let sd[0] = abs(dl3 - dlb3)
  let sd[1] = abs(dl5 - dlb5)
  let split_bl_mv = 1000 * vecmin(sb)
  let split_dl_mv = 1000 * vecmin(sd)
  print split_bl_mv split_dl_mv
  let split_mv = split_bl_mv
  print split_mv
  let split_mv = split_dl_mv
  print split_mv
  let sae_high_ns = (tsae3f - tsae3) * 1e9
  print sae_high_ns
end
.endc
.end
