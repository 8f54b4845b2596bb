* ------------------------------------------------------------------------
* bias.sp: behavioural stand-in, five 20 uA sinks
* ------------------------------------------------------------------------
.subckt bias ib_pre_dq ib_lc_dq ib_pre_dqs ib_lc_dqs ib_delay pd vdd vss
i1 ib_pre_dq  vss 20u
i2 ib_lc_dq   vss 20u
i3 ib_pre_dqs vss 20u
i4 ib_lc_dqs  vss 20u
i5 ib_delay   vss 20u
.ends bias
