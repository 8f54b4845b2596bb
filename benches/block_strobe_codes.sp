strobe code block run: gate, delay line and tree with the codes stepping
* ------------------------------------------------------------------------
* block_strobe_codes.sp: strobe delay against starve and dcd
* ------------------------------------------------------------------------
* The runner puts the corner's models and the lane netlist after the title
* line, and writes settings.sp and stimulus.sp (the code steps) into the
* run folder.

* ------------------------------------------------------------------------
* Run settings
* ------------------------------------------------------------------------
* ramp_end      end of the supply ramp
* strobe_start  first strobe edge, once the bias has settled
* ui, tck, edge strobe timing
* tstop         end of the run

.include settings.sp

* ------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------

vvdd   vdd  0  pwl(0 0 {ramp_end} {vdd})

xbias  ib_pre_dq ib_lc_dq ib_pre_dqs ib_lc_dqs ib_delay pd vdd 0 bias
vsrc_pd  src_pd  0  0
rsrc_pd  src_pd  pd  1k

* The receivers' outputs sink into diodes of the receivers' own input
* device (xmb, 4.45 um), which draw the receivers' current to within 0.0001%
* at tt, slow and fast (21.25, 21.64 and 23.26 uA, benches/bias_loads.sp).
xdiode_ib_pre_dq   ib_pre_dq   ib_pre_dq   vdd vdd sg13_lv_pmos w=4.45u l=0.5u
xdiode_ib_lc_dq    ib_lc_dq    ib_lc_dq    vdd vdd sg13_lv_pmos w=4.45u l=0.5u
xdiode_ib_pre_dqs  ib_pre_dqs  ib_pre_dqs  vdd vdd sg13_lv_pmos w=4.45u l=0.5u
xdiode_ib_lc_dqs   ib_lc_dqs   ib_lc_dqs   vdd vdd sg13_lv_pmos w=4.45u l=0.5u

* ------------------------------------------------------------------------
* Strobe
* ------------------------------------------------------------------------
* A 1 GHz strobe from strobe_start to the end of the run, through a copy of
* the converter's output inverters (1 um and 2 um).

vsrc_t  src_t  0  pulse({vdd} 0 {strobe_start-edge/2} {edge} {edge} {ui-edge} {tck})
vsrc_c  src_c  0  pulse(0 {vdd} {strobe_start-edge/2} {edge} {edge} {ui-edge} {tck})

xdrvn_t  dqs_cm   src_t  0    0    sg13_lv_nmos w=1u l=0.13u
xdrvp_t  dqs_cm   src_t  vdd  vdd  sg13_lv_pmos w=2u l=0.13u
xdrvn_c  dqs_cmb  src_c  0    0    sg13_lv_nmos w=1u l=0.13u
xdrvp_c  dqs_cmb  src_c  vdd  vdd  sg13_lv_pmos w=2u l=0.13u

vsrc_gate_en  src_gate_en  0  pwl(0 0 {ramp_end} {vdd})
rsrc_gate_en  src_gate_en  gate_en  1k
vsrc_tgl      src_tgl      0  pwl(0 0 {ramp_end} {vdd})
rsrc_tgl      src_tgl      tgl      1k

* ------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------

xgate   dqs_cm dqs_cmb gate_en dqs_g dqs_gb dqs_open vdd 0 dqs_gate
xdelay  dqs_g dqs_gb starve3 starve2 starve1 starve0 dcd2 dcd1 dcd0 dqs_dl dqs_dlb ib_delay vdd 0 dqs_delay
xtree   dqs_dl dqs_dlb clk clkb vdd 0 dqs_tree

* ------------------------------------------------------------------------
* Byte clock load
* ------------------------------------------------------------------------
* The tree drives what it drives in lane_dqs: the divider, the spine wires
* and the eight bits' slicer pairs and demux clock stages, one instance
* with m=8. The divider runs in the toggling preamble's mode.

xdivider  clk clkb dqs_open tgl load rck vdd 0 divider
xload8    clk clkb load vdd 0 bit_clock_load m=8

cw_clk    clk   0  60f
cw_clkb   clkb  0  60f
cw_load   load  0  60f
cw_rck    rck   0  20f

* ------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------
* stimulus.sp steps the codes once a window (vsrc_starve0 to vsrc_starve3,
* vsrc_dcd0 to vsrc_dcd2), each through the logic's 1 kohm.

.include stimulus.sp
rsrc_starve0  src_starve0  starve0  1k
rsrc_starve1  src_starve1  starve1  1k
rsrc_starve2  src_starve2  starve2  1k
rsrc_starve3  src_starve3  starve3  1k
rsrc_dcd0     src_dcd0     dcd0     1k
rsrc_dcd1     src_dcd1     dcd1     1k
rsrc_dcd2     src_dcd2     dcd2     1k

* ------------------------------------------------------------------------
* Run control
* ------------------------------------------------------------------------
* Trapezoidal integration at trtol=1 and a 10 ps largest step. With the
* byte's clock load at slow every shift came within 0.53 ps of the same
* deck at a 5 ps step and reltol=1e-4 (378 against 736 CPU s). Gear at a
* 10 ps step left starve 15 1.3 ps short, and gear at trtol=3 and a 100 ps
* step up to 6 ps off at typical.

.options method=trap trtol=1 klu
.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
option numdgt=10
tran 100p $&tstop 0 10p
wrdata strobe_codes.data v(dqs_cm) v(dqs_cmb) v(clk) v(clkb) v(ib_delay)
.endc

.end
