rx_offset: input-referred offset of the DQ preamp and converter
* ------------------------------------------------------------------------
* rx_offset.sp: DQ receiver offset by a DC sweep
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Supplies, bias and reference
* ------------------------------------------------------------------------

vsup   vdd   0 {vdd}
vgnd   vss   0 0

* bench sinks stand in for the bias block
ipre   ib_pre 0 20u
ilc    ib_lc  0 20u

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
xlc    dq_pp dq_pn dq_cm dq_cmb ib_lc vdd vss rx_lc

* deskew at code 32 as the converter's load
xdsk   dq_cm dq_cmb vdd vss vss vss vss vss dq_d dq_db vdd vss deskew

* ------------------------------------------------------------------------
* Sweep and measures
* ------------------------------------------------------------------------

* The driver sweep moves the pad 90 mV either side of VREF in 0.12 mV
* steps. The offset is the pad voltage less VREF where the converter's
* differential output crosses zero.
.control
set num_threads=1
dc vdrv 0.15 0.45 0.0002
let vin = v(dq_pad) - v(vref)
let vout = v(dq_cm) - v(dq_cmb)
let lowest = vecmin(vout)
let highest = vecmax(vout)
if lowest > 0 | highest < 0
  echo "Error: the converter output never crosses zero over the sweep"
end
meas dc offset_v find vin when vout=0 cross=1
let offset_signed_mv = 1000 * offset_v
let offset_mv = abs(offset_signed_mv)
echo "offset_mv = $&offset_mv"
echo "offset_signed_mv = $&offset_signed_mv"
echo "output_low_v = $&lowest"
echo "output_high_v = $&highest"
.endc
.end
