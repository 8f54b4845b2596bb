slicer testbench: clk-to-q, input and clock load, small-input decision
* ------------------------------------------------------------------------
* slicer.sp: slicer clk-to-q, load and small-input bench
* ------------------------------------------------------------------------

.param rsrc  = 500
.param rclk  = 100
.param vcm   = {vdd/2}
.param small = 0.01

* supplies
vsup   vdd   0   {vdd}
vgnd   vss   0   0

* clock, 1 GHz with 50 ps edges behind the tree driver resistance
vclk   clk_src   0   pulse(0 {vdd} 0.975n 50p 50p 0.45n 1n)
rclk   clk_src   clk {rclk}

* data, changes while clk is low
* 0.7 ns high to 0, 4.7 ns back high, 6.7 ns -20 mV, 8.7 ns +20 mV
vinp   inp_src   0   pwl(0 {vdd} 2.65n {vdd} 2.75n 0 4.65n 0 4.75n {vdd}
+                        6.65n {vdd} 6.75n {vcm-small} 8.65n {vcm-small} 8.75n {vcm+small})
vinn   inn_src   0   pwl(0 0 2.65n 0 2.75n {vdd} 4.65n {vdd} 4.75n 0
+                        6.65n 0 6.75n {vcm+small} 8.65n {vcm+small} 8.75n {vcm-small})
rinp   inp_src   inp {rsrc}
rinn   inn_src   inn {rsrc}

* device under test
xdut   inp inn clk q qb vdd vss slicer

* demux input load, first latch gate and wire
xlnq   lq    q     vss   vss  sg13_lv_nmos w=0.5u l=0.13u
xlpq   lq    q     vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u
xlnb   lqb   qb    vss   vss  sg13_lv_nmos w=0.5u l=0.13u
xlpb   lqb   qb    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u
cwq    q     vss   5f
cwqb   qb    vss   5f

.option method=gear
.tran 2p 10.5n

* clk-to-q, q falls on the 3 ns edge and rises on the 5 ns edge
.meas tran tcq_fall  trig v(clk) val={vdd/2} td=2.9n rise=1 targ v(q)  val={vdd/2} td=2.9n fall=1
.meas tran tcq_rise  trig v(clk) val={vdd/2} td=4.9n rise=1 targ v(q)  val={vdd/2} td=4.9n rise=1
.meas tran tcq_qb_rise trig v(clk) val={vdd/2} td=2.9n rise=1 targ v(qb) val={vdd/2} td=2.9n rise=1
.meas tran tcq_qb_fall trig v(clk) val={vdd/2} td=4.9n rise=1 targ v(qb) val={vdd/2} td=4.9n fall=1

* input charge over the 2.7 ns step, clock low
.meas tran qinp integ i(vinp) from=2.6n to=2.95n
.meas tran qinn integ i(vinn) from=2.6n to=2.95n
.meas tran cin_p param='abs(qinp)/vdd'
.meas tran cin_n param='abs(qinn)/vdd'

* clock charge over one rising edge
.meas tran qclk integ i(vclk) from=5.9n to=6.4n
.meas tran cclk param='abs(qclk)/vdd'

* small-input decisions, -20 mV then +20 mV
.meas tran q_small_neg find v(q) at=7.95n
.meas tran q_small_pos find v(q) at=9.95n
.meas tran small_input_ok param='(q_small_neg < 0.1*vdd) && (q_small_pos > 0.9*vdd) ? 1 : 0'

* supply current, 1 GHz with one decision per cycle
.meas tran isup avg i(vsup) from=1n to=10n
.meas tran energy_per_decision param='-isup*vdd*1n'

.control
set num_threads=1
.endc

.end
