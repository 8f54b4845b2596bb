data_memory: delay after the preamp against the bits ahead, from idle
* ------------------------------------------------------------------------
* data_memory.sp: data-path delay memory after an idle
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------

vpre   vdd_pre 0 {vdd}
vlc    vdd_lc  0 {vdd}
vdsk   vdd     0 {vdd}
vgnd   vss     0 0

* bench sinks stand in for the bias block
ipre   ib_pre  0 20u
ilc    ib_lc   0 20u

vvref  vref_src 0 {vref}
rvref  vref_src vref 500

* ------------------------------------------------------------------------
* Pad stimulus
* ------------------------------------------------------------------------

* The run starts from the operating point with the line low, as after a
* long idle. Twenty zeros, then a lone one, six zeros, a one, a zero, a
* one, two zeros, two ones, three zeros, three ones, a zero, a one, six
* zeros, six ones and a zero at 2 Gb/s, 150 ps ramps into 2 pF and 40 ohm.
vdrv   drv 0 pwl(
+ 0p {vddq*0} 12000p {vddq*0} 12150p {vddq*1} 12500p {vddq*1} 12650p {vddq*0}
+ 15500p {vddq*0} 15650p {vddq*1} 16000p {vddq*1} 16150p {vddq*0}
+ 16500p {vddq*0} 16650p {vddq*1} 17000p {vddq*1} 17150p {vddq*0}
+ 18000p {vddq*0} 18150p {vddq*1} 19000p {vddq*1} 19150p {vddq*0}
+ 20500p {vddq*0} 20650p {vddq*1} 22000p {vddq*1} 22150p {vddq*0}
+ 22500p {vddq*0} 22650p {vddq*1} 23000p {vddq*1} 23150p {vddq*0}
+ 26000p {vddq*0} 26150p {vddq*1} 29000p {vddq*1} 29150p {vddq*0})
rdrv   drv dq_pad 40
cdrv   dq_pad 0 2p

* ------------------------------------------------------------------------
* Receiver, converter and deskew at code 32
* ------------------------------------------------------------------------

xpad   dq_pad dq_rx vdd_pre vss pad_dq
cw_rx  dq_rx vss 15f
xpre   dq_rx vref dq_pp dq_pn ib_pre vdd_pre vss rx_preamp
xlc    dq_pp dq_pn dq_cm dq_cmb ib_lc vss vdd_lc vss rx_lc
xdsk   dq_cm dq_cmb vdd vss vss vss vss vss dq_d dq_db vdd vss deskew

* Slicer pair with its wire. The clocks are held, so one slicer
* evaluates and the other precharges.
vclk   clk  0 {vdd}
vclkb  clkb 0 0
xsl_r  dq_d dq_db clk  q_r q_rb vdd vss slicer
xsl_f  dq_d dq_db clkb q_f q_fb vdd vss slicer
cw_d   dq_d  vss 4f
cw_db  dq_db vss 4f

.options klu

* ------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------

* Edges by count: rise 1 is the first one after the idle, rise 2 the one
* after six zeros and rise 3 the one after a lone zero; fall 2 follows a
* lone one and fall 7 six ones.
.control
set num_threads=1
tran 2p 32000p
let v_pre = v(dq_pp) - v(dq_pn)
let v_lc  = v(dq_cm) - v(dq_cmb)
let v_slc = v(dq_d) - v(dq_db)
meas tran pre_r1 when v_pre=0 rise=1
meas tran pre_r2 when v_pre=0 rise=2
meas tran pre_r3 when v_pre=0 rise=3
meas tran pre_f2 when v_pre=0 fall=2
meas tran pre_f7 when v_pre=0 fall=7
meas tran lc_r1 when v_lc=0 rise=1
meas tran lc_r2 when v_lc=0 rise=2
meas tran slc_r1 when v_slc=0 rise=1
meas tran slc_r2 when v_slc=0 rise=2
meas tran slc_r3 when v_slc=0 rise=3
meas tran slc_f2 when v_slc=0 fall=2
meas tran slc_f7 when v_slc=0 fall=7

* Each counted edge must follow its own pad edge (rises at 12.0, 15.5 and
* 16.5 ns, falls at 16.0 and 29.0 ns), within 1 ns at the preamp and then
* within 3 ns at the converter and slicer inputs, so that a glitch or a lost
* edge cannot shift the count.
let failures = 0
if pre_r1 < 12.0e-9 | pre_r1 > 13.0e-9 | pre_r2 < 15.5e-9 | pre_r2 > 16.5e-9 | pre_r3 < 16.5e-9 | pre_r3 > 17.5e-9
  let failures = failures + 1
end
if pre_f2 < 16.0e-9 | pre_f2 > 17.0e-9 | pre_f7 < 29.0e-9 | pre_f7 > 30.0e-9
  let failures = failures + 1
end
if lc_r1 < pre_r1 | lc_r1 > pre_r1 + 1e-9 | lc_r2 < pre_r2 | lc_r2 > pre_r2 + 1e-9
  let failures = failures + 1
end
if slc_r1 < lc_r1 | slc_r1 > pre_r1 + 3e-9 | slc_r2 < lc_r2 | slc_r2 > pre_r2 + 3e-9 | slc_r3 < pre_r3 | slc_r3 > pre_r3 + 3e-9
  let failures = failures + 1
end
if slc_f2 < pre_f2 | slc_f2 > pre_f2 + 3e-9 | slc_f7 < pre_f7 | slc_f7 > pre_f7 + 3e-9
  let failures = failures + 1
end

let lc_first = 1e12 * ((lc_r1 - pre_r1) - (lc_r2 - pre_r2))
let deskew_first = 1e12 * ((slc_r1 - lc_r1) - (slc_r2 - lc_r2))
let path_first = 1e12 * ((slc_r1 - pre_r1) - (slc_r2 - pre_r2))
let rise_delay = 1e12 * (slc_r2 - pre_r2)
let lone_rise = 1e12 * (slc_r3 - pre_r3) - rise_delay
let fall_delay = 1e12 * (slc_f7 - pre_f7)
let lone_fall = 1e12 * (slc_f2 - pre_f2) - fall_delay
echo "rise_delay_ps = $&rise_delay"
echo "fall_delay_ps = $&fall_delay"
echo "first_rise_lc_ps = $&lc_first"
echo "first_rise_deskew_ps = $&deskew_first"
echo "first_rise_path_ps = $&path_first"
echo "lone_zero_rise_ps = $&lone_rise"
echo "lone_one_fall_ps = $&lone_fall"
echo "measure_failures = $&failures"
if failures > 0
  echo "Error: data_memory found $&failures edge groups outside their windows"
end
.endc
.end
