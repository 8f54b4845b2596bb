data path block run: the DQ bit from pad to slicer inputs with runs of 1 to 6 bits
* ------------------------------------------------------------------------
* block_data_path.sp: whole data path at one deskew code
* ------------------------------------------------------------------------
* The runner puts the corner's models and the lane netlist after the title
* line, and writes settings.sp, stimulus.sp (the bit pattern and the DQS
* burst) and channel.sp into the run folder.

* ------------------------------------------------------------------------
* Run settings
* ------------------------------------------------------------------------
* ramp_end     end of the supply ramp
* burst_start  first bit at the driver
* burst_end    end of the last bit
* dq_ramp      driver enable ramp
* code         deskew code (6 bits)
* starve       starve code (4 bits)
* dcd          dcd code (3 bits)
* setting      deskew step setting (2 bits), 3 unless given
* tgl          divider's read preamble mode (1 = toggling)
* tstop        end of the run

.param setting = 3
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

* ------------------------------------------------------------------------
* Channel and DRAM drivers
* ------------------------------------------------------------------------
* Both aggressors are driven low through the burst. DQS comes edge-aligned
* with the data on a channel of its own, as in the lane.

.include channel.sp
xchan_dq     tx_dq dq_pad tx_agg1 agg1_far tx_agg2 agg2_far channel
ragg1        agg1_far  0  60
ragg2        agg2_far  0  60
xchan_dqs    tx_dqs_t dqs_pad_t tx_dqs_c dqs_pad_c quiet_near quiet_far channel
rquiet_near  quiet_near  0  40
rquiet_far   quiet_far   0  40

* vlevel_dq: the run pattern; vlevel_dqs_t, vlevel_dqs_c and ven_dqs: the
* DQS burst after its preamble
.include stimulus.sp
ven         en_dq       0  pwl(0 0 {burst_start-dq_ramp/2} 0 {burst_start+dq_ramp/2} 1
+                                  {burst_end-dq_ramp/2} 1 {burst_end+dq_ramp/2} 0)
vlevel_agg  level_agg   0  0
xdrv_dq     tx_dq      level_dq     en_dq   vddq  dram_driver
xdrv_agg1   tx_agg1    level_agg    en_dq   vddq  dram_driver
xdrv_agg2   tx_agg2    level_agg    en_dq   vddq  dram_driver
xdrv_dqs_t  tx_dqs_t   level_dqs_t  en_dqs  vddq  dram_driver
xdrv_dqs_c  tx_dqs_c   level_dqs_c  en_dqs  vddq  dram_driver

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
vsrc_code0    src_code0    0  pwl(0 0 {ramp_end} {vdd*bit(code, 0)})
rsrc_code0    src_code0    code0    1k
vsrc_code1    src_code1    0  pwl(0 0 {ramp_end} {vdd*bit(code, 1)})
rsrc_code1    src_code1    code1    1k
vsrc_code2    src_code2    0  pwl(0 0 {ramp_end} {vdd*bit(code, 2)})
rsrc_code2    src_code2    code2    1k
vsrc_code3    src_code3    0  pwl(0 0 {ramp_end} {vdd*bit(code, 3)})
rsrc_code3    src_code3    code3    1k
vsrc_code4    src_code4    0  pwl(0 0 {ramp_end} {vdd*bit(code, 4)})
rsrc_code4    src_code4    code4    1k
vsrc_code5    src_code5    0  pwl(0 0 {ramp_end} {vdd*bit(code, 5)})
rsrc_code5    src_code5    code5    1k
vsrc_step0    src_step0    0  pwl(0 0 {ramp_end} {vdd*bit(setting, 0)})
rsrc_step0    src_step0    step0    1k
vsrc_step1    src_step1    0  pwl(0 0 {ramp_end} {vdd*bit(setting, 1)})
rsrc_step1    src_step1    step1    1k

* ------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------

xdq dq_pad vref code5 code4 code3 code2 code1 code0 step1 step0 clk clkb load
+ q7 q6 q5 q4 q3 q2 q1 q0 ib_pre_dq ib_lc_dq pd vdd 0 lane_dq

* The lane's DQS half clocks the slicers through the gate, the delay line
* at fixed codes and the tree, with the other seven bits' clock loads.
xdqs dqs_pad_t dqs_pad_c gate_en tgl starve3 starve2 starve1 starve0 dcd2 dcd1 dcd0
+ clk clkb load rck ib_pre_dqs ib_lc_dqs ib_delay pd vdd vdd 0 lane_dqs

* ------------------------------------------------------------------------
* Run control
* ------------------------------------------------------------------------
* Trapezoidal integration at trtol=1 and a 10 ps largest step. Clocked
* through the DQS half at slow (extracted preamp), every figure came within
* 0.42 ps of the same deck at a 5 ps step and reltol=1e-4 (583 against
* 1317 CPU s). Gear at a 10 ps step left the delay 2.5 ps long and at a
* 20 ps step 7.5 ps long, mostly inside the deskew chain.

.options method=trap trtol=1 klu
.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
option numdgt=10
tran 100p $&tstop 0 10p
wrdata data_path.data v(dq_pad) v(vref) v(xdq.dq_pp) v(xdq.dq_pn) v(xdq.dq_cm) v(xdq.dq_cmb)
+ v(xdq.dq_d) v(xdq.dq_db) v(ib_pre_dq)
.endc

.end
