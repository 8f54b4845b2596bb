* ------------------------------------------------------------------------
* lane.sp: one DQ bit with the byte's strobe path
* ------------------------------------------------------------------------
* The lane is split in two halves so that the whole-path tables can run
* each half alone, with the other half's load in place.

* ------------------------------------------------------------------------
* Clock load of one bit
* ------------------------------------------------------------------------
* A bit loads the strobe spine with its slicer pair and its demux clock
* stage. The demux flops behind that stage are replaced by their clock-pin
* capacitance (7 flops of 1.4 um of gate on cn and on cp, 8 flops on g and
* gb, about 1.4 fF/um), because they load nothing that the tree sees and
* would double the run time. The slicer inputs sit at the rails.
*
* m stands for that many identical bits on the same nets. It is declared
* and written on every line by hand, because ngspice 45 multiplies only the
* elements directly inside an instance given m, and stops on a nested
* instance whose subcircuit no line gives an m ("Mismatch: 0 formal but 1
* actual params").

.subckt bit_clock_load clk clkb load vdd vss m=1
xrise  vdd vss clk  qr qrb vdd vss           slicer      m={m}
xfall  vdd vss clkb qf qfb vdd vss           slicer      m={m}
xclock clk clkb load cn cp g gb vdd vss      demux_clock m={m}
cw_cn  cn vss 14f                                        m={m}
cw_cp  cp vss 14f                                        m={m}
cw_g   g  vss 16f                                        m={m}
cw_gb  gb vss 16f                                        m={m}
.ends bit_clock_load

* ------------------------------------------------------------------------
* DQ bit
* ------------------------------------------------------------------------

.subckt lane_dq dq_pad vref code5 code4 code3 code2 code1 code0 step1 step0 clk clkb load
+ q7 q6 q5 q4 q3 q2 q1 q0 ib_pre_dq ib_lc_dq pd vdd_dq vss
xpad_dq   dq_pad dq_rx vdd_dq vss pad_dq
xpre_dq   dq_rx vref dq_pp dq_pn ib_pre_dq vdd_dq vss rx_preamp
xlc_dq    dq_pp dq_pn dq_cm dq_cmb ib_lc_dq pd vdd_dq vss rx_lc
xdeskew   dq_cm dq_cmb code5 code4 code3 code2 code1 code0 step1 step0 dq_d dq_db vdd_dq vss deskew
xslice_r  dq_d dq_db clk dq_qr dq_qrb vdd_dq vss slicer
xslice_f  dq_d dq_db clkb dq_qf dq_qfb vdd_dq vss slicer
xdemux    dq_qr dq_qf clk clkb load q7 q6 q5 q4 q3 q2 q1 q0 vdd_dq vss demux

* pad to receiver, 100 um of M2
cw_dq_rx  dq_rx vss 15f
* deskew to the slicer pair, 20 um
cw_dq_d   dq_d vss 4f
cw_dq_db  dq_db vss 4f
.ends lane_dq

* ------------------------------------------------------------------------
* DQS path of the byte
* ------------------------------------------------------------------------

.subckt lane_dqs dqs_pad_t dqs_pad_c gate_en tgl starve3 starve2 starve1 starve0 dcd2 dcd1 dcd0
+ clk clkb load rck ib_pre_dqs ib_lc_dqs ib_delay pd vdd_dqs vdd_load vss
xpad_dqs  dqs_pad_t dqs_pad_c dqs_rx_t dqs_rx_c vdd_dqs vss pad_dqs
xpre_dqs  dqs_rx_t dqs_rx_c dqs_pp dqs_pn ib_pre_dqs vdd_dqs vss rx_preamp
xlc_dqs   dqs_pp dqs_pn dqs_cm dqs_cmb ib_lc_dqs pd vdd_dqs vss rx_lc
xgate     dqs_cm dqs_cmb gate_en dqs_g dqs_gb dqs_open vdd_dqs vss dqs_gate
xdelay    dqs_g dqs_gb starve3 starve2 starve1 starve0 dcd2 dcd1 dcd0 dqs_dl dqs_dlb ib_delay vdd_dqs vss dqs_delay
xtree     dqs_dl dqs_dlb clk clkb vdd_dqs vss dqs_tree
xdivider  clk clkb dqs_open tgl load rck vdd_dqs vss divider

* pads to receivers, 100 um of M2
cw_dqs_rx_t dqs_rx_t vss 15f
cw_dqs_rx_c dqs_rx_c vss 15f
* strobe spine across the byte, 300 um of M3 each leg
cw_clk    clk vss 60f
cw_clkb   clkb vss 60f
* load spine to eight demuxes, 300 um
cw_load   load vss 60f
* rck to the logic, 100 um
cw_rck    rck vss 20f

* ------------------------------------------------------------------------
* Clock loads of the seven other bits
* ------------------------------------------------------------------------
* One instance stands for the seven, so they cost one evaluation. vdd_load
* draws the current of all seven.

xload clk clkb load vdd_load vss bit_clock_load m=7
.ends lane_dqs

* ------------------------------------------------------------------------
* Lane
* ------------------------------------------------------------------------

.subckt lane dq_pad dqs_pad_t dqs_pad_c vref gate_en tgl
+ starve3 starve2 starve1 starve0 dcd2 dcd1 dcd0
+ code5 code4 code3 code2 code1 code0 step1 step0 pd
+ q7 q6 q5 q4 q3 q2 q1 q0 rck
+ vdd_dq vdd_dqs vdd_bias vdd_load vss

xbias ib_pre_dq ib_lc_dq ib_pre_dqs ib_lc_dqs ib_delay pd vdd_bias vss bias
xdq   dq_pad vref code5 code4 code3 code2 code1 code0 step1 step0 clk clkb load
+     q7 q6 q5 q4 q3 q2 q1 q0 ib_pre_dq ib_lc_dq pd vdd_dq vss lane_dq
xdqs  dqs_pad_t dqs_pad_c gate_en tgl starve3 starve2 starve1 starve0 dcd2 dcd1 dcd0
+     clk clkb load rck ib_pre_dqs ib_lc_dqs ib_delay pd vdd_dqs vdd_load vss lane_dqs

.ends lane
