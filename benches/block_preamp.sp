preamp block run: DQ receiver step response and static transfer behind a bench source
* ------------------------------------------------------------------------
* block_preamp.sp: DQ preamp step and static transfer
* ------------------------------------------------------------------------
* The runner puts the corner's models and the lane netlist after the title
* line, and writes settings.sp into the run folder.

* ------------------------------------------------------------------------
* Run settings
* ------------------------------------------------------------------------
* ramp_end             end of the supply ramp
* step_up, step_down   centres of the two steps
* step_mv, step_edge   step around VREF at the pad, and its edge
* dc_start             start of the slow ramp, from VREF - step_mv
* dc_top               top of the slow ramp
* dc_low_mv, dc_high_mv  ends of the slow ramp at the pad
* code                 deskew code (6 bits)
* setting              deskew step setting (2 bits), 3 unless given
* tstop                end of the run, back at dc_low_mv

.param setting = 3
.include settings.sp
.func bit(value, index) {floor(value/2**index) - 2*floor(value/2**(index+1))}

* The 60 ohm ODT divides the 40 ohm source, so the source swings the pad
* level / 0.6.
.func pad(mv) {(vref + mv*1e-3)/0.6}

* ------------------------------------------------------------------------
* Supply, reference and bias
* ------------------------------------------------------------------------

vvdd   vdd       0  pwl(0 0 {ramp_end} {vdd})
vvref  vref_src  0  {vref}
rvref  vref_src  vref  100
cvref  vref      0  10p

xbias  ib_pre_dq ib_lc_dq ib_pre_dqs ib_lc_dqs ib_delay pd vdd 0 bias
vsrc_pd  src_pd  0  0
rsrc_pd  src_pd  pd  1k

* The DQS outputs sink into diodes of the input device of the block each
* stands for (4.45 um as the receivers' xmb, 2.4 um as the delay line's
* xmrp). They draw the blocks' own currents to within 0.0001% at tt, slow and
* fast (21.25, 21.64 and 23.26 uA into the receivers, 19.40, 16.20 and
* 22.22 uA into the delay line, benches/bias_loads.sp).
xdiode_ib_pre_dqs  ib_pre_dqs  ib_pre_dqs  vdd vdd sg13_lv_pmos w=4.45u l=0.5u
xdiode_ib_lc_dqs   ib_lc_dqs   ib_lc_dqs   vdd vdd sg13_lv_pmos w=4.45u l=0.5u
xdiode_ib_delay    ib_delay    ib_delay    vdd vdd sg13_lv_pmos w=2.4u  l=0.5u

* ------------------------------------------------------------------------
* Pad source
* ------------------------------------------------------------------------
* A step up and a step down of +-step_mv around VREF, then a slow ramp over
* the pad range up and back down. 40 ohm with the DRAM driver's 200 fF.

vsrc_pad  src_pad  0  pwl(0 0 {ramp_end} {pad(-step_mv)}
+ {step_up-step_edge/2}   {pad(-step_mv)}  {step_up+step_edge/2}   {pad(step_mv)}
+ {step_down-step_edge/2} {pad(step_mv)}   {step_down+step_edge/2} {pad(-step_mv)}
+ {dc_start}      {pad(-step_mv)}   {dc_start+100p}  {pad(dc_low_mv)}
+ {dc_start+1n}   {pad(dc_low_mv)}  {dc_top}         {pad(dc_high_mv)}
+ {tstop}         {pad(dc_low_mv)})
rsrc_pad  src_pad  dq_pad  40
cdrv_pad  dq_pad   0       200f

* ------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------
* The slicers are idle, clock low.

vsrc_clk    src_clk    0  pwl(0 0 {ramp_end} 0)
rsrc_clk    src_clk    clk    1k
vsrc_clkb   src_clkb   0  pwl(0 0 {ramp_end} {vdd})
rsrc_clkb   src_clkb   clkb   1k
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
vsrc_step0  src_step0  0  pwl(0 0 {ramp_end} {vdd*bit(setting, 0)})
rsrc_step0  src_step0  step0  1k
vsrc_step1  src_step1  0  pwl(0 0 {ramp_end} {vdd*bit(setting, 1)})
rsrc_step1  src_step1  step1  1k

* ------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------

xdq dq_pad vref code5 code4 code3 code2 code1 code0 step1 step0 clk clkb load
+ q7 q6 q5 q4 q3 q2 q1 q0 ib_pre_dq ib_lc_dq pd vdd 0 lane_dq

* ------------------------------------------------------------------------
* Run control
* ------------------------------------------------------------------------
* Trapezoidal integration at trtol=1 and a 10 ps largest step, as every
* block run.

.options method=trap trtol=1 klu
.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
option numdgt=10
tran 100p $&tstop 0 10p
wrdata preamp.data v(xdq.dq_rx) v(vref) v(xdq.dq_pp) v(xdq.dq_pn) v(ib_pre_dq)
.endc

.end
