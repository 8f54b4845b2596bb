stand-ins: a block run with diodes, capacitors and sources standing for blocks
* ------------------------------------------------------------------------
* stand_ins.sp: stand-ins for blocks, direct, behind ammeters and nested
* ------------------------------------------------------------------------

vsup   vdd   0  {vdd}
vvref  vref  0  {vref}

xbias  ib_pre ib_lc ib_pre_dqs ib_lc_dqs ib_delay pd vdd 0 bias

* on the bias outputs
xdpre   ib_pre_dqs  ib_pre_dqs  vdd vdd sg13_lv_pmos w=2u l=0.5u
vamp    ib_lc_dqs   lc_amp      0
xdlc    lc_amp      lc_amp      vdd vdd sg13_lv_pmos w=4.45u l=1u
xddl    ib_delay    ib_delay    vdd vdd sg13_lv_pmos w=4.45u l=0.5u

* the receivers' own input devices, left alone
xdpre_dq  ib_pre  ib_pre  vdd vdd sg13_lv_pmos w=4.45u l=0.5u
xdlc_dq   ib_lc   ib_lc   vdd vdd sg13_lv_pmos w=4.45e-6 l=0.5e-6

* on the tree outputs
xtree   dl dlb clk clkb vdd 0 dqs_tree
cpins   clk   0  185f
cw_clk  clk   0  60f

* on the slicer clocks
vsrc_clk   src_clk   0  pulse(0 {vdd} 1n 50p 50p 450p 1n)
rsrc_clk   src_clk   sclk  100
vsclkb     sclkb     0  sin(0.6 0.6 1g)
xslice_r   d db sclk  qr qrb vdd 0 slicer
xslice_f   d db sclkb qf qfb vdd 0 slicer

* a clock from the tree and a static level, left alone
xslice_t   d db clk qt qtb vdd 0 slicer
vsrc_idle  src_idle  0  pwl(0 0 5n 0)
rsrc_idle  src_idle  iclk  1k
xslice_i   d db iclk qi qib vdd 0 slicer

* nested
xcopy   vdd copy_bias bias_copy
.subckt bias_copy vdd out
xbias  a b c d out pd vdd 0 bias
xda    a a vdd vdd sg13_lv_pmos w=1u l=0.5u
.ends bias_copy

.control
tran 1p 10n
.endc
.end
