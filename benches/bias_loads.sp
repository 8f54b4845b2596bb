bias loads: output currents into the blocks against their stand-in diodes
* ------------------------------------------------------------------------
* bias_loads.sp: bias output currents, blocks against diodes
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Supply and inputs
* ------------------------------------------------------------------------

vvdd   vdd   0  {vdd}
vpd    pd    0  0
vref   vref  0  {vref}
vhigh  high  0  {vref+0.1}

* ------------------------------------------------------------------------
* Bias block into the lane's own loads
* ------------------------------------------------------------------------
* Each output reaches its block through an ammeter. The receivers sit at a
* static input 100 mV above VREF and the delay line at mid codes.

xbias_real  rp_dq rl_dq rp_dqs rl_dqs rd pd vdd 0 bias
va_pre_dq   rp_dq   bp_dq   0
va_lc_dq    rl_dq   bl_dq   0
va_pre_dqs  rp_dqs  bp_dqs  0
va_lc_dqs   rl_dqs  bl_dqs  0
va_delay    rd      bd      0

xpre_dq   high vref pp_dq pn_dq bp_dq vdd 0 rx_preamp
xlc_dq    pp_dq pn_dq cm_dq cmb_dq bl_dq pd vdd 0 rx_lc
xpre_dqs  high vref pp_dqs pn_dqs bp_dqs vdd 0 rx_preamp
xlc_dqs   pp_dqs pn_dqs cm_dqs cmb_dqs bl_dqs pd vdd 0 rx_lc
xdelay    0 vdd vdd 0 0 0 vdd 0 0 dl dlb bd vdd 0 dqs_delay

* ------------------------------------------------------------------------
* Bias block into diodes
* ------------------------------------------------------------------------
* Each diode is the input device of the block it stands for (xmb of
* rx_preamp and rx_lc, xmrp of dqs_delay).

xbias_diode  dp_dq dl_dq dp_dqs dl_dqs dd pd vdd 0 bias
vd_pre_dq   dp_dq   ep_dq   0
vd_lc_dq    dl_dq   el_dq   0
vd_pre_dqs  dp_dqs  ep_dqs  0
vd_lc_dqs   dl_dqs  el_dqs  0
vd_delay    dd      ed      0

xdiode_ib_pre_dq   ep_dq   ep_dq   vdd vdd sg13_lv_pmos w=4.45u l=0.5u
xdiode_ib_lc_dq    el_dq   el_dq   vdd vdd sg13_lv_pmos w=4.45u l=0.5u
xdiode_ib_pre_dqs  ep_dqs  ep_dqs  vdd vdd sg13_lv_pmos w=4.45u l=0.5u
xdiode_ib_lc_dqs   el_dqs  el_dqs  vdd vdd sg13_lv_pmos w=4.45u l=0.5u
xdiode_ib_delay    ed      ed      vdd vdd sg13_lv_pmos w=2.4u  l=0.5u

* ------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------

.control
set num_threads=1
op

let block_ib_pre_dq_ua = -i(va_pre_dq) * 1e6
let diode_ib_pre_dq_ua = -i(vd_pre_dq) * 1e6
let diode_ib_pre_dq_error_percent = 100 * (diode_ib_pre_dq_ua / block_ib_pre_dq_ua - 1)
echo "block_ib_pre_dq_ua = $&block_ib_pre_dq_ua"
echo "diode_ib_pre_dq_ua = $&diode_ib_pre_dq_ua"
echo "diode_ib_pre_dq_error_percent = $&diode_ib_pre_dq_error_percent"

let block_ib_lc_dq_ua = -i(va_lc_dq) * 1e6
let diode_ib_lc_dq_ua = -i(vd_lc_dq) * 1e6
let diode_ib_lc_dq_error_percent = 100 * (diode_ib_lc_dq_ua / block_ib_lc_dq_ua - 1)
echo "block_ib_lc_dq_ua = $&block_ib_lc_dq_ua"
echo "diode_ib_lc_dq_ua = $&diode_ib_lc_dq_ua"
echo "diode_ib_lc_dq_error_percent = $&diode_ib_lc_dq_error_percent"

let block_ib_pre_dqs_ua = -i(va_pre_dqs) * 1e6
let diode_ib_pre_dqs_ua = -i(vd_pre_dqs) * 1e6
let diode_ib_pre_dqs_error_percent = 100 * (diode_ib_pre_dqs_ua / block_ib_pre_dqs_ua - 1)
echo "block_ib_pre_dqs_ua = $&block_ib_pre_dqs_ua"
echo "diode_ib_pre_dqs_ua = $&diode_ib_pre_dqs_ua"
echo "diode_ib_pre_dqs_error_percent = $&diode_ib_pre_dqs_error_percent"

let block_ib_lc_dqs_ua = -i(va_lc_dqs) * 1e6
let diode_ib_lc_dqs_ua = -i(vd_lc_dqs) * 1e6
let diode_ib_lc_dqs_error_percent = 100 * (diode_ib_lc_dqs_ua / block_ib_lc_dqs_ua - 1)
echo "block_ib_lc_dqs_ua = $&block_ib_lc_dqs_ua"
echo "diode_ib_lc_dqs_ua = $&diode_ib_lc_dqs_ua"
echo "diode_ib_lc_dqs_error_percent = $&diode_ib_lc_dqs_error_percent"

let block_ib_delay_ua = -i(va_delay) * 1e6
let diode_ib_delay_ua = -i(vd_delay) * 1e6
let diode_ib_delay_error_percent = 100 * (diode_ib_delay_ua / block_ib_delay_ua - 1)
echo "block_ib_delay_ua = $&block_ib_delay_ua"
echo "diode_ib_delay_ua = $&diode_ib_delay_ua"
echo "diode_ib_delay_error_percent = $&diode_ib_delay_error_percent"

.endc

.end
