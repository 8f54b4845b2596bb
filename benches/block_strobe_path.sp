strobe path block run: the DQS half through the channel at mid codes
* ------------------------------------------------------------------------
* block_strobe_path.sp: whole strobe path at mid codes
* ------------------------------------------------------------------------
* The runner puts the corner's models and the lane netlist after the title
* line, and writes settings.sp (the .param lines below), stimulus.sp (the
* DQS burst after either read preamble) and channel.sp into the run folder.

* ------------------------------------------------------------------------
* Run settings
* ------------------------------------------------------------------------
* ramp_end  end of the supply ramp
* starve    starve code (4 bits)
* dcd       dcd code (3 bits)
* tgl       divider's read preamble mode (1 = toggling)
* tstop     end of the run

.include settings.sp
.func bit(value, index) {floor(value/2**index) - 2*floor(value/2**(index+1))}

* ------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------

vvdd   vdd       0  pwl(0 0 {ramp_end} {vdd})
vvddq  vddq      0  {vddq}
vvref  vref_src  0  {vref}
rvref  vref_src  vref  100
cvref  vref      0  10p

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------

xbias  ib_pre_dq ib_lc_dq ib_pre_dqs ib_lc_dqs ib_delay pd vdd 0 bias
vsrc_pd  src_pd  0  0
rsrc_pd  src_pd  pd  1k

* The DQ outputs sink into diodes of the receivers' own input device (xmb,
* 4.45 um), which draw the receivers' current to within 0.0001% at tt, slow
* and fast (21.25, 21.64 and 23.26 uA, benches/bias_loads.sp).
xdiode_ib_pre_dq  ib_pre_dq  ib_pre_dq  vdd vdd sg13_lv_pmos w=4.45u l=0.5u
xdiode_ib_lc_dq   ib_lc_dq   ib_lc_dq   vdd vdd sg13_lv_pmos w=4.45u l=0.5u

* ------------------------------------------------------------------------
* Channel and DRAM drivers
* ------------------------------------------------------------------------

.include channel.sp
xchan_dqs    tx_dqs_t dqs_pad_t tx_dqs_c dqs_pad_c quiet_near quiet_far channel
rquiet_near  quiet_near  0  40
rquiet_far   quiet_far   0  40

* vlevel_dqs_t, vlevel_dqs_c and ven_dqs: the preamble, then the burst
.include stimulus.sp
xdrv_dqs_t  tx_dqs_t  level_dqs_t  en_dqs  vddq  dram_driver
xdrv_dqs_c  tx_dqs_c  level_dqs_c  en_dqs  vddq  dram_driver

* ------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------
* Static levels follow the supply ramp through the logic's output
* resistance. The gate is open from the start.

vsrc_gate_en  src_gate_en  0  pwl(0 0 {ramp_end} {vdd})
rsrc_gate_en  src_gate_en  gate_en  1k
vsrc_tgl      src_tgl      0  pwl(0 0 {ramp_end} {vdd*tgl})
rsrc_tgl      src_tgl      tgl      1k
vsrc_starve0  src_starve0  0  pwl(0 0 {ramp_end} {vdd*bit(starve, 0)})
rsrc_starve0  src_starve0  starve0  1k
vsrc_starve1  src_starve1  0  pwl(0 0 {ramp_end} {vdd*bit(starve, 1)})
rsrc_starve1  src_starve1  starve1  1k
vsrc_starve2  src_starve2  0  pwl(0 0 {ramp_end} {vdd*bit(starve, 2)})
rsrc_starve2  src_starve2  starve2  1k
vsrc_starve3  src_starve3  0  pwl(0 0 {ramp_end} {vdd*bit(starve, 3)})
rsrc_starve3  src_starve3  starve3  1k
vsrc_dcd0     src_dcd0     0  pwl(0 0 {ramp_end} {vdd*bit(dcd, 0)})
rsrc_dcd0     src_dcd0     dcd0     1k
vsrc_dcd1     src_dcd1     0  pwl(0 0 {ramp_end} {vdd*bit(dcd, 1)})
rsrc_dcd1     src_dcd1     dcd1     1k
vsrc_dcd2     src_dcd2     0  pwl(0 0 {ramp_end} {vdd*bit(dcd, 2)})
rsrc_dcd2     src_dcd2     dcd2     1k

* ------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------

xdqs dqs_pad_t dqs_pad_c gate_en tgl starve3 starve2 starve1 starve0 dcd2 dcd1 dcd0
+ clk clkb load rck ib_pre_dqs ib_lc_dqs ib_delay pd vdd vdd 0 lane_dqs

* The DQS half carries seven bits' clock loads, and the eighth is the DQ
* bit's own, which lane_dq would add.
xload8 clk clkb load vdd 0 bit_clock_load

* ------------------------------------------------------------------------
* Run control
* ------------------------------------------------------------------------
* Trapezoidal integration at trtol=1 and a 10 ps largest step. At slow
* every figure came within 0.23 ps of gear at a 5 ps step and
* reltol=1e-4, where gear at a 10 ps step left the first rise 2.1 ps late.

.options method=trap trtol=1 klu
.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
option numdgt=10
tran 100p $&tstop 0 10p
wrdata strobe_path.data v(dqs_pad_t) v(dqs_pad_c) v(xdqs.dqs_pp) v(xdqs.dqs_pn) v(xdqs.dqs_cm) v(xdqs.dqs_cmb)
+ v(clk) v(clkb) v(ib_pre_dqs)
.endc

.end
