* ------------------------------------------------------------------------
* bhv_latch.sp: behavioural level-sensitive latch with reset
* ------------------------------------------------------------------------
.subckt bhv_latch d en rst q vdd
btrack 0 q i = 1e-3 * (v(d) - v(q)) * 0.5 * (1 + tanh(40 * (v(en) / v(vdd) - 0.5)))
+            - 1e-3 * v(q) * 0.5 * (1 + tanh(40 * (v(rst) / v(vdd) - 0.5)))
cq      q 0 2f
rleak   q 0 1e12
.ends bhv_latch
