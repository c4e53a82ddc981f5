* offset: input offset of rt_sa, one mismatch draw a run (signoff gives each sample its seed).
* rt_sa alone, deciding as in the macro on held, isolated data lines: DL/DLB are set by ideal
* sources at a common mode of VDD-0.1 V with a differential vd = DL-DLB, through ideal switches
* that open at SAE's 50 % (the control block cuts SEL there), each line then carrying 12 fF
* besides the amplifier (the data line's wire, mux junctions and write driver), so that the
* StrongARM's kick back into its own inputs is part of the decision; its own precharge off
* (PREB high), 20 fF on Q. One decision is a short transient: SAE low for 1 ns (StrongARM
* reset), then up with a 50 ps edge; Q and the two StrongARM outputs are read 3 ns later. A
* binary search on vd (alterparam, reset) between -60.1 and +59.9 mV, after both ends are
* checked to decide 0 and 1, narrows the flip point to 120 mV / 2^10 = 0.12 mV; offset_mv is its
* midpoint: the DL-DLB at which Q turns to 1.
* A decision that is not full (StrongARM outputs less than 0.8 VDD apart, or Q not within 10 %
* of a rail) or a bracket that does not hold prints no offset_mv, so the row fails.
.include ../cells/rt_sa.spice
.param vd=0
VDD vdd 0 {vdd}
VDL dls 0 {vdd-0.1+vd/2}
VDLB dlbs 0 {vdd-0.1-vd/2}
* the mux legs' cut: closed until SAE's 50 % (1.025 ns), open 10 ps later
VSEL sel 0 PWL(0 1 1.02n 1 1.03n 0)
.model swsel sw vt=0.5 vh=0.1 ron=100 roff=1e12
SDL dls dl sel 0 swsel
SDLB dlbs dlb sel 0 swsel
CDL dl 0 12f
CDLB dlb 0 12f
VPREB preb 0 {vdd}
VSAE sae 0 PWL(0 0 1n 0 1.05n {vdd})
CQ q 0 20f
XDUT dl dlb preb sae q vdd 0 rt_sa
.control
set num_threads=1
save v(q) v(vdd) v(xdut.on) v(xdut.op)
* the bracket is shifted by 0.1 mV so that no trial is exactly 0 V (a nominal, mismatch-free
* run would then be balanced on its metastable point)
let lo = -0.0601
let hi = 0.0599
let bad = 0
* both ends of the bracket first: -60 mV must decide 0, +60 mV must decide 1
let k = 0
while k < 12
  if k = 0
    let vtry = lo
  else
    if k = 1
      let vtry = hi
    else
      let vtry = (lo + hi) / 2
    end
  end
  alterparam vd = $&vtry
  reset
  tran 5p 4n 0 5p
  let n = length(v(q)) - 1
  let vvt = v(vdd)[n]
  let qet = v(q)[n]
  let swt = abs(v(xdut.on)[n] - v(xdut.op)[n])
  set vvs = "$&vvt"
  set qes = "$&qet"
  set sws = "$&swt"
* the loop's own vectors live in the const plot: drop the transient's plot first
  destroy all
  let vv = $vvs
  let qe = $qes
  let sw = $sws
  if sw < 0.8 * vv
    let bad = 1
  end
  if qe > 0.1 * vv
    if qe < 0.9 * vv
      let bad = 1
    end
  end
  let dec = 0
  if qe > 0.5 * vv
    let dec = 1
  end
  if k = 0
    if dec = 1
      let bad = 1
    end
  else
    if k = 1
      if dec = 0
        let bad = 1
      end
    else
      if dec = 1
        let hi = vtry
      else
        let lo = vtry
      end
    end
  end
  let k = k + 1
end
if bad = 0
  let offset_mv = 1000 * (lo + hi) / 2
  let resolution_mv = 1000 * (hi - lo)
  print offset_mv
  print resolution_mv
else
  echo offset search failed: bracket or decision not valid
end
.endc
.end
