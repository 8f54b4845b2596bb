preamp block run: DQ receiver step response and static transfer behind a bench source
* ------------------------------------------------------------------------
* block_preamp.sp: DQ preamp step and static transfer
* ------------------------------------------------------------------------
* The runner puts the corner's models and the lane netlist after the title
* line, and writes settings.sp and channel.sp into the run folder.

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
* starve, dcd          strobe codes (4 and 3 bits)
* tgl                  divider's read preamble mode (1 = toggling)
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
vvddq  vddq      0  {vddq}
vvref  vref_src  0  {vref}
rvref  vref_src  vref  100
cvref  vref      0  10p

xbias  ib_pre_dq ib_lc_dq ib_pre_dqs ib_lc_dqs ib_delay pd vdd 0 bias
vsrc_pd  src_pd  0  0
rsrc_pd  src_pd  pd  1k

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
* Idle strobe
* ------------------------------------------------------------------------
* DQS hangs on its own channel with both DRAM drivers off, as in the lane
* before a read, so the pads sit at the termination and the idle pull-up.

.include channel.sp
xchan_dqs    tx_dqs_t dqs_pad_t tx_dqs_c dqs_pad_c quiet_near quiet_far channel
rquiet_near  quiet_near  0  40
rquiet_far   quiet_far   0  40

vlevel_dqs  level_dqs  0  0
ven_dqs     en_dqs     0  0
xdrv_dqs_t  tx_dqs_t   level_dqs  en_dqs  vddq  dram_driver
xdrv_dqs_c  tx_dqs_c   level_dqs  en_dqs  vddq  dram_driver

* ------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------
* The gate stays closed, so the divider is held in reset with load low,
* and the tree holds clk low and clkb high.

vsrc_gate_en  src_gate_en  0  pwl(0 0 {ramp_end} 0)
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

* The lane's DQS half holds the slicer clocks and the load line, with the
* other seven bits' clock loads.
xdqs dqs_pad_t dqs_pad_c gate_en tgl starve3 starve2 starve1 starve0 dcd2 dcd1 dcd0
+ clk clkb load rck ib_pre_dqs ib_lc_dqs ib_delay pd vdd vdd 0 lane_dqs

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
