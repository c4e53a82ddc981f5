* pattern: the whole macro writes and reads a checkerboard and its inverse on sixteen words, one
* in every row, all four column groups, at trim code 3 (the least code a trimmed part can have),
* at 200 MHz. Prints bits_ok (of 128) and q_hold_ok (1 when no write moved Q, DR7).
.param per=5n code=3
.param vdd=1.8
VDD vdd 0 {vdd}
.include macro.inc
.include pattern_stim.inc
.csparam per={per}
.include pattern_check.inc

.end
