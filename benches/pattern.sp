* pattern: the whole macro, from a supply ramp (DR20), writes a checkerboard on sixteen words, one
* in every row, all four column groups, reads it, then writes and reads its inverse; the sixteen
* words start as the inverse of pass 1 (an initial condition that the supply ramp resolves,
* checked: init_ok), so every write flips the cell that it writes and every read changes each Q
* (DR21; sequence in pattern_stim.inc). Trim code 3 (the least code a trimmed part can have),
* 200 MHz, no clock stop (gap = 0; the standby bench has one). Prints init_ok (of 64), bits_ok
* (of 128) and q_hold_ok (1 when no idle access or write moved Q, DR7).
.param per=5n code=3 gap=0
.param vdd=1.8
.include ramp.inc
.include macro.inc
.include pattern_stim.inc
.csparam per={per}
.csparam gap={gap}
.csparam vsup={vdd}
.include pattern_check.inc
.end
