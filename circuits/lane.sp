* ------------------------------------------------------------------------
* lane.sp: one DQ bit with the byte's strobe path
* ------------------------------------------------------------------------
.subckt lane dq_pad dqs_pad_t dqs_pad_c vref gate_en
+ starve3 starve2 starve1 starve0 dcd2 dcd1 dcd0
+ code5 code4 code3 code2 code1 code0 pd
+ q7 q6 q5 q4 q3 q2 q1 q0 rck
+ vdd_dq vdd_dqs vdd_bias vdd_load vss

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------
xbias ib_pre_dq ib_lc_dq ib_pre_dqs ib_lc_dqs ib_delay pd vdd_bias vss bias

* ------------------------------------------------------------------------
* DQ bit
* ------------------------------------------------------------------------
xpad_dq   dq_pad dq_rx vdd_dq vss pad_dq
xpre_dq   dq_rx vref dq_pp dq_pn ib_pre_dq vdd_dq vss rx_preamp
xlc_dq    dq_pp dq_pn dq_cm dq_cmb ib_lc_dq vdd_dq vss rx_lc
xdeskew   dq_cm dq_cmb code5 code4 code3 code2 code1 code0 dq_d dq_db vdd_dq vss deskew
xslice_r  dq_d dq_db clk dq_qr dq_qrb vdd_dq vss slicer
xslice_f  dq_d dq_db clkb dq_qf dq_qfb vdd_dq vss slicer
xdemux    dq_qr dq_qf clk clkb load q7 q6 q5 q4 q3 q2 q1 q0 vdd_dq vss demux

* pad to receiver, 100 um of M2
cw_dq_rx  dq_rx vss 15f
* deskew to the slicer pair, 20 um
cw_dq_d   dq_d vss 4f
cw_dq_db  dq_db vss 4f

* ------------------------------------------------------------------------
* DQS path of the byte
* ------------------------------------------------------------------------
xpad_dqs  dqs_pad_t dqs_pad_c dqs_rx_t dqs_rx_c vdd_dqs vss pad_dqs
xpre_dqs  dqs_rx_t dqs_rx_c dqs_pp dqs_pn ib_pre_dqs vdd_dqs vss rx_preamp
xlc_dqs   dqs_pp dqs_pn dqs_cm dqs_cmb ib_lc_dqs vdd_dqs vss rx_lc
xgate     dqs_cm dqs_cmb gate_en dqs_g dqs_gb dqs_open vdd_dqs vss dqs_gate
xdelay    dqs_g dqs_gb starve3 starve2 starve1 starve0 dcd2 dcd1 dcd0 dqs_dl dqs_dlb ib_delay vdd_dqs vss dqs_delay
xtree     dqs_dl dqs_dlb clk clkb vdd_dqs vss dqs_tree
xdivider  clk clkb dqs_open load rck vdd_dqs vss divider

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
xload_r1 vdd_load vss clk  load_q1r load_q1rb vdd_load vss slicer
xload_f1 vdd_load vss clkb load_q1f load_q1fb vdd_load vss slicer
xload_m1 load_q1r load_q1f clk clkb load load_w17 load_w16 load_w15 load_w14 load_w13 load_w12 load_w11 load_w10 vdd_load vss demux
xload_r2 vdd_load vss clk  load_q2r load_q2rb vdd_load vss slicer
xload_f2 vdd_load vss clkb load_q2f load_q2fb vdd_load vss slicer
xload_m2 load_q2r load_q2f clk clkb load load_w27 load_w26 load_w25 load_w24 load_w23 load_w22 load_w21 load_w20 vdd_load vss demux
xload_r3 vdd_load vss clk  load_q3r load_q3rb vdd_load vss slicer
xload_f3 vdd_load vss clkb load_q3f load_q3fb vdd_load vss slicer
xload_m3 load_q3r load_q3f clk clkb load load_w37 load_w36 load_w35 load_w34 load_w33 load_w32 load_w31 load_w30 vdd_load vss demux
xload_r4 vdd_load vss clk  load_q4r load_q4rb vdd_load vss slicer
xload_f4 vdd_load vss clkb load_q4f load_q4fb vdd_load vss slicer
xload_m4 load_q4r load_q4f clk clkb load load_w47 load_w46 load_w45 load_w44 load_w43 load_w42 load_w41 load_w40 vdd_load vss demux
xload_r5 vdd_load vss clk  load_q5r load_q5rb vdd_load vss slicer
xload_f5 vdd_load vss clkb load_q5f load_q5fb vdd_load vss slicer
xload_m5 load_q5r load_q5f clk clkb load load_w57 load_w56 load_w55 load_w54 load_w53 load_w52 load_w51 load_w50 vdd_load vss demux
xload_r6 vdd_load vss clk  load_q6r load_q6rb vdd_load vss slicer
xload_f6 vdd_load vss clkb load_q6f load_q6fb vdd_load vss slicer
xload_m6 load_q6r load_q6f clk clkb load load_w67 load_w66 load_w65 load_w64 load_w63 load_w62 load_w61 load_w60 vdd_load vss demux
xload_r7 vdd_load vss clk  load_q7r load_q7rb vdd_load vss slicer
xload_f7 vdd_load vss clkb load_q7f load_q7fb vdd_load vss slicer
xload_m7 load_q7r load_q7f clk clkb load load_w77 load_w76 load_w75 load_w74 load_w73 load_w72 load_w71 load_w70 vdd_load vss demux
.ends lane
