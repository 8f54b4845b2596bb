* ------------------------------------------------------------------------
* bhv_dff.sp: behavioural rising-edge flip-flop with reset
* ------------------------------------------------------------------------
.subckt bhv_dff d clk rst q vdd
bclkb   clkb 0 v = v(vdd) - v(clk)
xmaster d clkb rst m vdd bhv_latch
xslave  m clk rst q vdd bhv_latch
.ends bhv_dff
