rx_offset: input-referred offset of the DQ preamp and converter
* ------------------------------------------------------------------------
* rx_offset.sp: DQ receiver offset by a DC sweep
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Supplies, bias and reference
* ------------------------------------------------------------------------

vsup   vdd      0 {vdd}
vbias  vdd_bias 0 {vdd}
vgnd   vss      0 0

* The bias block's own mirrors vary from sample to sample, so they count in
* the offset. Its DQS outputs and ib_delay sink into diodes.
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

vvref  vref_src 0 {vref}
rvref  vref_src vref 500

* ------------------------------------------------------------------------
* Driver, receiver and converter
* ------------------------------------------------------------------------

* 40 ohm driver into the 60 ohm ODT, swept below
vdrv   drv 0 0.3
rdrv   drv dq_pad 40

xpad   dq_pad dq_rx vdd vss pad_dq
cw_rx  dq_rx vss 15f
xpre   dq_rx vref dq_pp dq_pn ib_pre vdd vss rx_preamp
xlc    dq_pp dq_pn dq_cm dq_cmb ib_lc vss vdd vss rx_lc

* deskew at code 32 as the converter's load
.param setting=3
vstep1 step1 0 {vdd*floor(setting/2)}
vstep0 step0 0 {vdd*(setting-2*floor(setting/2))}
xdsk   dq_cm dq_cmb vdd vss vss vss vss vss step1 step0 dq_d dq_db vdd vss deskew

* ------------------------------------------------------------------------
* Sweep and measures
* ------------------------------------------------------------------------

* A coarse sweep of the driver in 3 mV steps over 90 mV of pad either side
* of VREF finds the crossing, and a fine sweep in 0.2 mV steps (0.12 mV at
* the pad) over two coarse steps either side of it measures it. The offset
* is the pad voltage less VREF where the converter's differential output
* crosses zero.
.control
set num_threads=1
dc vdrv 0.15 0.45 0.003
let vout = v(dq_cm) - v(dq_cmb)
let lowest = vecmin(vout)
let highest = vecmax(vout)
if lowest > 0 | highest < 0
  echo "Error: the converter output never crosses zero over the sweep"
else
  echo "output_low_v = $&lowest"
  echo "output_high_v = $&highest"
  meas dc coarse_v find v(drv) when vout=0 cross=1
  let fine_low = coarse_v - 0.006
  let fine_high = coarse_v + 0.006
  dc vdrv $&fine_low $&fine_high 0.0002
  let vin = v(dq_pad) - v(vref)
  let vout = v(dq_cm) - v(dq_cmb)
  let fine_lowest = vecmin(vout)
  let fine_highest = vecmax(vout)
  if fine_lowest > 0 | fine_highest < 0
    echo "Error: the converter output does not cross zero in the fine sweep"
  else
    meas dc offset_v find vin when vout=0 cross=1
    let offset_signed_mv = 1000 * offset_v
    let offset_mv = abs(offset_signed_mv)
    echo "offset_mv = $&offset_mv"
    echo "offset_signed_mv = $&offset_signed_mv"
  end
end
.endc
.end
