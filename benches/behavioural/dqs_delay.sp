* ------------------------------------------------------------------------
* dqs_delay.sp: behavioural stand-in, coded delay of 8 stages
* ------------------------------------------------------------------------
.subckt dqs_delay in inb starve3 starve2 starve1 starve0 dcd2 dcd1 dcd0 out outb ibias vdd vss
rbias  vdd ibias 30k
bcode  code 0 v = 8 * (v(starve3) > v(vdd) / 2) + 4 * (v(starve2) > v(vdd) / 2)
+               + 2 * (v(starve1) > v(vdd) / 2) + (v(starve0) > v(vdd) / 2)
bstage stage 0 v = (0.230 + 0.045 * v(code)) / 8
bin    a0 0 v = (v(in) - v(inb) + v(vdd)) / 2
x1 a0 a1 vdd stage bhv_stage
x2 a1 a2 vdd stage bhv_stage
x3 a2 a3 vdd stage bhv_stage
x4 a3 a4 vdd stage bhv_stage
x5 a4 a5 vdd stage bhv_stage
x6 a5 a6 vdd stage bhv_stage
x7 a6 a7 vdd stage bhv_stage
x8 a7 out vdd stage bhv_stage
bnot   outb 0 v = v(vdd) - v(out)
.ends dqs_delay
