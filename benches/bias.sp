bias reference: start-up, output currents and power-down
* ------------------------------------------------------------------------
* bias.sp: bias block start-up, currents and power-down
* ------------------------------------------------------------------------

.option method=gear
.param tramp=20n tpd_on=1.5u tpd_off=2.0u

* ------------------------------------------------------------------------
* Supply and pd
* ------------------------------------------------------------------------

vsup  sup  0    pwl(0 0 {tramp} {vdd})
rsup  sup  vdd  2
vcore vdd  vddb 0

vpd  pds 0 pwl(0 0 {tpd_on} 0 {tpd_on+100p} {vdd} {tpd_off} {vdd} {tpd_off+100p} 0)
rpd  pds pd 100

* ------------------------------------------------------------------------
* Block and loads
* ------------------------------------------------------------------------

xbias ib_pre_dq ib_lc_dq ib_pre_dqs ib_lc_dqs ib_delay pd vddb 0 bias

* Receiving-block diode loads, each behind an ammeter
xl1 l1 l1 vdd vdd sg13_lv_pmos w=2u l=0.5u
xl2 l2 l2 vdd vdd sg13_lv_pmos w=2u l=0.5u
xl3 l3 l3 vdd vdd sg13_lv_pmos w=2u l=0.5u
xl4 l4 l4 vdd vdd sg13_lv_pmos w=2u l=0.5u
xl5 l5 l5 vdd vdd sg13_lv_pmos w=2u l=0.5u
va1 l1 ib_pre_dq  0
va2 l2 ib_lc_dq   0
va3 l3 ib_pre_dqs 0
va4 l4 ib_lc_dqs  0
va5 l5 ib_delay   0

* ------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------

.control
set num_threads=1
tran 1n 3u 0 5n

* supply carries the five outputs through their loads, core the vdd pin only
let isup = -i(vsup)
let icore = i(vcore)

* settled, pd low
meas tran ib_pre_dq  avg i(va1) from=1.3u to=1.5u
meas tran ib_lc_dq   avg i(va2) from=1.3u to=1.5u
meas tran ib_pre_dqs avg i(va3) from=1.3u to=1.5u
meas tran ib_lc_dqs  avg i(va4) from=1.3u to=1.5u
meas tran ib_delay   avg i(va5) from=1.3u to=1.5u
meas tran supply     avg isup   from=1.3u to=1.5u
meas tran core       avg icore  from=1.3u to=1.5u
meas tran pin_v      avg v(l1)  from=1.3u to=1.5u

* start-up, from the start of the ramp
let level = 0.9 * ib_pre_dq
meas tran startup_first when i(va1)=$&level rise=1
let level = 0.9 * ib_delay
meas tran startup_last when i(va5)=$&level rise=1

* power-down
meas tran pd_supply avg isup   from=1.8u to=2.0u
meas tran pd_core   avg icore  from=1.8u to=2.0u
meas tran pd_output avg i(va1) from=1.8u to=2.0u

* restart after pd falls
let level = 0.9 * ib_pre_dq
meas tran restart_at when i(va1)=$&level rise=1 from=2.0u
meas tran restart_output avg i(va1) from=2.8u to=3.0u

* figures in uA and ns
let lowest = min(min(min(ib_pre_dq, ib_lc_dq), min(ib_pre_dqs, ib_lc_dqs)), ib_delay)
let highest = max(max(max(ib_pre_dq, ib_lc_dq), max(ib_pre_dqs, ib_lc_dqs)), ib_delay)
let startup = max(startup_first, startup_last)
let restart = restart_at - 2.0u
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
let startup_ns = startup*1e9
echo "startup_ns = $&startup_ns"
let restart_ns = restart*1e9
echo "restart_ns = $&restart_ns"
let pd_supply_ua = pd_supply*1e6
echo "pd_supply_ua = $&pd_supply_ua"
let pd_core_ua = pd_core*1e6
echo "pd_core_ua = $&pd_core_ua"
let pd_output_ua = pd_output*1e6
echo "pd_output_ua = $&pd_output_ua"
let restart_output_ua = restart_output*1e6
echo "restart_output_ua = $&restart_output_ua"
.endc

.end
