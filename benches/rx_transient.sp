rx_transient: DQ receiver at 2 Gb/s and DQS receiver from idle
* ------------------------------------------------------------------------
* rx_transient.sp: DQ receiver at 2 Gb/s and DQS receiver from idle
* ------------------------------------------------------------------------

.param ui=500p edge=100p
.param drive=0.6

* supplies
vdq    vdd_dq   0  {vdd}
vdqs   vdd_dqs  0  {vdd}
vbias  vdd_bias 0  {vdd}
vgnd   vss      0  0

* bias
* The bias block has a supply of its own, as in the lane, so that the
* energy figure stays the DQ receiver's. ib_delay sinks into a diode.
xbias  ib_pre ib_lc ib_prs ib_lcs ib_delay pd vdd_bias vss bias
vpd    pd_src 0 0
rpd    pd_src pd 1k
* The diode is the delay line's input device (xmrp, 2.4 um), and draws the
* delay line's current to within 0.0001% at tt, slow and fast
* (benches/bias_loads.sp).
xdiode_ib_delay    ib_delay    ib_delay    vdd_bias vdd_bias sg13_lv_pmos w=2.4u  l=0.5u

* reference
vvref  vref_src 0 {vref}
rvref  vref_src vref 500

* ------------------------------------------------------------------------
* DQ: 1010 then 1100 then 1110 at 2 Gb/s, 40 ohm driver
* ------------------------------------------------------------------------

vdrv   drv 0 pwl(0 0 2n 0 2.1n {drive} 2.5n {drive} 2.6n 0 3n 0 3.1n {drive} 3.5n {drive} 3.6n 0
+                4n 0 4.1n {drive} 4.5n {drive} 4.6n 0 5n 0 5.1n {drive} 6n {drive} 6.1n 0 7n 0
+                7.1n {drive} 8.5n {drive} 8.6n 0 9n 0 9.1n {drive} 9.5n {drive} 9.6n 0)
rdrv   drv dq_pad 40
xpad   dq_pad dq_rx vdd_dq vss pad_dq
xpre   dq_rx vref dq_pp dq_pn ib_pre vdd_dq vss rx_preamp
xlc    dq_pp dq_pn dq_cm dq_cmb ib_lc vss vdd_dq vss rx_lc
cl1    dq_cm  vss 10f
cl2    dq_cmb vss 10f

* ------------------------------------------------------------------------
* DQS: high impedance, then 2 tCK preamble, then 1 GHz
* ------------------------------------------------------------------------

* The driver is a PWL level behind a 40 ohm switch, which opens for the
* high-impedance state.
vent   en 0 pwl(0 0 2n 0 2.01n 1)
.model drvsw sw vt=0.5 vh=0 ron=40 roff=1e9
vdt    drv_t 0 pwl(0 0 4n 0 4.1n {drive} 4.5n {drive} 4.6n 0 5n 0 5.1n {drive} 5.5n {drive} 5.6n 0
+                  6n 0 6.1n {drive} 6.5n {drive} 6.6n 0 7n 0 7.1n {drive} 7.5n {drive} 7.6n 0
+                  8n 0 8.1n {drive} 8.5n {drive} 8.6n 0 9n 0 9.1n {drive} 9.5n {drive} 9.6n 0)
vdc    drv_c 0 pwl(0 {drive} 4n {drive} 4.1n 0 4.5n 0 4.6n {drive} 5n {drive} 5.1n 0 5.5n 0 5.6n {drive}
+                  6n {drive} 6.1n 0 6.5n 0 6.6n {drive} 7n {drive} 7.1n 0 7.5n 0 7.6n {drive}
+                  8n {drive} 8.1n 0 8.5n 0 8.6n {drive} 9n {drive} 9.1n 0 9.5n 0 9.6n {drive})
st     drv_t dqs_t en 0 drvsw
sc     drv_c dqs_c en 0 drvsw
xpads  dqs_t dqs_c dqs_rx_t dqs_rx_c vdd_dqs vss pad_dqs
xpres  dqs_rx_t dqs_rx_c dqs_pp dqs_pn ib_prs vdd_dqs vss rx_preamp
xlcs   dqs_pp dqs_pn dqs_cm dqs_cmb ib_lcs vss vdd_dqs vss rx_lc
cl3    dqs_cm  vss 10f
cl4    dqs_cmb vss 10f

.control
set num_threads=1
tran 1p 10n
let vdd_node = v(vdd_dq)
let half = vdd_node[0] / 2
let dq_in = v(dq_pad) - v(vref)
let dqs_in = v(dqs_t) - v(dqs_c)

* DQ delay and output high times
meas tran dq_delay_rise trig dq_in val = 0 rise = 3 targ v(dq_cm) val = $&half rise = 3
meas tran dq_delay_fall trig dq_in val = 0 fall = 3 targ v(dq_cm) val = $&half fall = 3
meas tran dq_high_1ui   trig v(dq_cm) val = $&half rise = 3 targ v(dq_cm) val = $&half fall = 3
meas tran dq_high_2ui   trig v(dq_cm) val = $&half rise = 4 targ v(dq_cm) val = $&half fall = 4
meas tran dq_low_1ui    trig v(dq_cm) val = $&half fall = 4 targ v(dq_cm) val = $&half rise = 5
meas tran dq_cross_skew trig v(dq_cm) val = $&half rise = 3 targ v(dq_cmb) val = $&half fall = 3

* DQS idle, preamble and strobe high time
meas tran dqs_idle_in   find dqs_in at = 1.9n
meas tran dqs_idle_out  max v(dqs_cm) from = 0.5n to = 4n
meas tran dqs_delay     trig dqs_in val = 0 rise = 3 targ v(dqs_cm) val = $&half rise = 3
meas tran dqs_high_3    trig v(dqs_cm) val = $&half rise = 3 targ v(dqs_cm) val = $&half fall = 3
meas tran dqs_period_3  trig v(dqs_cm) val = $&half rise = 3 targ v(dqs_cm) val = $&half rise = 4

* supply of the DQ receiver
meas tran dq_supply_a avg i(vdq) from = 2n to = 10n

let delay_rise_ps = 1e12 * dq_delay_rise
let delay_fall_ps = 1e12 * dq_delay_fall
let high_1ui_ps   = 1e12 * dq_high_1ui
let high_2ui_ps   = 1e12 * dq_high_2ui
let low_1ui_ps    = 1e12 * dq_low_1ui
let dqs_delay_ps  = 1e12 * dqs_delay
let dqs_high_ps   = 1e12 * dqs_high_3
let dqs_duty_error_ps = 1e12 * (dqs_high_3 - dqs_period_3 / 2)
let dqs_idle_mv   = 1000 * dqs_idle_in
let energy_pj     = -1e12 * dq_supply_a * vdd_node[0] / 2e9
echo "dq_delay_rise_ps = $&delay_rise_ps"
echo "dq_delay_fall_ps = $&delay_fall_ps"
echo "dq_high_1ui_ps = $&high_1ui_ps"
echo "dq_high_2ui_ps = $&high_2ui_ps"
echo "dq_low_1ui_ps = $&low_1ui_ps"
echo "dqs_idle_in_mv = $&dqs_idle_mv"
echo "dqs_delay_ps = $&dqs_delay_ps"
echo "dqs_high_ps = $&dqs_high_ps"
echo "dqs_duty_error_ps = $&dqs_duty_error_ps"
echo "dq_rx_energy_pj_per_bit = $&energy_pj"
.endc
.end
