deskew code block run: eight deskews at static codes with their slicer pairs
* ------------------------------------------------------------------------
* block_deskew_codes.sp: deskew delay at eight codes
* ------------------------------------------------------------------------
* The runner puts the corner's models and the lane netlist after the title
* line, and writes settings.sp into the run folder.

* ------------------------------------------------------------------------
* Run settings
* ------------------------------------------------------------------------
* code0 to code7    deskew code of each slot
* ramp_end          end of the supply ramp
* deskew_lead       rise of the lone lead pulse, one UI long
* deskew_rise       rise of the measured pulse
* deskew_fall       fall of the measured pulse
* deskew_sample     rising slicer's second decision
* ui, edge          data timing
* tstop             end of the run

.param setting = 3
.include settings.sp
.func bit(value, index) {floor(value/2**index) - 2*floor(value/2**(index+1))}

* ------------------------------------------------------------------------
* One deskew and its load
* ------------------------------------------------------------------------
* Each slot drives its deskew from its own copy of the converter's output
* inverters (1 um and 2 um) and loads it with a slicer pair and 20 um of
* wire. The code pins follow the supply ramp to their rails.

.subckt deskew_slot src_t src_c clk_hi clk_lo in inb d db vdd code=0
xdrvn_t  in   src_t  0    0    sg13_lv_nmos w=1u l=0.13u
xdrvp_t  in   src_t  vdd  vdd  sg13_lv_pmos w=2u l=0.13u
xdrvn_c  inb  src_c  0    0    sg13_lv_nmos w=1u l=0.13u
xdrvp_c  inb  src_c  vdd  vdd  sg13_lv_pmos w=2u l=0.13u
vcode5   code5  0  pwl(0 0 {ramp_end} {vdd*bit(code, 5)})
vcode4   code4  0  pwl(0 0 {ramp_end} {vdd*bit(code, 4)})
vcode3   code3  0  pwl(0 0 {ramp_end} {vdd*bit(code, 3)})
vcode2   code2  0  pwl(0 0 {ramp_end} {vdd*bit(code, 2)})
vcode1   code1  0  pwl(0 0 {ramp_end} {vdd*bit(code, 1)})
vcode0   code0  0  pwl(0 0 {ramp_end} {vdd*bit(code, 0)})
vstep1   step1  0  pwl(0 0 {ramp_end} {vdd*bit(setting, 1)})
vstep0   step0  0  pwl(0 0 {ramp_end} {vdd*bit(setting, 0)})
xdeskew  in inb code5 code4 code3 code2 code1 code0 step1 step0 d db vdd 0 deskew
cw_d     d   0  4f
cw_db    db  0  4f
xsr      d db clk_hi qr qrb vdd 0 slicer
xsf      d db clk_lo qf qfb vdd 0 slicer
.ends deskew_slot

* ------------------------------------------------------------------------
* Supply and sources
* ------------------------------------------------------------------------
* The run starts at zero supply, and every source follows the supply ramp.
* An operating point at full supply, by source stepping or gmin stepping,
* was not found at tt_cold, because an open unit's plate is tied to its
* rail only by the off switch's leakage. A lone pulse comes first, so that
* the measured edges follow data rather than the start.

vvdd   vdd  0  pwl(0 0 {ramp_end} {vdd})
vlo    lo   0  0

vsrc_c  src_c  0  pwl(0 0
+ {deskew_lead-edge/2}    0      {deskew_lead+edge/2}    {vdd}
+ {deskew_lead+ui-edge/2} {vdd}  {deskew_lead+ui+edge/2} 0
+ {deskew_rise-edge/2}    0      {deskew_rise+edge/2}    {vdd}
+ {deskew_fall-edge/2}    {vdd}  {deskew_fall+edge/2}    0)
vsrc_t  src_t  0  pwl(0 0 {ramp_end} {vdd}
+ {deskew_lead-edge/2}    {vdd}  {deskew_lead+edge/2}    0
+ {deskew_lead+ui-edge/2} 0      {deskew_lead+ui+edge/2} {vdd}
+ {deskew_rise-edge/2}    {vdd}  {deskew_rise+edge/2}    0
+ {deskew_fall-edge/2}    0      {deskew_fall+edge/2}    {vdd})

* The rising slicer's clock is high and the falling one's low whenever data
* crosses, as in the lane. The rising one decides again while the data is
* high, so that it holds the bit before each edge.
vsrc_sample  src_sample  0  pwl(0 0 {ramp_end} {vdd}
+ {deskew_sample-250p} {vdd}  {deskew_sample-200p} 0
+ {deskew_sample-25p}  0      {deskew_sample+25p}  {vdd})
rclk_hi  src_sample  clk_hi  1k
rclk_lo  lo          clk_lo  1k

* ------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------

xslot0  src_t src_c clk_hi clk_lo in0 inb0 d0 db0 vdd deskew_slot code={code0}
xslot1  src_t src_c clk_hi clk_lo in1 inb1 d1 db1 vdd deskew_slot code={code1}
xslot2  src_t src_c clk_hi clk_lo in2 inb2 d2 db2 vdd deskew_slot code={code2}
xslot3  src_t src_c clk_hi clk_lo in3 inb3 d3 db3 vdd deskew_slot code={code3}
xslot4  src_t src_c clk_hi clk_lo in4 inb4 d4 db4 vdd deskew_slot code={code4}
xslot5  src_t src_c clk_hi clk_lo in5 inb5 d5 db5 vdd deskew_slot code={code5}
xslot6  src_t src_c clk_hi clk_lo in6 inb6 d6 db6 vdd deskew_slot code={code6}
xslot7  src_t src_c clk_hi clk_lo in7 inb7 d7 db7 vdd deskew_slot code={code7}

* ------------------------------------------------------------------------
* Run control
* ------------------------------------------------------------------------
* Trapezoidal integration at trtol=1 and a 7 ps largest step. At slow a
* 10 ps step left the delays at the low codes 1.16 ps long against a 5 ps
* step at reltol=1e-4, and gear at a 10 ps step 4.7 ps long.

.options method=trap trtol=1 klu
.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
option numdgt=10
tran 100p $&tstop 0 7p
wrdata deskew_codes.data
+ v(in0) v(inb0) v(d0) v(db0) v(in1) v(inb1) v(d1) v(db1)
+ v(in2) v(inb2) v(d2) v(db2) v(in3) v(inb3) v(d3) v(db3)
+ v(in4) v(inb4) v(d4) v(db4) v(in5) v(inb5) v(d5) v(db5)
+ v(in6) v(inb6) v(d6) v(db6) v(in7) v(inb7) v(d7) v(db7)
.endc

.end
