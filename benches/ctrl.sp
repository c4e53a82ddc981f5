* ctrl: own design check of rt_ctrl alone (no row rests on it). The replica is stood in for by an
* ideal delay: RDONE follows not(ACTN) after 0.5 ns (RWL's rise and RBL's fall to the trip) and
* falls with it (RBL's restore). Access 1 (edge at 5 ns) reads, access 2 (10 ns) writes, access 3
* (15 ns) reads. Prints the event times against CLK.
.include ../cells/rt_ctrl.spice
.param vdd=1.8 per=5n tr=50p
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} {per} {tr} {tr} {per/2-tr} {per})
VCEN cen 0 PWL(0 {vdd} 2.5n {vdd} 2.55n 0)
VWEN wen 0 PWL(0 {vdd} 7.5n {vdd} 7.55n 0 12.5n 0 12.55n {vdd})
VA a 0 0
XC clk cen wen a a a a a a a a a a rdone ra5 ra4 ra3 ra2 dq3 dq2 dq1 dq0 actw actn preb sel3 sel2
+ sel1 sel0 selb3 selb2 selb1 selb0 we sae vdd vdd vdd vdd vdd vdd 0 rt_ctrl
* loads: PREB about 120 fF, SEL/SELB 15 fF each, SAE 90 fF, ACTW 30 fF, ACTN one NOR input
CPREB preb 0 120f
CSEL0 sel0 0 15f
CSELB0 selb0 0 15f
CWE we 0 10f
CSAE sae 0 90f
CACTW actw 0 30f
CACTN actn 0 6f
* the ideal stand-in for the replica path
B1 r1 0 V = {vdd} - v(actn)
T1 r1 0 r2 0 z0=50 td=0.5n
R2 r2 0 50
B2 rdone 0 V = v(r2)
.control
set num_threads=1
tran 5p 20n
meas tran clk_act_ns trig v(clk) val=0.9 rise=1 targ v(actn) val=0.9 fall=1
meas tran clk_actw_ns trig v(clk) val=0.9 rise=1 targ v(actw) val=0.9 rise=1
meas tran clk_preb_ns trig v(clk) val=0.9 rise=1 targ v(preb) val=0.9 rise=1
meas tran clk_sae_ns trig v(clk) val=0.9 rise=1 targ v(sae) val=0.9 rise=1
meas tran actw_high_read_ns trig v(actw) val=0.9 rise=1 targ v(actw) val=0.9 fall=1
meas tran preb_high_read_ns trig v(preb) val=0.9 rise=1 targ v(preb) val=0.9 fall=1
meas tran sae_high_ns trig v(sae) val=0.9 rise=1 targ v(sae) val=0.9 fall=1
meas tran actw_high_write_ns trig v(actw) val=0.9 rise=2 targ v(actw) val=0.9 fall=2
meas tran we_high_ns trig v(we) val=0.9 rise=1 targ v(we) val=0.9 fall=1
meas tran sae_max_write max v(sae) from=10.5n to=14.9n
meas tran clk_sae3_ns trig v(clk) val=0.9 rise=3 targ v(sae) val=0.9 rise=2
.endc
.end
