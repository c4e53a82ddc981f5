* ctrl: own design check of rt_ctrl alone (no row rests on it). The replica and the far end of
* RWL are stood in for by ideal delays: RWLF follows not(RWLB) after 0.3 ns, RDONE follows
* RWLF after 0.5 ns. Access 1 (edge at 5 ns) reads, access 2 (10 ns) writes, access 3 (15 ns)
* reads. Prints the event times against CLK.
.include ../cells/rt_ctrl.spice
.param vdd=1.8 per=5n tr=50p
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} {per} {tr} {tr} {per/2-tr} {per})
VCEN cen 0 PWL(0 {vdd} 2.5n {vdd} 2.55n 0)
VWEN wen 0 PWL(0 {vdd} 7.5n {vdd} 7.55n 0 12.5n 0 12.55n {vdd})
VA a 0 0
XC clk cen wen a a a a a a a a a a rdone rwlf ra5 ra4 ra3 ra2 dq3 dq2 dq1 dq0 actw rwlb preb sel3 sel2 sel1 sel0 selb3 selb2 selb1 selb0 we sae vdd 0 rt_ctrl
* loads: PREB about 80 fF, SEL/SELB 15 fF each, SAE 20 fF, ACTW and RWLB a few gates
CPREB preb 0 80f
CSEL0 sel0 0 15f
CSELB0 selb0 0 15f
CWE we 0 10f
CSAE sae 0 20f
CACTW actw 0 10f
CRWLB rwlb 0 10f
* ideal stand-ins for the replica path
B1 r1 0 V = {vdd} - v(rwlb)
T1 r1 0 r2 0 z0=50 td=0.3n
R2 r2 0 50
B2 rwlf 0 V = v(r2)
T2 rwlf 0 r3 0 z0=50 td=0.5n
R3 r3 0 50
B3 rdone 0 V = v(r3)
.control
set num_threads=1
tran 5p 20n
wrdata ctrl_dbg.txt v(clk) v(actw) v(preb) v(sae) v(rwlb) v(rdone) v(we) v(xc.set) v(xc.end) v(xc.tq) v(xc.act) v(xc.cenq) v(xc.ssetb) v(xc.clkpb)
meas tran clk_act_ns trig v(clk) val=0.9 rise=1 targ v(actw) val=0.9 rise=1
meas tran clk_preb_ns trig v(clk) val=0.9 rise=1 targ v(preb) val=0.9 rise=1
meas tran clk_sae_ns trig v(clk) val=0.9 rise=1 targ v(sae) val=0.9 rise=1
meas tran actw_high_read_ns trig v(actw) val=0.9 rise=1 targ v(actw) val=0.9 fall=1
meas tran preb_high_read_ns trig v(preb) val=0.9 rise=1 targ v(preb) val=0.9 fall=1
meas tran sae_fall_ns trig v(clk) val=0.9 rise=2 targ v(sae) val=0.9 fall=1
meas tran actw_high_write_ns trig v(actw) val=0.9 rise=2 targ v(actw) val=0.9 fall=2
meas tran we_high_ns trig v(we) val=0.9 rise=1 targ v(we) val=0.9 fall=1
meas tran sae_max_write max v(sae) from=10.5n to=14.9n
meas tran clk_sae3_ns trig v(clk) val=0.9 rise=3 targ v(sae) val=0.9 rise=2
.endc
.end
