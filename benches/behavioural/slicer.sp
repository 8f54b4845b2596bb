* ------------------------------------------------------------------------
* slicer.sp: behavioural stand-in, sampling comparator
* ------------------------------------------------------------------------
.subckt slicer inp inn clk q qb vdd vss
bdecide d 0 v = v(vdd) * 0.5 * (1 + tanh(200 * (v(inp) - v(inn))))
xflop   d clk vss q vdd bhv_dff
bnot    qb 0 v = v(vdd) - v(q)
.ends slicer
