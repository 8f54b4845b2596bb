bias sinks: a bench deck with ideal sources on the blocks' bias inputs
* ------------------------------------------------------------------------
* bias_sinks.sp: ideal current sources on bias inputs, direct and nested
* ------------------------------------------------------------------------

vsup   vdd   0  {vdd}
vvref  vref  0  {vref}

* on the bias inputs
ipre   ib_pre 0 20u
glc    ib_lc  0 ctl 0 20u
bdl    ib_dl  0 i = 20u * v(ctl)
icopy  ib_copy 0 20u

* elsewhere, left alone
iin    vdd rx 1u
vctl   ctl 0 1

xpre   rx vref pp pn ib_pre vdd 0 rx_preamp
xlc    pp pn cm cmb ib_lc 0 vdd 0 rx_lc
xdl    cm cmb 0 0 0 0 0 0 0 dl dlb ib_dl vdd 0 dqs_delay
xcopy  pp pn ib_copy vdd 0 converter

.subckt converter inp inn bias vdd vss
xlc    inp inn out outb bias vss vdd vss rx_lc
.ends converter

.control
let ipre = 1
op
.endc
.end
