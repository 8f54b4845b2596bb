* ------------------------------------------------------------------------
* demux.sp: behavioural stand-in, 2:8 shift and output register
* ------------------------------------------------------------------------
.subckt demux d_rise d_fall clk clkb load q7 q6 q5 q4 q3 q2 q1 q0 vdd vss
xr0 d_rise clkb vss r0 vdd bhv_dff
xr1 r0     clkb vss r1 vdd bhv_dff
xr2 r1     clkb vss r2 vdd bhv_dff
xr3 r2     clkb vss r3 vdd bhv_dff
xf0 d_fall clk  vss f0 vdd bhv_dff
xf1 f0     clk  vss f1 vdd bhv_dff
xf2 f1     clk  vss f2 vdd bhv_dff
bs  s 0 v = 0.5 * (1 + tanh(40 * (v(load) / v(vdd) - 0.5)))
bn0 n0 0 v = v(s) * v(r3) + (1 - v(s)) * v(q0)
bn1 n1 0 v = v(s) * v(f2) + (1 - v(s)) * v(q1)
bn2 n2 0 v = v(s) * v(r2) + (1 - v(s)) * v(q2)
bn3 n3 0 v = v(s) * v(f1) + (1 - v(s)) * v(q3)
bn4 n4 0 v = v(s) * v(r1) + (1 - v(s)) * v(q4)
bn5 n5 0 v = v(s) * v(f0) + (1 - v(s)) * v(q5)
bn6 n6 0 v = v(s) * v(r0) + (1 - v(s)) * v(q6)
bn7 n7 0 v = v(s) * v(d_fall) + (1 - v(s)) * v(q7)
xq0 n0 clk vss q0 vdd bhv_dff
xq1 n1 clk vss q1 vdd bhv_dff
xq2 n2 clk vss q2 vdd bhv_dff
xq3 n3 clk vss q3 vdd bhv_dff
xq4 n4 clk vss q4 vdd bhv_dff
xq5 n5 clk vss q5 vdd bhv_dff
xq6 n6 clk vss q6 vdd bhv_dff
xq7 n7 clk vss q7 vdd bhv_dff
.ends demux
