* ------------------------------------------------------------------------
* deskew.sp: behavioural stand-in, coded delay of 10 stages
* ------------------------------------------------------------------------
.subckt deskew in inb code5 code4 code3 code2 code1 code0 step1 step0 out outb vdd vss
bcode  code 0 v = 32 * (v(code5) > v(vdd) / 2) + 16 * (v(code4) > v(vdd) / 2) + 8 * (v(code3) > v(vdd) / 2)
+               + 4 * (v(code2) > v(vdd) / 2) + 2 * (v(code1) > v(vdd) / 2) + (v(code0) > v(vdd) / 2)
bstage stage 0 v = (0.300 + 0.008 * v(code)) / 10
bin    a0 0 v = (v(in) - v(inb) + v(vdd)) / 2
x1  a0 a1 vdd stage bhv_stage
x2  a1 a2 vdd stage bhv_stage
x3  a2 a3 vdd stage bhv_stage
x4  a3 a4 vdd stage bhv_stage
x5  a4 a5 vdd stage bhv_stage
x6  a5 a6 vdd stage bhv_stage
x7  a6 a7 vdd stage bhv_stage
x8  a7 a8 vdd stage bhv_stage
x9  a8 a9 vdd stage bhv_stage
x10 a9 out vdd stage bhv_stage
bnot   outb 0 v = v(vdd) - v(out)
.ends deskew
