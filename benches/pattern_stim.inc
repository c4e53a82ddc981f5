* The pattern's inputs (architecture, benches; issue: sixteen words, one in every row, all four
* column groups). CLK rises at n*per, n >= 1; edges 1 and 2 are idle (CEN high). Access k
* (k = 0..64) starts at edge k+3; its inputs change at the falling edge before, (k+2.5)*per.
*   row = k mod 16 (A5..A2 = bits 3..0 of k), column group = k mod 4 (A1 A0 = bits 1..0 of k),
*   so row r is always read and written in column group r mod 4: each group serves four rows.
*   k = 0..15 write, 16..31 read, 32 idle, 33..48 write, 49..64 read.
*   D_i = (k + i) mod 2: a checkerboard over rows and bits; the second pass starts one access
*   later, so each row gets the inverse of its first word.
* Every read k expects Q_i = (k + i) mod 2.
.param tr=50p
* trim code as three static levels
VT0 t0 0 {vdd*(code-2*floor(code/2))}
VT1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 t2 0 {vdd*floor(code/4)}
VCLK clk 0 PULSE(0 {vdd} {per} {tr} {tr} {per/2-tr} {per})
* address bit b of k: high first at k = 2^b, for 2^b accesses, period 2^(b+1)
VA0 a0 0 PULSE(0 {vdd} {3.5*per} {tr} {tr} {per-tr} {2*per})
VA1 a1 0 PULSE(0 {vdd} {4.5*per} {tr} {tr} {2*per-tr} {4*per})
VA2 a2 0 PULSE(0 {vdd} {3.5*per} {tr} {tr} {per-tr} {2*per})
VA3 a3 0 PULSE(0 {vdd} {4.5*per} {tr} {tr} {2*per-tr} {4*per})
VA4 a4 0 PULSE(0 {vdd} {6.5*per} {tr} {tr} {4*per-tr} {8*per})
VA5 a5 0 PULSE(0 {vdd} {10.5*per} {tr} {tr} {8*per-tr} {16*per})
* data: D0 = D2 = k mod 2, D1 = D3 = its complement
VD0 d0 0 PULSE(0 {vdd} {3.5*per} {tr} {tr} {per-tr} {2*per})
VD2 d2 0 PULSE(0 {vdd} {3.5*per} {tr} {tr} {per-tr} {2*per})
VD1 d1 0 PULSE(0 {vdd} {2.5*per} {tr} {tr} {per-tr} {2*per})
VD3 d3 0 PULSE(0 {vdd} {2.5*per} {tr} {tr} {per-tr} {2*per})
* enable: accesses 0..64 but for the idle access 32
VCEN cen 0 PWL(0 {vdd} {2.5*per} {vdd} {2.5*per+tr} 0 {34.5*per} 0 {34.5*per+tr} {vdd}
+ {35.5*per} {vdd} {35.5*per+tr} 0 {67.5*per} 0 {67.5*per+tr} {vdd})
* write for k = 0..15 and 33..48
VWEN wen 0 PWL(0 {vdd} {2.5*per} {vdd} {2.5*per+tr} 0 {18.5*per} 0 {18.5*per+tr} {vdd}
+ {35.5*per} {vdd} {35.5*per+tr} 0 {51.5*per} 0 {51.5*per+tr} {vdd})
