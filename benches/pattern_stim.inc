* The pattern's inputs (architecture, benches; DR20, DR21): sixteen words, one in every row, all
* four column groups; every write flips the cell it writes and every read changes each Q.
* Needs benches/ramp.inc (node vdd, .param tramp) before it. CLK rises at n*per, n >= 1; edges 1
* and 2 are idle (CEN high), after the supply ramp. Access k (k = 0..82) starts at edge k+3; its
* inputs change at the falling edge before, (k+2.5)*per.
*   row = k mod 16 (A5..A2 = bits 3..0 of k), column group = k mod 4 (A1 A0 = bits 1..0 of k),
*   so row r is always in column group r mod 4: each group serves four rows.
*   Pass 1's word of row r is P(r)_i = (r + i) mod 2, a checkerboard over rows and bits; pass 2's
*   is its inverse.
*   k = 0..15   opening writes of the inverse of P (not checked): every cell of the sixteen words
*               is set, opposite to pass 1
*   k = 16      read of row 0 (not checked): Q_i = 1 - P(0)_i = (1 + i) mod 2, a known Q
*   k = 17      idle
*   k = 18..33  pass 1 writes P, rows 2..15, 0, 1: D_i = (k + i) mod 2
*   k = 34..49  pass 1 reads, expecting (k + i) mod 2; the first, (i) mod 2, differs from k = 16's
*   k = 50      idle
*   k = 51..66  pass 2 writes the inverse, rows 3..15, 0..2: D_i = (k + i + 1) mod 2
*   k = 67..82  pass 2 reads, expecting (k + i + 1) mod 2; the first, (i) mod 2, differs from
*               k = 49's, (1 + i) mod 2
* Consecutive reads alternate between the two words of the checkerboard, so each read expects on
* every Q the value other than the one before. The idle accesses shift the rows against the data's
* phase so that the reads at k = 34 and 67 follow that rule.
.param tr=50p
* trim code as three static levels, ramped with the supply
VT0 t0 0 PWL(0 0 {tramp} {vdd*(code-2*floor(code/2))})
VT1 t1 0 PWL(0 0 {tramp} {vdd*(floor(code/2)-2*floor(code/4))})
VT2 t2 0 PWL(0 0 {tramp} {vdd*floor(code/4)})
VCLK clk 0 PULSE(0 {vdd} {per} {tr} {tr} {per/2-tr} {per})
* address bit b of k: high first at k = 2^b, for 2^b accesses, period 2^(b+1)
VA0 a0 0 PULSE(0 {vdd} {3.5*per} {tr} {tr} {per-tr} {2*per})
VA1 a1 0 PULSE(0 {vdd} {4.5*per} {tr} {tr} {2*per-tr} {4*per})
VA2 a2 0 PULSE(0 {vdd} {3.5*per} {tr} {tr} {per-tr} {2*per})
VA3 a3 0 PULSE(0 {vdd} {4.5*per} {tr} {tr} {2*per-tr} {4*per})
VA4 a4 0 PULSE(0 {vdd} {6.5*per} {tr} {tr} {4*per-tr} {8*per})
VA5 a5 0 PULSE(0 {vdd} {10.5*per} {tr} {tr} {8*per-tr} {16*per})
* data: D0 = D2, D1 = D3 = its complement. Three trains of eight pulses in series, one for each
* write phase (each is 0 V outside its own): D0 high at k = 0, 2..14 (the inverse), 19, 21..33
* (P), 52, 54..66 (the inverse); D1 high at k = 1, 3..15, 18, 20..32, 51, 53..65.
VD0A d0 d0b PULSE(0 {vdd} {2.5*per} {tr} {tr} {per-tr} {2*per} 8)
VD0B d0b d0c PULSE(0 {vdd} {21.5*per} {tr} {tr} {per-tr} {2*per} 8)
VD0C d0c 0 PULSE(0 {vdd} {54.5*per} {tr} {tr} {per-tr} {2*per} 8)
VD1A d1 d1b PULSE(0 {vdd} {3.5*per} {tr} {tr} {per-tr} {2*per} 8)
VD1B d1b d1c PULSE(0 {vdd} {20.5*per} {tr} {tr} {per-tr} {2*per} 8)
VD1C d1c 0 PULSE(0 {vdd} {53.5*per} {tr} {tr} {per-tr} {2*per} 8)
VD2 d2 d0 0
VD3 d3 d1 0
* enable: high through the ramp and edges 1, 2, and at the idle accesses k = 17 and 50
VCEN cen 0 PWL(0 0 {tramp} {vdd} {2.5*per} {vdd} {2.5*per+tr} 0
+ {19.5*per} 0 {19.5*per+tr} {vdd} {20.5*per} {vdd} {20.5*per+tr} 0
+ {52.5*per} 0 {52.5*per+tr} {vdd} {53.5*per} {vdd} {53.5*per+tr} 0
+ {85.5*per} 0 {85.5*per+tr} {vdd})
* write (low) for k = 0..15, 18..33 and 51..66
VWEN wen 0 PWL(0 0 {tramp} {vdd} {2.5*per} {vdd} {2.5*per+tr} 0
+ {18.5*per} 0 {18.5*per+tr} {vdd} {20.5*per} {vdd} {20.5*per+tr} 0
+ {36.5*per} 0 {36.5*per+tr} {vdd} {53.5*per} {vdd} {53.5*per+tr} 0
+ {69.5*per} 0 {69.5*per+tr} {vdd})
