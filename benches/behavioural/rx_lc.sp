* ------------------------------------------------------------------------
* rx_lc.sp: behavioural stand-in, small swing to CMOS
* ------------------------------------------------------------------------
.subckt rx_lc inp inn out outb ibias pd vdd vss
rbias  vdd ibias 30k
bpos   0 out i = 1e-15 * (v(vdd) * 0.5 * (1 + tanh(20 * (v(inp) - v(inn)))) - v(out)) / 20e-12
bneg   0 outb i = 1e-15 * (v(vdd) * 0.5 * (1 - tanh(20 * (v(inp) - v(inn)))) - v(outb)) / 20e-12
cpos   out 0 1f
cneg   outb 0 1f
.ends rx_lc
