preamp_pulse: DQ receiver pulse response at two amplitudes
* ------------------------------------------------------------------------
* preamp_pulse.sp: DQ receiver pulse response at two amplitudes
* ------------------------------------------------------------------------

.param ui=500p edge=100p start=1n
.param gain_odt=0.6
.param inner=0.07 full=0.18

* supplies
vsup   vdd      0  {vdd}
vbias  vdd_bias 0  {vdd}
vgnd   vss      0  0

* bias
* a bias block for each copy, its DQS outputs and ib_delay into diodes
vpd    pd_src 0 0
rpd    pd_src pd 1k
xbias1 ib_pre1 ib_lc1 ib_pre_dqs1 ib_lc_dqs1 ib_delay1 pd vdd_bias vss bias
* The diodes are the input devices of the blocks they stand for (xmb of the
* receivers, 4.45 um, and xmrp of the delay line, 2.4 um), and draw the
* blocks' own currents to within 0.0001% at tt, slow and fast
* (benches/bias_loads.sp).
xdiode_ib_pre_dqs1  ib_pre_dqs1  ib_pre_dqs1  vdd_bias vdd_bias sg13_lv_pmos w=4.45u l=0.5u
xdiode_ib_lc_dqs1   ib_lc_dqs1   ib_lc_dqs1   vdd_bias vdd_bias sg13_lv_pmos w=4.45u l=0.5u
xdiode_ib_delay1    ib_delay1    ib_delay1    vdd_bias vdd_bias sg13_lv_pmos w=2.4u  l=0.5u
xbias2 ib_pre2 ib_lc2 ib_pre_dqs2 ib_lc_dqs2 ib_delay2 pd vdd_bias vss bias
xdiode_ib_pre_dqs2  ib_pre_dqs2  ib_pre_dqs2  vdd_bias vdd_bias sg13_lv_pmos w=4.45u l=0.5u
xdiode_ib_lc_dqs2   ib_lc_dqs2   ib_lc_dqs2   vdd_bias vdd_bias sg13_lv_pmos w=4.45u l=0.5u
xdiode_ib_delay2    ib_delay2    ib_delay2    vdd_bias vdd_bias sg13_lv_pmos w=2.4u  l=0.5u

* reference
vvref  vref_src 0 {vref}
rvref  vref_src vref 500

* inner-eye pulse
* 40 ohm driver into the 60 ohm ODT, so the source swings pad level / 0.6
vdrv1  drv1  0  pwl(0 {(vref-inner)/gain_odt} {start} {(vref-inner)/gain_odt}
+                    {start+edge/0.8} {(vref+inner)/gain_odt} {start+ui} {(vref+inner)/gain_odt}
+                    {start+ui+edge/0.8} {(vref-inner)/gain_odt})
rdrv1  drv1  pad1 40
xpad1  pad1  rx1  vdd vss pad_dq
xpre1  rx1   vref pp1 pn1 ib_pre1 vdd vss rx_preamp
xlc1   pp1   pn1  cm1 cmb1 ib_lc1 vss vdd vss rx_lc
cl11   cm1   vss  10f
cl12   cmb1  vss  10f

* full-swing pulse
vdrv2  drv2  0  pwl(0 {(vref-full)/gain_odt} {start} {(vref-full)/gain_odt}
+                    {start+edge/0.8} {(vref+full)/gain_odt} {start+ui} {(vref+full)/gain_odt}
+                    {start+ui+edge/0.8} {(vref-full)/gain_odt})
rdrv2  drv2  pad2 40
xpad2  pad2  rx2  vdd vss pad_dq
xpre2  rx2   vref pp2 pn2 ib_pre2 vdd vss rx_preamp
xlc2   pp2   pn2  cm2 cmb2 ib_lc2 vss vdd vss rx_lc
cl21   cm2   vss  10f
cl22   cmb2  vss  10f

.control
set num_threads=1
tran 1p 4n

let vdd_node = v(vdd)
let half = vdd_node[0] / 2
let diff1 = v(pp1) - v(pn1)
let diff2 = v(pp2) - v(pn2)
let in1   = v(pad1) - v(vref)
let in2   = v(pad2) - v(vref)

* baseline and peak
meas tran base_inner_v  find diff1 at = 0.9n
meas tran base_full_v   find diff2 at = 0.9n
meas tran peak_inner_v  max  diff1 from = 1n to = 2.5n
meas tran peak_full_v   max  diff2 from = 1n to = 2.5n
meas tran pad_inner_v   max  in1   from = 1n to = 2.5n
meas tran pad_full_v    max  in2   from = 1n to = 2.5n
let step_inner = peak_inner_v - base_inner_v
let step_full  = peak_full_v  - base_full_v
let compression = (step_full / (2 * pad_full_v)) / (step_inner / (2 * pad_inner_v))
let lo1 = base_inner_v + 0.1 * step_inner
let hi1 = base_inner_v + 0.9 * step_inner
let lo2 = base_full_v  + 0.1 * step_full
let hi2 = base_full_v  + 0.9 * step_full

* rise time
meas tran t10_inner when diff1 = $&lo1 rise = 1
meas tran t90_inner when diff1 = $&hi1 rise = 1
meas tran t10_full  when diff2 = $&lo2 rise = 1
meas tran t90_full  when diff2 = $&hi2 rise = 1

* converter delay from the pad crossing VREF
meas tran lc_delay_inner trig in1 val = 0 rise = 1 targ v(cm1) val = $&half rise = 1
meas tran lc_delay_full  trig in2 val = 0 rise = 1 targ v(cm2) val = $&half rise = 1
meas tran lc_width_inner trig v(cm1) val = $&half rise = 1 targ v(cm1) val = $&half fall = 1
meas tran lc_width_full  trig v(cm2) val = $&half rise = 1 targ v(cm2) val = $&half fall = 1

let peak_inner = 1000 * peak_inner_v
let peak_full  = 1000 * peak_full_v
let step_inner_mv = 1000 * step_inner
let step_full_mv  = 1000 * step_full
let rise_inner = 1e12 * (t90_inner - t10_inner)
let rise_full  = 1e12 * (t90_full - t10_full)
let delay_inner = 1e12 * lc_delay_inner
let delay_full  = 1e12 * lc_delay_full
let width_inner = 1e12 * lc_width_inner
let width_full  = 1e12 * lc_width_full
echo "preamp_peak_inner_mv = $&peak_inner"
echo "preamp_peak_full_mv = $&peak_full"
echo "preamp_step_inner_mv = $&step_inner_mv"
echo "preamp_step_full_mv = $&step_full_mv"
echo "preamp_compression = $&compression"
echo "preamp_rise_inner_ps = $&rise_inner"
echo "preamp_rise_full_ps = $&rise_full"
echo "lc_delay_inner_ps = $&delay_inner"
echo "lc_delay_full_ps = $&delay_full"
echo "lc_width_inner_ps = $&width_inner"
echo "lc_width_full_ps = $&width_full"
.endc
.end
