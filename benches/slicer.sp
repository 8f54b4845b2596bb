slicer testbench: clk-to-q, loads, smallest input, offset and aperture
* ------------------------------------------------------------------------
* slicer.sp: slicer timing, sensitivity and aperture
* ------------------------------------------------------------------------

.param rsrc  = 500
.param rclk  = 100
.param vcm   = {vdd/2}
.param small = 0.01
.param aold  = -0.02
.param anew  = 0.02
.param tedge = 1.3n

* ------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------

vsup   vdd   0   {vdd}
vgnd   vss   0   0

* 1 GHz with 50 ps edges behind the tree driver resistance
vclk   clk_src   0   pulse(0 {vdd} 0.975n 50p 50p 0.45n 1n)
rclk   clk_src   clk {rclk}

* ------------------------------------------------------------------------
* Decision pattern
* ------------------------------------------------------------------------

* data changes while clk is low
* 2.7 ns high to 0, 4.7 ns back high, 6.7 ns -2*small, 8.7 ns +2*small
vinp   inp_src   0   pwl(0 {vdd} 2.65n {vdd} 2.75n 0 4.65n 0 4.75n {vdd}
+                        6.65n {vdd} 6.75n {vcm-small} 8.65n {vcm-small} 8.75n {vcm+small})
vinn   inn_src   0   pwl(0 0 2.65n 0 2.75n {vdd} 4.65n {vdd} 4.75n 0
+                        6.65n 0 6.75n {vcm+small} 8.65n {vcm+small} 8.75n {vcm-small})
rinp   inp_src   inp {rsrc}
rinn   inn_src   inn {rsrc}

xdut   inp inn clk q qb vdd vss slicer

* demux input load, first latch gate and wire
xlnq   lq    q     vss   vss  sg13_lv_nmos w=0.5u l=0.13u
xlpq   lq    q     vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u
xlnb   lqb   qb    vss   vss  sg13_lv_nmos w=0.5u l=0.13u
xlpb   lqb   qb    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u
cwq    q     vss   5f
cwqb   qb    vss   5f

* ------------------------------------------------------------------------
* Step pattern for the searches
* ------------------------------------------------------------------------

* The input holds aold (differential) through the 1 ns decision, then steps
* to anew in 20 ps at tedge. The 2 ns decision is read at 2.9 ns.
vsp    sp_src    0   pwl(0 {vcm+aold/2} {tedge} {vcm+aold/2} {tedge+20p} {vcm+anew/2})
vsn    sn_src    0   pwl(0 {vcm-aold/2} {tedge} {vcm-aold/2} {tedge+20p} {vcm-anew/2})
rsp    sp_src    sp  {rsrc}
rsn    sn_src    sn  {rsrc}

* own clock, so cclk counts one slicer
vclks  clks_src  0   pulse(0 {vdd} 0.975n 50p 50p 0.45n 1n)
rclks  clks_src  clks {rclk}
xstep  sp sn clks qs qsb vdd vss slicer

xlns   ls    qs    vss   vss  sg13_lv_nmos w=0.5u l=0.13u
xlps   ls    qs    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u
xlnsb  lsb   qsb   vss   vss  sg13_lv_nmos w=0.5u l=0.13u
xlpsb  lsb   qsb   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u
cwqs   qs    vss   5f
cwqsb  qsb   vss   5f

* The step slicer's latch starts holding the sign of aold. From the
* operating point it sat near mid-rail, so a slicer that did not decide
* at 1 ns left q where the solver put it, and a search read that as a
* decision (slow_cold).
.ic v(qs)={aold > 0 ? vdd : 0} v(qsb)={aold > 0 ? 0 : vdd}

.option method=gear

.control
set num_threads=1

* ------------------------------------------------------------------------
* Decision pattern
* ------------------------------------------------------------------------

tran 2p 10.5n
let half = 0.5 * v(vdd)[0]

* clk-to-q, q falls on the 3 ns edge and rises on the 5 ns edge
meas tran tcq_fall trig v(clk) val=$&half td=2.9n rise=1 targ v(q) val=$&half td=2.9n fall=1
meas tran tcq_rise trig v(clk) val=$&half td=4.9n rise=1 targ v(q) val=$&half td=4.9n rise=1

* input charge over the 2.7 ns step, clock low
meas tran qinp integ i(vinp) from=2.6n to=2.95n
let cin_ff = 1e15 * abs(qinp) / v(vdd)[0]

* kickback at the -20 mV decision, input at the common mode
meas tran qkick integ i(vinp) from=6.9n to=7.3n
let vkick = v(inp) - v(inp_src)
meas tran kick_pos max vkick from=6.9n to=7.5n
meas tran kick_neg min vkick from=6.9n to=7.5n
let kick_mv = 1000 * max(kick_pos, -kick_neg)
let kick_fc = 1e15 * abs(qkick)

* clock charge over one rising edge
meas tran qclk integ i(vclk) from=5.9n to=6.4n
let cclk_ff = 1e15 * abs(qclk) / v(vdd)[0]

* -20 mV then +20 mV after full-swing decisions
meas tran q_small_neg find v(q) at=7.95n
meas tran q_small_pos find v(q) at=9.95n
let small_input_ok = 0
if q_small_neg < 0.1 * v(vdd)[0] & q_small_pos > 0.9 * v(vdd)[0]
  let small_input_ok = 1
end

* supply energy, one decision per cycle
meas tran isup avg i(vsup) from=1n to=10n
let energy_fj = -1e15 * isup * v(vdd)[0] * 1n

let tcq_fall_ps = 1e12 * tcq_fall
let tcq_rise_ps = 1e12 * tcq_rise
let tcq_ps = max(tcq_fall_ps, tcq_rise_ps)

* ------------------------------------------------------------------------
* Smallest input resolved in each direction
* ------------------------------------------------------------------------

* Each run makes a new plot, so the search state is kept in shell
* variables. Bisection in 12 steps between 0.1 mV and the full swing. The
* input steps well before the clock, against a held decision of the other
* sign, so hysteresis counts against the slicer. At slow_cold the slicer
* resolves no input under 60 mV within the clock's high phase, so the
* search reaches up to the full swing to give the figure.
let vdd_value = v(vdd)[0]
set vdd_run = "$&vdd_value"
set report_tcq_fall = "$&tcq_fall_ps"
set report_tcq_rise = "$&tcq_rise_ps"
set report_tcq = "$&tcq_ps"
set report_cin = "$&cin_ff"
set report_cclk = "$&cclk_ff"
set report_kick_mv = "$&kick_mv"
set report_kick_fc = "$&kick_fc"
set report_energy = "$&energy_fj"
set report_small_ok = "$&small_input_ok"
set search_failures = 0
alterparam tedge = 1.3n
foreach side 1 -1
  set low = 0.1e-3
  set high = $vdd_run
  repeat 12
    let middle = ($low + $high) / 2
    let old = -($side) * middle
    let new = $side * middle
    set middle = "$&middle"
    alterparam aold = $&old
    alterparam anew = $&new
    reset
    tran 2p 3n
    meas tran q_read find v(qs) at=2.9n
    let caught = ($side * (q_read - 0.5 * $vdd_run)) gt (0.4 * $vdd_run)
    if caught
      set high = $middle
    else
      set low = $middle
    end
  end
  if $high > 0.99 * $vdd_run
    let failures = $search_failures + 1
    set search_failures = "$&failures"
  end
  if $side > 0
    set rise_threshold = $high
  else
    set fall_threshold = $high
  end
end

* ------------------------------------------------------------------------
* Aperture
* ------------------------------------------------------------------------

* For steps of 20 mV and 200 mV in both directions, the latest data edge
* still caught by the 2 ns clock edge is found by bisection in 10 steps
* between 1.6 ns and 2.45 ns, the end of the clock's high phase.
* Times are from the middle of the 20 ps data edge to the clock's 50%
* crossing at 2.0 ns. A slicer that does not resolve 20 mV has no 20 mV
* aperture, so those steps are left out and small_steps_measured is 0.
let smallest_found = max($rise_threshold, $fall_threshold)
let small_steps = 1
if smallest_found > 0.02
  let small_steps = 0
end
set small_steps = "$&small_steps"
foreach size 0.02 0.2
 let measured = 1
 if $size < 0.1 & $small_steps < 0.5
  let measured = 0
 end
 if measured > 0
  foreach sign 1 -1
    let old = -($sign) * $size
    let new = $sign * $size
    alterparam aold = $&old
    alterparam anew = $&new
    set early = 1.6e-9
    set late = 2.45e-9
    repeat 10
      let middle = ($early + $late) / 2
      set middle = "$&middle"
      alterparam tedge = $middle
      reset
      tran 2p 3n
      meas tran q_read find v(qs) at=2.9n
      let caught = ($sign * (q_read - 0.5 * $vdd_run)) gt 0
      if caught
        set early = $middle
      else
        set late = $middle
      end
    end
    if $early < 1.61e-9 | $late > 2.44e-9
      let failures = $search_failures + 1
      set search_failures = "$&failures"
    end
    let flip = 1e12 * ($early + 10e-12 - 2.0e-9)
    if $size < 0.1 & $sign > 0
      set flip_small_rise = "$&flip"
    end
    if $size < 0.1 & $sign < 0
      set flip_small_fall = "$&flip"
    end
    if $size > 0.1 & $sign > 0
      set flip_large_rise = "$&flip"
    end
    if $size > 0.1 & $sign < 0
      set flip_large_fall = "$&flip"
    end
  end
 end
end

* ------------------------------------------------------------------------
* Results
* ------------------------------------------------------------------------

let rise_threshold_mv = 1000 * $rise_threshold
let fall_threshold_mv = 1000 * $fall_threshold
let smallest_input_mv = max(rise_threshold_mv, fall_threshold_mv)
let offset_mv = (fall_threshold_mv - rise_threshold_mv) / 2
if $small_steps > 0
  let flips = vector(4)
  let flips[0] = $flip_small_rise
  let flips[1] = $flip_small_fall
  let flips[2] = $flip_large_rise
  let flips[3] = $flip_large_fall
else
  let flips = vector(2)
  let flips[0] = $flip_large_rise
  let flips[1] = $flip_large_fall
end
let aperture_ps = vecmax(flips) - vecmin(flips)
let sample_point_ps = mean(flips)

echo "tcq_fall_ps = $report_tcq_fall"
echo "tcq_rise_ps = $report_tcq_rise"
echo "tcq_ps = $report_tcq"
echo "cin_ff = $report_cin"
echo "cclk_ff = $report_cclk"
echo "kick_mv = $report_kick_mv"
echo "kick_fc = $report_kick_fc"
echo "energy_per_decision_fj = $report_energy"
echo "small_input_ok = $report_small_ok"
echo "rise_threshold_mv = $&rise_threshold_mv"
echo "fall_threshold_mv = $&fall_threshold_mv"
echo "smallest_input_mv = $&smallest_input_mv"
echo "offset_mv = $&offset_mv"
if $small_steps > 0
  echo "flip_20mv_rise_ps = $flip_small_rise"
  echo "flip_20mv_fall_ps = $flip_small_fall"
end
echo "flip_200mv_rise_ps = $flip_large_rise"
echo "flip_200mv_fall_ps = $flip_large_fall"
echo "aperture_ps = $&aperture_ps"
echo "sample_point_ps = $&sample_point_ps"
echo "small_steps_measured = $small_steps"
echo "search_failures = $search_failures"
if $search_failures > 0
  echo "Error: a slicer search ended at its limit"
end
.endc

.end
