* ------------------------------------------------------------------------
* deskew_skewed.sp: deskew stand-in with known delays and edge skew
* ------------------------------------------------------------------------
* Ten stages of (300 + 8 code) ps in all, and rise minus fall of
* skew_base + skew_slope * code, both in ns. Each stage takes the rise or
* fall delay from its own input, so edges closer than the whole delay
* keep their own delays.
.subckt deskew in inb code5 code4 code3 code2 code1 code0 step1 step0 out outb vdd vss
bcode  code 0 v = 32 * (v(code5) > v(vdd) / 2) + 16 * (v(code4) > v(vdd) / 2) + 8 * (v(code3) > v(vdd) / 2)
+               + 4 * (v(code2) > v(vdd) / 2) + 2 * (v(code1) > v(vdd) / 2) + (v(code0) > v(vdd) / 2)
bin    a0 0 v = (v(in) - v(inb) + v(vdd)) / 2
bd1   d1   0 v = (0.300 + 0.008 * v(code) + (v(a0) > v(vdd) / 2) * (skew_base + skew_slope * v(code))) / 10
bd2   d2   0 v = (0.300 + 0.008 * v(code) + (v(a1) > v(vdd) / 2) * (skew_base + skew_slope * v(code))) / 10
bd3   d3   0 v = (0.300 + 0.008 * v(code) + (v(a2) > v(vdd) / 2) * (skew_base + skew_slope * v(code))) / 10
bd4   d4   0 v = (0.300 + 0.008 * v(code) + (v(a3) > v(vdd) / 2) * (skew_base + skew_slope * v(code))) / 10
bd5   d5   0 v = (0.300 + 0.008 * v(code) + (v(a4) > v(vdd) / 2) * (skew_base + skew_slope * v(code))) / 10
bd6   d6   0 v = (0.300 + 0.008 * v(code) + (v(a5) > v(vdd) / 2) * (skew_base + skew_slope * v(code))) / 10
bd7   d7   0 v = (0.300 + 0.008 * v(code) + (v(a6) > v(vdd) / 2) * (skew_base + skew_slope * v(code))) / 10
bd8   d8   0 v = (0.300 + 0.008 * v(code) + (v(a7) > v(vdd) / 2) * (skew_base + skew_slope * v(code))) / 10
bd9   d9   0 v = (0.300 + 0.008 * v(code) + (v(a8) > v(vdd) / 2) * (skew_base + skew_slope * v(code))) / 10
bd10  d10  0 v = (0.300 + 0.008 * v(code) + (v(a9) > v(vdd) / 2) * (skew_base + skew_slope * v(code))) / 10
x1   a0  a1  vdd d1   bhv_stage
x2   a1  a2  vdd d2   bhv_stage
x3   a2  a3  vdd d3   bhv_stage
x4   a3  a4  vdd d4   bhv_stage
x5   a4  a5  vdd d5   bhv_stage
x6   a5  a6  vdd d6   bhv_stage
x7   a6  a7  vdd d7   bhv_stage
x8   a7  a8  vdd d8   bhv_stage
x9   a8  a9  vdd d9   bhv_stage
x10  a9  out vdd d10  bhv_stage
bnot   outb 0 v = v(vdd) - v(out)
.ends deskew
