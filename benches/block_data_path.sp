data path block run: the DQ bit from pad to slicer inputs with runs of 1 to 6 bits
* ------------------------------------------------------------------------
* block_data_path.sp: whole data path at one deskew code
* ------------------------------------------------------------------------
* The runner puts the corner's models and the lane netlist after the title
* line, and writes settings.sp, stimulus.sp (the bit pattern) and
* channel.sp into the run folder.

* ------------------------------------------------------------------------
* Run settings
* ------------------------------------------------------------------------
* ramp_end     end of the supply ramp
* burst_start  first bit at the driver
* burst_end    end of the last bit
* dq_ramp      driver enable ramp
* code         deskew code (6 bits)
* tstop        end of the run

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

* the DQS outputs sink into diodes, so the reference runs at lane currents
xdiode_ib_pre_dqs  ib_pre_dqs  ib_pre_dqs  vdd vdd sg13_lv_pmos w=2u l=0.5u
xdiode_ib_lc_dqs   ib_lc_dqs   ib_lc_dqs   vdd vdd sg13_lv_pmos w=2u l=0.5u
xdiode_ib_delay    ib_delay    ib_delay    vdd vdd sg13_lv_pmos w=2u l=0.5u

* ------------------------------------------------------------------------
* Channel and DRAM drivers
* ------------------------------------------------------------------------
* Both aggressors are driven low through the burst.

.include channel.sp
xchan_dq  tx_dq dq_pad tx_agg1 agg1_far tx_agg2 agg2_far channel
ragg1     agg1_far  0  60
ragg2     agg2_far  0  60

* vlevel_dq: the run pattern
.include stimulus.sp
ven         en_dq       0  pwl(0 0 {burst_start-dq_ramp/2} 0 {burst_start+dq_ramp/2} 1
+                                  {burst_end-dq_ramp/2} 1 {burst_end+dq_ramp/2} 0)
vlevel_agg  level_agg   0  0
xdrv_dq     tx_dq    level_dq   en_dq  vddq  dram_driver
xdrv_agg1   tx_agg1  level_agg  en_dq  vddq  dram_driver
xdrv_agg2   tx_agg2  level_agg  en_dq  vddq  dram_driver

* ------------------------------------------------------------------------
* Clocks and logic inputs
* ------------------------------------------------------------------------

* 1 GHz slicer clocks from the first bit, behind the tree's 100 ohm
vsrc_clk   src_clk   0  pulse(0 {vdd} {burst_start} 50p 50p 450p 1n)
vsrc_clkb  src_clkb  0  pulse({vdd} 0 {burst_start} 50p 50p 450p 1n)
rsrc_clk   src_clk   clk   100
rsrc_clkb  src_clkb  clkb  100

vsrc_load   src_load   0  pwl(0 0 {ramp_end} 0)
rsrc_load   src_load   load   1k
vsrc_code0  src_code0  0  pwl(0 0 {ramp_end} {vdd*bit(code, 0)})
rsrc_code0  src_code0  code0  1k
vsrc_code1  src_code1  0  pwl(0 0 {ramp_end} {vdd*bit(code, 1)})
rsrc_code1  src_code1  code1  1k
vsrc_code2  src_code2  0  pwl(0 0 {ramp_end} {vdd*bit(code, 2)})
rsrc_code2  src_code2  code2  1k
vsrc_code3  src_code3  0  pwl(0 0 {ramp_end} {vdd*bit(code, 3)})
rsrc_code3  src_code3  code3  1k
vsrc_code4  src_code4  0  pwl(0 0 {ramp_end} {vdd*bit(code, 4)})
rsrc_code4  src_code4  code4  1k
vsrc_code5  src_code5  0  pwl(0 0 {ramp_end} {vdd*bit(code, 5)})
rsrc_code5  src_code5  code5  1k

* ------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------

xdq dq_pad vref code5 code4 code3 code2 code1 code0 clk clkb load
+ q7 q6 q5 q4 q3 q2 q1 q0 ib_pre_dq ib_lc_dq pd vdd 0 lane_dq

* ------------------------------------------------------------------------
* Run control
* ------------------------------------------------------------------------
* Trapezoidal integration at trtol=1 and a 10 ps largest step. At slow
* (extracted preamp) every figure came within 0.4 ps of gear at a 5 ps
* step and reltol=1e-4, where gear at a 10 ps step left the delay 2.5 ps
* long and at a 20 ps step 7.5 ps long, mostly inside the deskew chain.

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
