rx_lc_lone: lone one and lone zero from the pad to the slicer input
* ------------------------------------------------------------------------
* rx_lc_lone.sp: lone-bit width through preamp, converter and deskew
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------

vpre   vdd_pre  0 {vdd}
vlc    vdd_lc   0 {vdd}
vdsk   vdd      0 {vdd}
vbias  vdd_bias 0 {vdd}
vgnd   vss      0 0

* The bias block has a supply of its own, as in the lane, so that the
* power figures stay the preamp's and the converter's. Its DQS outputs and
* ib_delay sink into diodes.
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
* Pad stimulus
* ------------------------------------------------------------------------

* Eight zeros, a lone one, six zeros, six ones, a lone zero, six ones and
* three zeros at 2 Gb/s from 4 ns. Each step is an erf edge of 180 ps
* 10-90% carrying 55% of the step and a 1 ns exponential tail carrying the
* rest. A lone one is then 430 ps wide at VREF and reaches 72% of the
* swing, close to what the channel delivers at the pad at slow.
vdrv   drv 0 pwl(
+ 0p {vddq*0.0000} 3980p {vddq*0.0015} 4000p {vddq*0.0034} 4040p {vddq*0.0324} 4070p {vddq*0.0672}
+ 4090p {vddq*0.1005} 4110p {vddq*0.1440} 4130p {vddq*0.1979} 4160p {vddq*0.2949} 4200p {vddq*0.4333}
+ 4220p {vddq*0.4958} 4240p {vddq*0.5489} 4260p {vddq*0.5913} 4280p {vddq*0.6232} 4300p {vddq*0.6462}
+ 4330p {vddq*0.6691} 4390p {vddq*0.6947} 4490p {vddq*0.7221} 4506p {vddq*0.7217} 4546p {vddq*0.7011}
+ 4566p {vddq*0.6829} 4586p {vddq*0.6565} 4606p {vddq*0.6201} 4626p {vddq*0.5730} 4646p {vddq*0.5164}
+ 4706p {vddq*0.3250} 4726p {vddq*0.2695} 4746p {vddq*0.2238} 4766p {vddq*0.1889} 4786p {vddq*0.1640}
+ 4816p {vddq*0.1412} 4856p {vddq*0.1267} 5026p {vddq*0.1046} 5456p {vddq*0.0681} 6006p {vddq*0.0393}
+ 6766p {vddq*0.0184} 7476p {vddq*0.0103} 7496p {vddq*0.0118} 7526p {vddq*0.0293} 7556p {vddq*0.0574}
+ 7576p {vddq*0.0844} 7596p {vddq*0.1204} 7616p {vddq*0.1669} 7636p {vddq*0.2237} 7666p {vddq*0.3232}
+ 7706p {vddq*0.4600} 7726p {vddq*0.5198} 7746p {vddq*0.5697} 7766p {vddq*0.6086} 7786p {vddq*0.6375}
+ 7816p {vddq*0.6663} 7856p {vddq*0.6883} 7986p {vddq*0.7286} 8236p {vddq*0.7887} 8526p {vddq*0.8419}
+ 8866p {vddq*0.8874} 9276p {vddq*0.9253} 9796p {vddq*0.9556} 10456p {vddq*0.9766} 10496p {vddq*0.9750}
+ 10526p {vddq*0.9579} 10556p {vddq*0.9302} 10576p {vddq*0.9035} 10596p {vddq*0.8676} 10616p {vddq*0.8213}
+ 10636p {vddq*0.7648} 10666p {vddq*0.6657} 10706p {vddq*0.5293} 10726p {vddq*0.4697} 10746p {vddq*0.4201}
+ 10766p {vddq*0.3813} 10786p {vddq*0.3526} 10816p {vddq*0.3242} 10856p {vddq*0.3025} 10966p {vddq*0.2694}
+ 10996p {vddq*0.2636} 11026p {vddq*0.2737} 11056p {vddq*0.2945} 11076p {vddq*0.3168} 11096p {vddq*0.3483}
+ 11116p {vddq*0.3903} 11136p {vddq*0.4426} 11166p {vddq*0.5356} 11206p {vddq*0.6641} 11226p {vddq*0.7199}
+ 11246p {vddq*0.7658} 11266p {vddq*0.8008} 11286p {vddq*0.8260} 11316p {vddq*0.8491} 11356p {vddq*0.8640}
+ 11526p {vddq*0.8875} 11936p {vddq*0.9253} 12456p {vddq*0.9556} 13166p {vddq*0.9782} 13976p {vddq*0.9891}
+ 13996p {vddq*0.9876} 14026p {vddq*0.9701} 14056p {vddq*0.9420} 14076p {vddq*0.9150} 14096p {vddq*0.8790}
+ 14116p {vddq*0.8325} 14136p {vddq*0.7757} 14166p {vddq*0.6763} 14206p {vddq*0.5394} 14226p {vddq*0.4796}
+ 14246p {vddq*0.4298} 14266p {vddq*0.3909} 14286p {vddq*0.3620} 14316p {vddq*0.3333} 14356p {vddq*0.3112}
+ 14486p {vddq*0.2710} 14736p {vddq*0.2110} 15026p {vddq*0.1579} 15366p {vddq*0.1124} 15496p {vddq*0.0987}
+ 15499p {vddq*0.0984})
rdrv   drv dq_pad 40

* ------------------------------------------------------------------------
* Receiver, converter and deskew at code 32
* ------------------------------------------------------------------------

xpad   dq_pad dq_rx vdd_pre vss pad_dq
cw_rx  dq_rx vss 15f
xpre   dq_rx vref dq_pp dq_pn ib_pre vdd_pre vss rx_preamp
xlc    dq_pp dq_pn dq_cm dq_cmb ib_lc vss vdd_lc vss rx_lc
.param setting=3
vstep1 step1 0 {vdd*floor(setting/2)}
vstep0 step0 0 {vdd*(setting-2*floor(setting/2))}
xdsk   dq_cm dq_cmb vdd vss vss vss vss vss step1 step0 dq_d dq_db vdd vss deskew

* Slicer pair with its wire. The clocks are held, so one slicer
* evaluates and the other precharges.
vclk   clk  0 {vdd}
vclkb  clkb 0 0
xsl_r  dq_d dq_db clk  q_r q_rb vdd vss slicer
xsl_f  dq_d dq_db clkb q_f q_fb vdd vss slicer
cw_d   dq_d  vss 4f
cw_db  dq_db vss 4f

* ------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------

.control
set num_threads=1
tran 2p 18.5n
let v_pad = v(dq_pad) - v(vref)
let v_pre = v(dq_pp) - v(dq_pn)
let v_lc  = v(dq_cm) - v(dq_cmb)
let v_slc = v(dq_d) - v(dq_db)
let failures = 0

* Delays come from the edges after six equal bits, which every node
* passes. A lone bit that a node loses reads as zero width, so its width
* is the time spent past zero in a window around it.

* pad
let t_rise = -1
let t_fall = -1
meas tran t_rise when v_pad=0 rise=1 td=7.4n
meas tran t_fall when v_pad=0 fall=1 td=13.9n
if t_rise < 7.5e-9 | t_rise > 10.5e-9 | t_fall < 14e-9 | t_fall > 17.5e-9
  let failures = failures + 1
end
let rise_pad = t_rise
let fall_pad = t_fall
let delay = t_rise - 7.5e-9
let high_pad = v_pad gt 0
let low_pad = v_pad lt 0
let w_start = 2.8e-9 + delay
let w_stop = 5.7e-9 + delay
meas tran one_pad integ high_pad from=$&w_start to=$&w_stop
let w_start = 9.3e-9 + delay
let w_stop = 12.2e-9 + delay
meas tran zero_pad integ low_pad from=$&w_start to=$&w_stop

* pre
let t_rise = -1
let t_fall = -1
meas tran t_rise when v_pre=0 rise=1 td=7.4n
meas tran t_fall when v_pre=0 fall=1 td=13.9n
if t_rise < 7.5e-9 | t_rise > 10.5e-9 | t_fall < 14e-9 | t_fall > 17.5e-9
  let failures = failures + 1
end
let rise_pre = t_rise
let fall_pre = t_fall
let delay = t_rise - 7.5e-9
let high_pre = v_pre gt 0
let low_pre = v_pre lt 0
let w_start = 2.8e-9 + delay
let w_stop = 5.7e-9 + delay
meas tran one_pre integ high_pre from=$&w_start to=$&w_stop
let w_start = 9.3e-9 + delay
let w_stop = 12.2e-9 + delay
meas tran zero_pre integ low_pre from=$&w_start to=$&w_stop

* lc
let t_rise = -1
let t_fall = -1
meas tran t_rise when v_lc=0 rise=1 td=7.4n
meas tran t_fall when v_lc=0 fall=1 td=13.9n
if t_rise < 7.5e-9 | t_rise > 10.5e-9 | t_fall < 14e-9 | t_fall > 17.5e-9
  let failures = failures + 1
end
let rise_lc = t_rise
let fall_lc = t_fall
let delay = t_rise - 7.5e-9
let high_lc = v_lc gt 0
let low_lc = v_lc lt 0
let w_start = 2.8e-9 + delay
let w_stop = 5.7e-9 + delay
meas tran one_lc integ high_lc from=$&w_start to=$&w_stop
let w_start = 9.3e-9 + delay
let w_stop = 12.2e-9 + delay
meas tran zero_lc integ low_lc from=$&w_start to=$&w_stop

* slc
let t_rise = -1
let t_fall = -1
meas tran t_rise when v_slc=0 rise=1 td=7.4n
meas tran t_fall when v_slc=0 fall=1 td=13.9n
if t_rise < 7.5e-9 | t_rise > 10.5e-9 | t_fall < 14e-9 | t_fall > 17.5e-9
  let failures = failures + 1
end
let rise_slc = t_rise
let fall_slc = t_fall
let delay = t_rise - 7.5e-9
let high_slc = v_slc gt 0
let low_slc = v_slc lt 0
let w_start = 2.8e-9 + delay
let w_stop = 5.7e-9 + delay
meas tran one_slc integ high_slc from=$&w_start to=$&w_stop
let w_start = 9.3e-9 + delay
let w_stop = 12.2e-9 + delay
meas tran zero_slc integ low_slc from=$&w_start to=$&w_stop

* widths, delays and rise-to-fall difference
let one_pad_ps = 1e12 * one_pad
let zero_pad_ps = 1e12 * zero_pad
let one_preamp_ps = 1e12 * one_pre
let zero_preamp_ps = 1e12 * zero_pre
let one_lc_ps = 1e12 * one_lc
let zero_lc_ps = 1e12 * zero_lc
let one_slicer_ps = 1e12 * one_slc
let zero_slicer_ps = 1e12 * zero_slc
let one_loss = one_preamp_ps - one_slicer_ps
let zero_loss = zero_preamp_ps - zero_slicer_ps
let lone_loss = max(one_loss, zero_loss)
let rise_delay = 1e12 * (rise_slc - rise_pad)
let fall_delay = 1e12 * (fall_slc - fall_pad)
let skew = rise_delay - fall_delay
let lc_rise = 1e12 * (rise_lc - rise_pre)
let lc_fall = 1e12 * (fall_lc - fall_pre)
let lc_skew = lc_rise - lc_fall

* supplies over the pattern
meas tran i_pre avg i(vpre) from=4n to=15n
meas tran i_lc avg i(vlc) from=4n to=15n
let vdd_node = v(vdd)
let pre_uw = -1e6 * i_pre * vdd_node[0]
let lc_uw = -1e6 * i_lc * vdd_node[0]

echo "one_pad_ps = $&one_pad_ps"
echo "one_preamp_ps = $&one_preamp_ps"
echo "one_lc_ps = $&one_lc_ps"
echo "one_slicer_ps = $&one_slicer_ps"
echo "zero_pad_ps = $&zero_pad_ps"
echo "zero_preamp_ps = $&zero_preamp_ps"
echo "zero_lc_ps = $&zero_lc_ps"
echo "zero_slicer_ps = $&zero_slicer_ps"
echo "lone_loss_ps = $&lone_loss"
echo "rise_delay_ps = $&rise_delay"
echo "fall_delay_ps = $&fall_delay"
echo "rise_fall_skew_ps = $&skew"
echo "lc_rise_delay_ps = $&lc_rise"
echo "lc_fall_delay_ps = $&lc_fall"
echo "lc_rise_fall_skew_ps = $&lc_skew"
echo "preamp_power_uw = $&pre_uw"
echo "lc_power_uw = $&lc_uw"
echo "measure_failures = $&failures"
if failures > 0
  echo "Error: rx_lc_lone found $&failures edges outside their windows"
end
.endc
.end
