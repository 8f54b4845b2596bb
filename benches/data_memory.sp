data_memory: delay after the preamp against the bits ahead, from idle, at four deskew codes and after a power-down
* ------------------------------------------------------------------------
* data_memory.sp: data-path delay memory after an idle
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------

* Every source follows a 1 ns ramp from zero. At slow no operating point
* at full supply was found (gmin and source stepping both failed).
.param ramp = 1n
vpre   vdd_pre  0 pwl(0 0 {ramp} {vdd})
vlc    vdd_lc   0 pwl(0 0 {ramp} {vdd})
vdsk   vdd      0 pwl(0 0 {ramp} {vdd})
vgnd   vss      0 0
vvref  vref_src 0 pwl(0 0 {ramp} {vref})

* deskew step setting
.param setting=3
vstep1 step1    0 pwl(0 0 {ramp} {vdd*floor(setting/2)})
vstep0 step0    0 pwl(0 0 {ramp} {vdd*(setting-2*floor(setting/2))})

* The power-down case's pd is asserted through the ramp and released 22 ns
* before the first edge, which the bias block's restart (at most 20 ns)
* must meet.
.param lead = 12n
.csparam lead = {lead}
vpd    pd_wake  0 pwl(0 0 {ramp} {vdd} 2n {vdd} 2.1n 0)

* pd of the other cases
vlow   pd_src   0 0
rlow   pd_src   pd_low 1k

* ------------------------------------------------------------------------
* Pad stimulus
* ------------------------------------------------------------------------

* The line is low from the start, and the first edge comes at 24 ns after
* an idle. Forty-four zeros, then a lone one, six zeros, a one, a zero, a
* one, two zeros, two ones, three zeros, three ones, a zero, a one, six
* zeros, six ones and a zero at 2 Gb/s, 150 ps ramps into 2 pF and 40 ohm.
vdrv   drv 0 pwl(
+ 0p {vddq*0} {lead+12000p} {vddq*0} {lead+12150p} {vddq*1} {lead+12500p} {vddq*1} {lead+12650p} {vddq*0}
+ {lead+15500p} {vddq*0} {lead+15650p} {vddq*1} {lead+16000p} {vddq*1} {lead+16150p} {vddq*0}
+ {lead+16500p} {vddq*0} {lead+16650p} {vddq*1} {lead+17000p} {vddq*1} {lead+17150p} {vddq*0}
+ {lead+18000p} {vddq*0} {lead+18150p} {vddq*1} {lead+19000p} {vddq*1} {lead+19150p} {vddq*0}
+ {lead+20500p} {vddq*0} {lead+20650p} {vddq*1} {lead+22000p} {vddq*1} {lead+22150p} {vddq*0}
+ {lead+22500p} {vddq*0} {lead+22650p} {vddq*1} {lead+23000p} {vddq*1} {lead+23150p} {vddq*0}
+ {lead+26000p} {vddq*0} {lead+26150p} {vddq*1} {lead+29000p} {vddq*1} {lead+29150p} {vddq*0})

* ------------------------------------------------------------------------
* Data path from pad to slicer inputs
* ------------------------------------------------------------------------

* Each copy has its own driver impedance, VREF resistor and bias block, so
* the copies do not load each other. pd reaches the bias block and the
* converter, as in the lane.
.subckt data_path drv vref_src pd code5 code4 code3 code2 code1 code0 step1 step0 vdd_pre vdd_lc vdd vss
rdrv   drv dq_pad 40
cdrv   dq_pad 0 2p
rvref  vref_src vref 500
xpad   dq_pad dq_rx vdd_pre vss pad_dq
cw_rx  dq_rx vss 15f
xpre   dq_rx vref dq_pp dq_pn ib_pre vdd_pre vss rx_preamp
xlc    dq_pp dq_pn dq_cm dq_cmb ib_lc pd vdd_lc vss rx_lc
xdsk   dq_cm dq_cmb code5 code4 code3 code2 code1 code0 step1 step0 dq_d dq_db vdd vss deskew

* Slicer pair with its wire. The clocks are held, so one slicer
* evaluates and the other precharges.
xsl_r  dq_d dq_db vdd q_r q_rb vdd vss slicer
xsl_f  dq_d dq_db vss q_f q_fb vdd vss slicer
cw_d   dq_d  vss 4f
cw_db  dq_db vss 4f

* bias, its DQS outputs and ib_delay into diodes
xbias  ib_pre ib_lc ib_pre_dqs ib_lc_dqs ib_delay pd vdd vss bias
* The diodes are the input devices of the blocks they stand for (xmb of the
* receivers, 4.45 um, and xmrp of the delay line, 2.4 um), and draw the
* blocks' own currents to within 0.0001% at tt, slow and fast
* (benches/bias_loads.sp).
xdiode_ib_pre_dqs  ib_pre_dqs  ib_pre_dqs  vdd vdd sg13_lv_pmos w=4.45u l=0.5u
xdiode_ib_lc_dqs   ib_lc_dqs   ib_lc_dqs   vdd vdd sg13_lv_pmos w=4.45u l=0.5u
xdiode_ib_delay    ib_delay    ib_delay    vdd vdd sg13_lv_pmos w=2.4u  l=0.5u
.ends data_path

* ------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------

* Deskew codes 0, 31, 32 and 63 from idle. pd is held low, so their bias
* blocks start with the supply ramp, 24 ns ahead of the first edge.
xc0    drv vref_src pd_low  vss vss vss vss vss vss step1 step0 vdd_pre vdd_lc vdd vss data_path
xc31   drv vref_src pd_low  vss vdd vdd vdd vdd vdd step1 step0 vdd_pre vdd_lc vdd vss data_path
xc32   drv vref_src pd_low  vdd vss vss vss vss vss step1 step0 vdd_pre vdd_lc vdd vss data_path
xc63   drv vref_src pd_low  vdd vdd vdd vdd vdd vdd step1 step0 vdd_pre vdd_lc vdd vss data_path

* Power-down start at code 0, where every deskew unit is open, with the
* bias block restarting from pd.
xpd    drv vref_src pd_wake vss vss vss vss vss vss step1 step0 vdd_pre vdd_lc vdd vss data_path

.options method=trap klu trtol=1

* ------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------

* Edges by count: rise 1 and fall 1 are the first ones after the idle,
* rise 2 the one after six zeros, rise 3 the one after a lone zero, fall
* 2 the one after a lone one and fall 7 the one after six ones. The first
* fall is compared with fall 2, which also ends a lone one.
.control
set num_threads=1
tran 2p 44000p 0 10p
let failures = 0
let shift_max = 0

* Crossings are counted from 1 ns before the first pad edge, because the
* power-down case's outputs cross while its bias restarts.
let counted = lead + 11e-9

* c32 comes last, so its measures are still set for the figures below
foreach case c0 c31 c63 pd c32
  let v_pre = v(x{$case}.dq_pp) - v(x{$case}.dq_pn)
  let v_lc  = v(x{$case}.dq_cm) - v(x{$case}.dq_cmb)
  let v_slc = v(x{$case}.dq_d) - v(x{$case}.dq_db)
  let pre_r1 = -1
  let pre_r2 = -1
  let pre_r3 = -1
  let pre_f1 = -1
  let pre_f2 = -1
  let pre_f7 = -1
  let lc_r1 = -1
  let lc_r2 = -1
  let lc_f1 = -1
  let lc_f2 = -1
  let slc_r1 = -1
  let slc_r2 = -1
  let slc_r3 = -1
  let slc_f1 = -1
  let slc_f2 = -1
  let slc_f7 = -1
  meas tran pre_r1 when v_pre=0 rise=1 td=$&counted
  meas tran pre_r2 when v_pre=0 rise=2 td=$&counted
  meas tran pre_r3 when v_pre=0 rise=3 td=$&counted
  meas tran pre_f1 when v_pre=0 fall=1 td=$&counted
  meas tran pre_f2 when v_pre=0 fall=2 td=$&counted
  meas tran pre_f7 when v_pre=0 fall=7 td=$&counted
  meas tran lc_r1 when v_lc=0 rise=1 td=$&counted
  meas tran lc_r2 when v_lc=0 rise=2 td=$&counted
  meas tran lc_f1 when v_lc=0 fall=1 td=$&counted
  meas tran lc_f2 when v_lc=0 fall=2 td=$&counted
  meas tran slc_r1 when v_slc=0 rise=1 td=$&counted
  meas tran slc_r2 when v_slc=0 rise=2 td=$&counted
  meas tran slc_r3 when v_slc=0 rise=3 td=$&counted
  meas tran slc_f1 when v_slc=0 fall=1 td=$&counted
  meas tran slc_f2 when v_slc=0 fall=2 td=$&counted
  meas tran slc_f7 when v_slc=0 fall=7 td=$&counted

* Each counted edge must follow its own pad edge (rises at 12.0, 15.5
* and 16.5 ns after lead, falls at 12.5, 16.0 and 29.0 ns), within 1 ns
* at the preamp and then within 3 ns at the converter and slicer inputs,
* so that a glitch or a lost edge cannot shift the count.
  if pre_r1 < lead + 12.0e-9 | pre_r1 > lead + 13.0e-9 | pre_r2 < lead + 15.5e-9 | pre_r2 > lead + 16.5e-9
    let failures = failures + 1
  end
  if pre_r3 < lead + 16.5e-9 | pre_r3 > lead + 17.5e-9
    let failures = failures + 1
  end
  if pre_f1 < lead + 12.5e-9 | pre_f1 > lead + 13.5e-9 | pre_f2 < lead + 16.0e-9 | pre_f2 > lead + 17.0e-9
    let failures = failures + 1
  end
  if pre_f7 < lead + 29.0e-9 | pre_f7 > lead + 30.0e-9
    let failures = failures + 1
  end
  if lc_r1 < pre_r1 | lc_r1 > pre_r1 + 1e-9 | lc_r2 < pre_r2 | lc_r2 > pre_r2 + 1e-9
    let failures = failures + 1
  end
  if lc_f1 < pre_f1 | lc_f1 > pre_f1 + 1e-9 | lc_f2 < pre_f2 | lc_f2 > pre_f2 + 1e-9
    let failures = failures + 1
  end
  if slc_r1 < lc_r1 | slc_r1 > pre_r1 + 3e-9 | slc_r2 < lc_r2 | slc_r2 > pre_r2 + 3e-9 | slc_r3 < pre_r3 | slc_r3 > pre_r3 + 3e-9
    let failures = failures + 1
  end
  if slc_f1 < lc_f1 | slc_f1 > pre_f1 + 3e-9 | slc_f2 < lc_f2 | slc_f2 > pre_f2 + 3e-9 | slc_f7 < pre_f7 | slc_f7 > pre_f7 + 3e-9
    let failures = failures + 1
  end

* first edges against the settled ones, after the preamp and after the
* converter
  let rise_path = 1e12 * ((slc_r1 - pre_r1) - (slc_r2 - pre_r2))
  let fall_path = 1e12 * ((slc_f1 - pre_f1) - (slc_f2 - pre_f2))
  let rise_deskew = 1e12 * ((slc_r1 - lc_r1) - (slc_r2 - lc_r2))
  let fall_deskew = 1e12 * ((slc_f1 - lc_f1) - (slc_f2 - lc_f2))
  echo "first_rise_{$case}_ps = $&rise_path"
  echo "first_fall_{$case}_ps = $&fall_path"
  echo "first_rise_deskew_{$case}_ps = $&rise_deskew"
  echo "first_fall_deskew_{$case}_ps = $&fall_deskew"
  let shift_max = max(shift_max, max(abs(rise_path), abs(fall_path)))
end

* code 32 figures of the model's data path
let lc_first = 1e12 * ((lc_r1 - pre_r1) - (lc_r2 - pre_r2))
let rise_delay = 1e12 * (slc_r2 - pre_r2)
let lone_rise = 1e12 * (slc_r3 - pre_r3) - rise_delay
let fall_delay = 1e12 * (slc_f7 - pre_f7)
let lone_fall = 1e12 * (slc_f2 - pre_f2) - fall_delay
echo "rise_delay_ps = $&rise_delay"
echo "fall_delay_ps = $&fall_delay"
echo "first_rise_lc_ps = $&lc_first"
echo "first_rise_deskew_ps = $&rise_deskew"
echo "first_rise_path_ps = $&rise_path"
echo "lone_zero_rise_ps = $&lone_rise"
echo "lone_one_fall_ps = $&lone_fall"
echo "first_edge_shift_max_ps = $&shift_max"
echo "measure_failures = $&failures"
if failures > 0
  echo "Error: data_memory found $&failures edge groups outside their windows"
end
.endc
.end
