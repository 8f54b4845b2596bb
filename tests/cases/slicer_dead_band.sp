* ------------------------------------------------------------------------
* slicer_dead_band.sp: slicer stand-in that holds inside a dead band
* ------------------------------------------------------------------------
* An input smaller than band (V) leaves the flop's d at q, so the slicer
* holds its last decision. Outside the band it decides on the sign at once.
.subckt slicer inp inn clk q qb vdd vss
bweight  w 0 v = 0.5 * (1 + tanh((abs(v(inp) - v(inn)) - band) / 0.2m))
bdecide  d 0 v = v(w) * v(vdd) * 0.5 * (1 + tanh(2000 * (v(inp) - v(inn)))) + (1 - v(w)) * v(q)
xflop    d clk vss q vdd bhv_dff
bnot     qb 0 v = v(vdd) - v(q)
.ends slicer
