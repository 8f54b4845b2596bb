bias reference: start-up from a supply ramp, output currents and power-down
* ------------------------------------------------------------------------
* bias.sp: bias start-up, currents and power-down
* ------------------------------------------------------------------------

.option method=gear

* ------------------------------------------------------------------------
* Supply and pd
* ------------------------------------------------------------------------
* The supply ramps over 5 ns as in the lane. pd is asserted from 200 ns to
* 300 ns to check power-down and the restart after it.

vsup  sup  0    pwl(0 0 5n {vdd})
rsup  sup  vdd  2
vcore vdd  vddb 0

vpd  pds 0 pwl(0 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0)
rpd  pds pd 100

* ------------------------------------------------------------------------
* Block and loads
* ------------------------------------------------------------------------

xbias ib_pre_dq ib_lc_dq ib_pre_dqs ib_lc_dqs ib_delay pd vddb 0 bias

* receiver diode loads, each behind an ammeter
* Each is the receivers' input device (xmb), so it draws their current.
xl1 l1 l1 vdd vdd sg13_lv_pmos w=4.45u l=0.5u
xl2 l2 l2 vdd vdd sg13_lv_pmos w=4.45u l=0.5u
xl3 l3 l3 vdd vdd sg13_lv_pmos w=4.45u l=0.5u
xl4 l4 l4 vdd vdd sg13_lv_pmos w=4.45u l=0.5u
va1 l1 ib_pre_dq  0
va2 l2 ib_lc_dq   0
va3 l3 ib_pre_dqs 0
va4 l4 ib_lc_dqs  0

* The delay line is the real load of ib_delay, so its starve diodes and
* their decoupling settle with the bias.
va5 dl ib_delay 0
xdelay 0 vdd 0 vdd 0 vdd 0 0 0 dl_out dl_outb dl vdd 0 dqs_delay

* ------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------

.control
set num_threads=1
tran 0.1n 400n 0 0.1n

let isup = -i(vsup)
let icore = i(vcore)

* settled, pd low
meas tran ib_pre_dq  avg i(va1)      from=180n to=200n
meas tran ib_lc_dq   avg i(va2)      from=180n to=200n
meas tran ib_pre_dqs avg i(va3)      from=180n to=200n
meas tran ib_lc_dqs  avg i(va4)      from=180n to=200n
meas tran ib_delay   avg i(va5)      from=180n to=200n
meas tran pbias_v    avg v(xdelay.pbias) from=180n to=200n
meas tran nbias_v    avg v(xdelay.nbias) from=180n to=200n
meas tran supply     avg isup        from=180n to=200n
meas tran core       avg icore       from=180n to=200n
meas tran kick_v     avg v(xbias.kick) from=180n to=200n

* Settling is the last time before pd that a signal lies more than 1% from
* its settled value, counted from the start of the ramp. The delay line's
* starve gates are held to 1% of their voltage.
let early = time lt 199n
let out1 = vecmax(time * early * (abs(i(va1) / ib_pre_dq - 1) gt 0.01))
let out2 = vecmax(time * early * (abs(i(va2) / ib_lc_dq - 1) gt 0.01))
let out3 = vecmax(time * early * (abs(i(va3) / ib_pre_dqs - 1) gt 0.01))
let out4 = vecmax(time * early * (abs(i(va4) / ib_lc_dqs - 1) gt 0.01))
let out5 = vecmax(time * early * (abs(i(va5) / ib_delay - 1) gt 0.01))
let out6 = vecmax(time * early * (abs(v(xdelay.pbias) / pbias_v - 1) gt 0.01))
let out7 = vecmax(time * early * (abs(v(xdelay.nbias) / nbias_v - 1) gt 0.01))

* power-down
meas tran pd_supply avg isup   from=280n to=300n
meas tran pd_core   avg icore  from=280n to=300n
meas tran pd_output avg i(va1) from=280n to=300n

* restart after pd falls, from pd falling
let late = time gt 300n
let back1 = vecmax(time * late * (abs(i(va1) / ib_pre_dq - 1) gt 0.01)) - 300n
let back5 = vecmax(time * late * (abs(v(xdelay.nbias) / nbias_v - 1) gt 0.01)) - 300n
meas tran restart_output avg i(va1) from=380n to=400n

* figures in uA, mV and ns
let lowest = min(min(min(ib_pre_dq, ib_lc_dq), min(ib_pre_dqs, ib_lc_dqs)), ib_delay)
let highest = max(max(max(ib_pre_dq, ib_lc_dq), max(ib_pre_dqs, ib_lc_dqs)), ib_delay)
let settle_outputs = max(max(max(out1, out2), max(out3, out4)), out5)
let settle_delay = max(out6, out7)
let ib_pre_dq_ua = ib_pre_dq*1e6
echo "ib_pre_dq_ua = $&ib_pre_dq_ua"
let ib_lc_dq_ua = ib_lc_dq*1e6
echo "ib_lc_dq_ua = $&ib_lc_dq_ua"
let ib_pre_dqs_ua = ib_pre_dqs*1e6
echo "ib_pre_dqs_ua = $&ib_pre_dqs_ua"
let ib_lc_dqs_ua = ib_lc_dqs*1e6
echo "ib_lc_dqs_ua = $&ib_lc_dqs_ua"
let ib_delay_ua = ib_delay*1e6
echo "ib_delay_ua = $&ib_delay_ua"
let ib_min_ua = lowest*1e6
echo "ib_min_ua = $&ib_min_ua"
let ib_max_ua = highest*1e6
echo "ib_max_ua = $&ib_max_ua"
let supply_ua = supply*1e6
echo "supply_ua = $&supply_ua"
let core_ua = core*1e6
echo "core_ua = $&core_ua"
let kick_mv = kick_v*1e3
echo "kick_mv = $&kick_mv"
let settle_ib_pre_dq_ns = out1*1e9
echo "settle_ib_pre_dq_ns = $&settle_ib_pre_dq_ns"
let settle_ib_lc_dq_ns = out2*1e9
echo "settle_ib_lc_dq_ns = $&settle_ib_lc_dq_ns"
let settle_ib_pre_dqs_ns = out3*1e9
echo "settle_ib_pre_dqs_ns = $&settle_ib_pre_dqs_ns"
let settle_ib_lc_dqs_ns = out4*1e9
echo "settle_ib_lc_dqs_ns = $&settle_ib_lc_dqs_ns"
let settle_ib_delay_ns = out5*1e9
echo "settle_ib_delay_ns = $&settle_ib_delay_ns"
let settle_pbias_ns = out6*1e9
echo "settle_pbias_ns = $&settle_pbias_ns"
let settle_nbias_ns = out7*1e9
echo "settle_nbias_ns = $&settle_nbias_ns"
let settle_outputs_ns = settle_outputs*1e9
echo "settle_outputs_ns = $&settle_outputs_ns"
let settle_delay_bias_ns = settle_delay*1e9
echo "settle_delay_bias_ns = $&settle_delay_bias_ns"
let pd_supply_ua = pd_supply*1e6
echo "pd_supply_ua = $&pd_supply_ua"
let pd_core_ua = pd_core*1e6
echo "pd_core_ua = $&pd_core_ua"
let pd_output_ua = pd_output*1e6
echo "pd_output_ua = $&pd_output_ua"
let restart_ns = back1*1e9
echo "restart_ns = $&restart_ns"
let restart_nbias_ns = back5*1e9
echo "restart_nbias_ns = $&restart_nbias_ns"
let restart_output_ua = restart_output*1e6
echo "restart_output_ua = $&restart_output_ua"
.endc

.end
