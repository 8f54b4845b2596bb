dqs_gate bench: gate_en opened and closed at several strobe phases
* ------------------------------------------------------------------------
* dqs_gate.sp: gate opening and closing phases, runt check
* ------------------------------------------------------------------------

.option method=gear

* ------------------------------------------------------------------------
* Supplies and strobe
* ------------------------------------------------------------------------
* 1 GHz with 100 ps edges through kit inverters. clk crosses half supply
* near n + 0.05 ns rising and n + 0.55 ns falling.

vgate  vdd_gate 0 {vdd}
vbench vdd_bench 0 {vdd}
vst    src_t 0 pulse({vdd} 0 1n 100p 100p 400p 1n)
vsc    src_c 0 pulse(0 {vdd} 1n 100p 100p 400p 1n)
xdtn   dqs_cm  src_t 0         0         sg13_lv_nmos w=1.0u l=0.13u ng=1
xdtp   dqs_cm  src_t vdd_bench vdd_bench sg13_lv_pmos w=2.0u l=0.13u ng=1
xdcn   dqs_cmb src_c 0         0         sg13_lv_nmos w=1.0u l=0.13u ng=1
xdcp   dqs_cmb src_c vdd_bench vdd_bench sg13_lv_pmos w=2.0u l=0.13u ng=1

* ------------------------------------------------------------------------
* Gate enable
* ------------------------------------------------------------------------
* Five bursts. Opening falls at mid high, mid low, 80 ps before a rising
* edge, 50 ps after a rising edge and 50 ps after a falling edge. Closing
* falls at mid low, mid high, 50 ps before a falling edge, 30 ps after a
* rising edge and 100 ps before a rising edge.

vgate_en gate_en_src 0 pwl(0 0 3.30n 0 3.35n {vdd} 6.80n {vdd} 6.85n 0 8.80n 0 8.85n {vdd} 12.30n {vdd} 12.35n 0 14.97n 0 15.02n {vdd} 18.50n {vdd} 18.55n 0 21.10n 0 21.15n {vdd} 24.08n {vdd} 24.13n 0 26.60n 0 26.65n {vdd} 28.95n {vdd} 29.00n 0)
rgate_en gate_en_src gate_en 1k

* ------------------------------------------------------------------------
* Gate with the delay line as its load
* ------------------------------------------------------------------------

xgate  dqs_cm dqs_cmb gate_en dqs_g dqs_gb dqs_open vdd_gate 0 dqs_gate
xdelay dqs_g dqs_gb 0 0 0 0 0 vdd_bench vdd_bench dqs_dl dqs_dlb ib_delay vdd_bench 0 dqs_delay
xdiv   dqs_g dqs_gb dqs_open 0 word_load rck vdd_bench 0 divider

* the receivers' outputs sink into diodes
xbias  ib_pre_dq ib_lc_dq ib_pre_dqs ib_lc_dqs ib_delay pd vdd_bench 0 bias
vpd    pd_src 0 0
rpd    pd_src pd 1k
* The diodes are the input devices of the blocks they stand for (xmb of the
* receivers, 4.45 um, and xmrp of the delay line, 2.4 um), and draw the
* blocks' own currents to within 0.0001% at tt, slow and fast
* (benches/bias_loads.sp).
xdiode_ib_pre_dq   ib_pre_dq   ib_pre_dq   vdd_bench vdd_bench sg13_lv_pmos w=4.45u l=0.5u
xdiode_ib_lc_dq    ib_lc_dq    ib_lc_dq    vdd_bench vdd_bench sg13_lv_pmos w=4.45u l=0.5u
xdiode_ib_pre_dqs  ib_pre_dqs  ib_pre_dqs  vdd_bench vdd_bench sg13_lv_pmos w=4.45u l=0.5u
xdiode_ib_lc_dqs   ib_lc_dqs   ib_lc_dqs   vdd_bench vdd_bench sg13_lv_pmos w=4.45u l=0.5u

* ------------------------------------------------------------------------
* Pulse widths
* ------------------------------------------------------------------------
* The five bursts pass 3, 4, 4, 3 and 2 whole strobe cycles, 16 in all.
* Every gclk high time and every gclkb low time is measured, and the
* gated outputs are checked for any excursion while the gate is shut.

.meas tran wr1  trig v(dqs_g) val='vdd/2' rise=1 targ v(dqs_g) val='vdd/2' fall=1
.meas tran wr2  trig v(dqs_g) val='vdd/2' rise=2 targ v(dqs_g) val='vdd/2' fall=2
.meas tran wr3  trig v(dqs_g) val='vdd/2' rise=3 targ v(dqs_g) val='vdd/2' fall=3
.meas tran wr4  trig v(dqs_g) val='vdd/2' rise=4 targ v(dqs_g) val='vdd/2' fall=4
.meas tran wr5  trig v(dqs_g) val='vdd/2' rise=5 targ v(dqs_g) val='vdd/2' fall=5
.meas tran wr6  trig v(dqs_g) val='vdd/2' rise=6 targ v(dqs_g) val='vdd/2' fall=6
.meas tran wr7  trig v(dqs_g) val='vdd/2' rise=7 targ v(dqs_g) val='vdd/2' fall=7
.meas tran wr8  trig v(dqs_g) val='vdd/2' rise=8 targ v(dqs_g) val='vdd/2' fall=8
.meas tran wr9  trig v(dqs_g) val='vdd/2' rise=9 targ v(dqs_g) val='vdd/2' fall=9
.meas tran wr10 trig v(dqs_g) val='vdd/2' rise=10 targ v(dqs_g) val='vdd/2' fall=10
.meas tran wr11 trig v(dqs_g) val='vdd/2' rise=11 targ v(dqs_g) val='vdd/2' fall=11
.meas tran wr12 trig v(dqs_g) val='vdd/2' rise=12 targ v(dqs_g) val='vdd/2' fall=12
.meas tran wr13 trig v(dqs_g) val='vdd/2' rise=13 targ v(dqs_g) val='vdd/2' fall=13
.meas tran wr14 trig v(dqs_g) val='vdd/2' rise=14 targ v(dqs_g) val='vdd/2' fall=14
.meas tran wr15 trig v(dqs_g) val='vdd/2' rise=15 targ v(dqs_g) val='vdd/2' fall=15
.meas tran wr16 trig v(dqs_g) val='vdd/2' rise=16 targ v(dqs_g) val='vdd/2' fall=16
.meas tran wf1  trig v(dqs_gb) val='vdd/2' fall=1 targ v(dqs_gb) val='vdd/2' rise=1
.meas tran wf2  trig v(dqs_gb) val='vdd/2' fall=2 targ v(dqs_gb) val='vdd/2' rise=2
.meas tran wf3  trig v(dqs_gb) val='vdd/2' fall=3 targ v(dqs_gb) val='vdd/2' rise=3
.meas tran wf4  trig v(dqs_gb) val='vdd/2' fall=4 targ v(dqs_gb) val='vdd/2' rise=4
.meas tran wf5  trig v(dqs_gb) val='vdd/2' fall=5 targ v(dqs_gb) val='vdd/2' rise=5
.meas tran wf6  trig v(dqs_gb) val='vdd/2' fall=6 targ v(dqs_gb) val='vdd/2' rise=6
.meas tran wf7  trig v(dqs_gb) val='vdd/2' fall=7 targ v(dqs_gb) val='vdd/2' rise=7
.meas tran wf8  trig v(dqs_gb) val='vdd/2' fall=8 targ v(dqs_gb) val='vdd/2' rise=8
.meas tran wf9  trig v(dqs_gb) val='vdd/2' fall=9 targ v(dqs_gb) val='vdd/2' rise=9
.meas tran wf10 trig v(dqs_gb) val='vdd/2' fall=10 targ v(dqs_gb) val='vdd/2' rise=10
.meas tran wf11 trig v(dqs_gb) val='vdd/2' fall=11 targ v(dqs_gb) val='vdd/2' rise=11
.meas tran wf12 trig v(dqs_gb) val='vdd/2' fall=12 targ v(dqs_gb) val='vdd/2' rise=12
.meas tran wf13 trig v(dqs_gb) val='vdd/2' fall=13 targ v(dqs_gb) val='vdd/2' rise=13
.meas tran wf14 trig v(dqs_gb) val='vdd/2' fall=14 targ v(dqs_gb) val='vdd/2' rise=14
.meas tran wf15 trig v(dqs_gb) val='vdd/2' fall=15 targ v(dqs_gb) val='vdd/2' rise=15
.meas tran wf16 trig v(dqs_gb) val='vdd/2' fall=16 targ v(dqs_gb) val='vdd/2' rise=16
.meas tran gclk_high_min_ps  param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(wr1,wr2),wr3),wr4),wr5),wr6),wr7),wr8),wr9),wr10),wr11),wr12),wr13),wr14),wr15),wr16)*1e12'
.meas tran gclk_high_max_ps  param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(wr1,wr2),wr3),wr4),wr5),wr6),wr7),wr8),wr9),wr10),wr11),wr12),wr13),wr14),wr15),wr16)*1e12'
.meas tran gclkb_low_min_ps  param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(wf1,wf2),wf3),wf4),wf5),wf6),wf7),wf8),wf9),wf10),wf11),wf12),wf13),wf14),wf15),wf16)*1e12'
.meas tran gclkb_low_max_ps  param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(wf1,wf2),wf3),wf4),wf5),wf6),wf7),wf8),wf9),wf10),wf11),wf12),wf13),wf14),wf15),wf16)*1e12'
.meas tran peak0 max v(dqs_g) from=7.0n to=8.8n
.meas tran peak1 max v(dqs_g) from=12.8n to=14.9n
.meas tran peak2 max v(dqs_g) from=18.8n to=21.0n
.meas tran peak3 max v(dqs_g) from=24.8n to=26.5n
.meas tran peak4 max v(dqs_g) from=29.1n to=31.0n
.meas tran low0 min v(dqs_gb) from=7.0n to=8.8n
.meas tran low1 min v(dqs_gb) from=12.8n to=14.9n
.meas tran low2 min v(dqs_gb) from=18.8n to=21.0n
.meas tran low3 min v(dqs_gb) from=24.8n to=26.5n
.meas tran low4 min v(dqs_gb) from=29.1n to=31.0n
.meas tran gclk_closed_peak_mv  param='max(max(max(max(peak0,peak1),peak2),peak3),peak4)*1e3'
.meas tran gclkb_closed_dip_mv  param='(vdd-min(min(min(min(low0,low1),low2),low3),low4))*1e3'

* ------------------------------------------------------------------------
* Gate delay
* ------------------------------------------------------------------------

.meas tran gate_rise trig v(dqs_cm) val='vdd/2' rise=5 targ v(dqs_g) val='vdd/2' rise=2
.meas tran gate_fall trig v(dqs_cm) val='vdd/2' fall=5 targ v(dqs_g) val='vdd/2' fall=2
.meas tran gclk_rise_delay_ps param='gate_rise*1e12'
.meas tran gclk_fall_delay_ps param='gate_fall*1e12'

.tran 2p 31n

.control
set num_threads=1
.endc

.end
