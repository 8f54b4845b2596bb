held clocks: a block run with slicer clocks and load lines held from sources
* ------------------------------------------------------------------------
* held_clocks.sp: idle clock and load pins held by sources
* ------------------------------------------------------------------------

vsup   vdd   0  {vdd}
vvref  vref  0  {vref}

* a DQ bit held idle through the logic's output resistance
vsrc_clk   src_clk   0  pwl(0 0 5n 0)
rsrc_clk   src_clk   clk   1k
vsrc_clkb  src_clkb  0  pwl(0 0 5n {vdd})
rsrc_clkb  src_clkb  clkb  1k
vsrc_load  src_load  0  0
rsrc_load  src_load  load  1k
xdq  pad vref c5 c4 c3 c2 c1 c0 s1 s0 clk clkb load q7 q6 q5 q4 q3 q2 q1 q0 ibp ibl pd vdd 0 lane_dq

* a slicer clock tied to ground, and a load line behind an ammeter
vstill     sclk  0  0
xslice     d db sclk q qb vdd 0 slicer
vsrc_bl    src_bl  0  {vdd}
rsrc_bl    src_bl  bl_meter  1k
vmeter     bl_meter  bl_load  0
xbits      tclk tclkb bl_load vdd 0 bit_clock_load m=7

* from the tree and divider through an ammeter, left alone
xtree      dl dlb tclk tclkb_tree vdd 0 dqs_tree
vamp       tclkb_tree  tclkb  0
xdivider   tclk tclkb open tgl dload rck vdd 0 divider
xshown     d db tclk qt qtb vdd 0 slicer

* nested
xcopy  vdd  held_copy
.subckt held_copy vdd
vhold  hold  0  0
rhold  hold  hclk  1k
xs     d db hclk q qb vdd 0 slicer
.ends held_copy

.control
tran 1p 10n
.endc
.end
