* ------------------------------------------------------------------------
* dqs_gate.sp: behavioural stand-in, latch and AND
* ------------------------------------------------------------------------
.subckt dqs_gate clk clkb gate_en gclk gclkb open vdd vss
bclkb  nclk 0 v = v(vdd) - v(clk)
xhold  gate_en nclk vss open vdd bhv_latch
bgate  and 0 v = v(clk) * v(open) / v(vdd)
bstage stage 0 v = 0.0175
xtrue  and gclk vdd stage bhv_stage
bnot   nand 0 v = v(vdd) - v(and)
xcomp  nand gclkb vdd stage bhv_stage
.ends dqs_gate
