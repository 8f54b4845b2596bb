rx_preamp_ac: DQ preamp small-signal response at VREF
* ------------------------------------------------------------------------
* rx_preamp_ac.sp: DQ preamp small-signal response at VREF
* ------------------------------------------------------------------------

* supplies
vsup   vdd      0  {vdd}
vbias  vdd_bias 0  {vdd}
vgnd   vss      0  0

* bias
* the DQS outputs and ib_delay sink into diodes
xbias  ib_pre ib_lc ib_pre_dqs ib_lc_dqs ib_delay pd vdd_bias vss bias
vpd    pd_src 0 0
rpd    pd_src pd 1k
* The diodes are the input devices of the blocks they stand for (xmb of the
* receivers, 4.45 um, and xmrp of the delay line, 2.4 um), and draw the
* blocks' own currents to within 0.0001% at tt, slow and fast
* (benches/bias_loads.sp).
xdiode_ib_pre_dqs  ib_pre_dqs  ib_pre_dqs  vdd_bias vdd_bias sg13_lv_pmos w=4.45u l=0.5u
xdiode_ib_lc_dqs   ib_lc_dqs   ib_lc_dqs   vdd_bias vdd_bias sg13_lv_pmos w=4.45u l=0.5u
xdiode_ib_delay    ib_delay    ib_delay    vdd_bias vdd_bias sg13_lv_pmos w=2.4u  l=0.5u

* driver
* 40 ohm driver biased so the pad sits at VREF, 1 V of AC at the source
vdrv   drv   0  dc {vref*100/60} ac 1
rdrv   drv   dq_pad 40

* reference
vvref  vref_src 0 {vref}
rvref  vref_src vref 500

* receiver
xpad   dq_pad dq_rx vdd vss pad_dq
xpre   dq_rx vref dq_pp dq_pn ib_pre vdd vss rx_preamp
xlc    dq_pp dq_pn dq_cm dq_cmb ib_lc vss vdd vss rx_lc
cl1    dq_cm  vss 10f
cl2    dq_cmb vss 10f

.control
set num_threads=1
ac dec 40 1e6 2e10

* gain from the receiver pin
let gain    = abs((v(dq_pp) - v(dq_pn)) / v(dq_rx))
let gain_db = db(gain)
meas ac gain_dc   find gain at = 1e6
meas ac gain_peak max  gain
let edge = gain_dc / sqrt(2)
meas ac bw_hz when gain = $&edge fall = last
let peaking_db = db(gain_peak / gain_dc)
print peaking_db
.endc
.end
