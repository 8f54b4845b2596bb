* ------------------------------------------------------------------------
* dqs_tree.sp: behavioural stand-in, fixed clock buffer delay
* ------------------------------------------------------------------------
.subckt dqs_tree in inb clk clkb vdd vss
bstage stage 0 v = 0.05
bin    a0 0 v = (v(in) - v(inb) + v(vdd)) / 2
x1 a0 a1 vdd stage bhv_stage
x2 a1 a2 vdd stage bhv_stage
x3 a2 clk vdd stage bhv_stage
bnot   clkb 0 v = v(vdd) - v(clk)
.ends dqs_tree
