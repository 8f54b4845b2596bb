* ------------------------------------------------------------------------
* rx_preamp.sp: behavioural stand-in, limiting preamp with one pole
* ------------------------------------------------------------------------
.subckt rx_preamp inp inn outp outn ibias vdd vss
rbias  vdd ibias 30k
bdiff  d 0 v = 0.3 * tanh(4 * (v(inp) - v(inn)) / 0.3)
bpos   0 outp i = 1e-15 * (0.7 + 0.5 * v(d) - v(outp)) / 100e-12
bneg   0 outn i = 1e-15 * (0.7 - 0.5 * v(d) - v(outn)) / 100e-12
cpos   outp 0 1f
cneg   outn 0 1f
.ends rx_preamp
