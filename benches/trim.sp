* trim: the trim search of the specification, then a timed read at the chosen code (rows
* read_access and bitline_split; DR2, DR6, DR9, DR17). Until the SystemVerilog state machine
* takes over, the search is carried out here, in .control. Both parts start from the supply ramp
* (benches/ramp.inc, uic; DR20); access j starts at CLK edge j+3.
* 1. Search (mode=0): accesses 0..3 write the inverse of a checkerboard to four words (rows
*    12..15, column groups 0..3, word w = j mod 4), accesses 4..7 write the checkerboard
*    (D_i = (w + i) mod 2, so each write flips its word); then for each code c = 0..7, fastest
*    first, accesses 8+4c .. 11+4c read the four words with TRIM = c (consecutive reads alternate
*    between the checkerboard's two words, so every read expects each Q to change). The code
*    changes only between accesses: 0.9 of a period after the edge of the access before.
*    Code 0 is tried in a run of its own; only if it fails does one longer run carry the search
*    through code 7. trim.first is the first code whose sixteen bits all read right; trim.code = first + 3, saturating at 7 (trim.sat = 1);
*    no passing code is trim.fail = 1, and then no split or access is printed, so the rows that
*    need them fail (DR9).
* 2. Timed read (mode=1, code = trim.code): the sequence of benches/timed_stim.inc on row 15,
*    column 15: every Q rises in access 3 and falls in access 5. trim.access_ns is the slowest
*    of the eight CLK-to-Q edges (50 % to 50 %); trim.split_mv is printed twice, on BL15/BLB15
*    and on DL/DLB of bit 3 (DR2), each the smaller of the two reads at SAE's 50 % rise;
*    trim.sae_high_ns is how long SAE stays high in access 3's read (DR6); trim.shortfall_mv the
*    largest shortfall below VDD of BL15, BLB15, DL, DLB and RBL at the CLK edges of accesses
*    1..5 and the edge after, and trim.rbl_min_v RBL's least level (DR17).
.param per=5n tr=50p code=0 mode=0
.param vdd=1.8
.csparam per={per}
.csparam vsup={vdd}
.include ramp.inc
.include macro.inc
.param svm={vdd*(1-mode)}
VCLK clk 0 PULSE(0 {vdd} {per} {tr} {tr} {per/2-tr} {per})
* search sequence, scaled by 1-mode; word w = j mod 4: A0 = A2 = bit 0 of j, A1 = A3 = bit 1
VSA0 ts0 0 PULSE(0 {svm} {3.5*per} {tr} {tr} {per-tr} {2*per})
VSA2 ts2 0 PULSE(0 {svm} {3.5*per} {tr} {tr} {per-tr} {2*per})
VSA1 ts1 0 PULSE(0 {svm} {4.5*per} {tr} {tr} {2*per-tr} {4*per})
VSA3 ts3 0 PULSE(0 {svm} {4.5*per} {tr} {tr} {2*per-tr} {4*per})
VSA4 ts4 0 PWL(0 0 {tramp} {svm})
VSA5 ts5 0 PWL(0 0 {tramp} {svm})
* data: D0 = D2 = (j + 1) mod 2 for j = 0..3, j mod 2 for j = 4..7; D1 = D3 the complement
VSD0 tsd0 0 PWL(0 0 {2.5*per} 0 {2.5*per+tr} {svm} {3.5*per} {svm} {3.5*per+tr} 0
+ {4.5*per} 0 {4.5*per+tr} {svm} {5.5*per} {svm} {5.5*per+tr} 0 {7.5*per} 0 {7.5*per+tr} {svm}
+ {8.5*per} {svm} {8.5*per+tr} 0 {9.5*per} 0 {9.5*per+tr} {svm})
VSD1 tsd1 0 PWL(0 0 {tramp} {svm} {2.5*per} {svm} {2.5*per+tr} 0 {3.5*per} 0 {3.5*per+tr} {svm}
+ {4.5*per} {svm} {4.5*per+tr} 0 {5.5*per} 0 {5.5*per+tr} {svm} {7.5*per} {svm} {7.5*per+tr} 0
+ {8.5*per} 0 {8.5*per+tr} {svm} {9.5*per} {svm} {9.5*per+tr} 0)
VSD2 tsd2 tsd0 0
VSD3 tsd3 tsd1 0
VSCEN tscen 0 PWL(0 0 {tramp} {svm} {2.5*per} {svm} {2.5*per+tr} 0)
VSWEN tswen 0 PWL(0 0 {tramp} {svm} {2.5*per} {svm} {2.5*per+tr} 0 {10.5*per} 0 {10.5*per+tr} {svm})
* trim code: in the search c = floor((j - 8) / 4) for access j >= 8, each code set 0.9 of a
* period after the edge before its first read; in the timed read the chosen code, held (VTT*, in
* series)
VST0 t0 tt0 PULSE(0 {svm} {14.9*per} {tr} {tr} {4*per-tr} {8*per})
VST1 t1 tt1 PULSE(0 {svm} {18.9*per} {tr} {tr} {8*per-tr} {16*per})
VST2 t2 tt2 PULSE(0 {svm} {26.9*per} {tr} {tr} {16*per-tr} {32*per})
VTT0 tt0 0 PWL(0 0 {tramp} {vdd*mode*(code-2*floor(code/2))})
VTT1 tt1 0 PWL(0 0 {tramp} {vdd*mode*(floor(code/2)-2*floor(code/4))})
VTT2 tt2 0 PWL(0 0 {tramp} {vdd*mode*floor(code/4)})
.param tmode={mode}
.include timed_stim.inc
.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(clk) v(xdut.sae) v(xdut.xcol.bl15) v(xdut.xcol.blb15)
+ v(xdut.xcol.dl) v(xdut.xcol.dlb) v(xdut.xcol.xrep_rbl)
* 1. search: first code 0 alone, from the ramp to the end of its reads; if it fails, one run
*    from the ramp to the end of code 7's reads, whose codes 1..7 are then checked in order.
*    (A first version re-ran from the ramp for each code: at a corner where every code failed it
*    ran eight transients and did not finish within signoff's time-out, CI run of 989f8ce.)
set first = -1
foreach pass 0 1
  if $first < 0
    alterparam mode = 0
    alterparam code = 0
    reset
    if $pass = 0
      let tstop = 15.1 * per
      set cfrom = 0
      set cto = 0
    else
      let tstop = 43.1 * per
      set cfrom = 1
      set cto = 7
    end
    tran 50p $&tstop uic
    let half = vsup / 2
    let c = $cfrom
    while c le $cto
      let good = 1
      let j = 8 + 4 * c
      while j < 12 + 4 * c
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
      if good = 1
        if $first < 0
          set first = "$&c"
        end
      end
      let c = c + 1
    end
  end
end
if $first < 0
  let fail = 1
  let sat = 0
  print fail sat
else
  let first = $first
  let fail = 0
  let sat = 0
  let code = first + 3
  if code > 7
    let code = 7
    let sat = 1
  end
  print first code sat fail
* 2. timed read at the chosen code
  alterparam mode = 1
  alterparam code = $&code
  reset
  let tstop2 = 9.1 * per
  tran 20p $&tstop2 uic
  let half = vsup / 2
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
* SAE's first rise after the edges of accesses 3 and 5 (edges 6 and 8), the timed reads
  let te3 = 6 * per
  let te5 = 8 * per
  meas tran tsae3 when v(xdut.sae)=$&half rise=1 td=$&te3
  meas tran tsae5 when v(xdut.sae)=$&half rise=1 td=$&te5
  meas tran tsae3f when v(xdut.sae)=$&half fall=1 td=$&tsae3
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
* lines at the CLK edges of accesses 1..5 and the edge after (edges 4..9)
  let short = vector(30)
  let e = 4
  while e < 10
    let te = e * per
    meas tran l1 find v(xdut.xcol.bl15) at=$&te
    meas tran l2 find v(xdut.xcol.blb15) at=$&te
    meas tran l3 find v(xdut.xcol.dl) at=$&te
    meas tran l4 find v(xdut.xcol.dlb) at=$&te
    meas tran l5 find v(xdut.xcol.xrep_rbl) at=$&te
    let k = 5 * (e - 4)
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
.endc
.end
