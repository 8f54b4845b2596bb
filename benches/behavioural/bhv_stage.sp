* ------------------------------------------------------------------------
* bhv_stage.sp: behavioural delay stage for stand-in blocks
* ------------------------------------------------------------------------
* The node delay holds the stage delay in nanoseconds.
.subckt bhv_stage a y vdd delay
bcharge 0 x i = 1e-15 * (v(a) - v(x)) / (max(v(delay), 1e-3) * 1e-9 / 0.69)
cx      x 0 1f
bshape  y 0 v = v(vdd) * 0.5 * (1 + tanh(8 * (v(x) - v(vdd) / 2) / v(vdd)))
.ends bhv_stage
