* ------------------------------------------------------------------------
* divider.sp: behavioural stand-in, edge counter with first-edge mask
* ------------------------------------------------------------------------
.subckt divider clk clkb open tgl load rck vdd vss
* tgl is left open: the stand-in counts for the static preamble only
breset  reset 0 v = v(vdd) - v(open)
bnota   nota 0 v = v(vdd) - v(a)
bnotb   notb 0 v = v(vdd) - v(b)
xa      nota clk reset a vdd bhv_dff
xb      notb nota reset b vdd bhv_dff
xm      vdd notb reset m vdd bhv_dff
bload   early 0 v = v(m) * (v(vdd) - v(a)) * (v(vdd) - v(b)) / v(vdd) / v(vdd)
bhold   stage 0 v = 0.05
xhold   early load vdd stage bhv_stage
bnext   next 0 v = v(m) * v(a) * (v(vdd) - v(b)) / v(vdd) / v(vdd)
xrck    next clkb reset rck vdd bhv_dff
.ends divider
