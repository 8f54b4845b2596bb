preamp_dc: DQ receiver DC transfer over the pad range
* ------------------------------------------------------------------------
* preamp_dc.sp: DQ receiver DC transfer over the pad range
* ------------------------------------------------------------------------

* supplies
vsup   vdd      0  {vdd}
vbias  vdd_bias 0  {vdd}
vgnd   vss      0  0

* bias
* The bias block has a supply of its own, as in the lane, so that the
* supply figure stays the receiver's. Its DQS outputs and ib_delay sink
* into diodes.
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
* 40 ohm DRAM driver against the 60 ohm ODT
vdrv   drv   0  0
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

.save v(vref) v(dq_pad) v(dq_pp) v(dq_pn) v(dq_cm) i(vsup)
.save @n.xpre.xm1.nsg13_lv_pmos[vsat] @n.xpre.xm2.nsg13_lv_pmos[vsat]
.save @n.xpre.xm1.nsg13_lv_pmos[ids] @n.xpre.xm2.nsg13_lv_pmos[ids]

.control
set num_threads=1
dc vdrv -0.07 0.71 0.002

* transfer
let pad  = v(dq_pad)
let diff = v(dq_pp) - v(dq_pn)
let cm   = (v(dq_pp) + v(dq_pn)) / 2
let gain = deriv(diff) / deriv(pad)
let vref_node  = v(vref)
let vref_level = vref_node[0]
meas dc gain_vref   find gain when pad = $&vref_level
meas dc out_cm_vref find cm   when pad = $&vref_level
meas dc pad_low     find pad  at = -0.07
meas dc pad_high    find pad  at = 0.71
meas dc diff_low    find diff at = -0.07
meas dc diff_high   find diff at = 0.71
meas dc cm_low      find cm   at = -0.07
meas dc cm_high     find cm   at = 0.71
meas dc lc_low      find v(dq_cm) at = -0.07
meas dc lc_high     find v(dq_cm) at = 0.71

* saturation of the conducting input devices
* A device carrying more than a fifth of the tail counts as conducting.
let id1 = abs(@n.xpre.xm1.nsg13_lv_pmos[ids])
let id2 = abs(@n.xpre.xm2.nsg13_lv_pmos[ids])
let on1 = (id1 gt 0.2 * (id1 + id2))
let on2 = (id2 gt 0.2 * (id1 + id2))
let m1 = @n.xpre.xm1.nsg13_lv_pmos[vsat] + 10 * (1 - on1)
let m2 = @n.xpre.xm2.nsg13_lv_pmos[vsat] + 10 * (1 - on2)
let margin = (m1 + m2) / 2 - abs(m1 - m2) / 2
meas dc sat_margin_min min margin

* supply
let supply_ua = -1e6 * i(vsup)
meas dc supply_ua_vref find supply_ua when pad = $&vref_level
.endc
.end
