slicer block run: aperture, offset, smallest resolved input and clk to q
* ------------------------------------------------------------------------
* block_slicer.sp: slicer aperture, offset and resolution
* ------------------------------------------------------------------------
* The runner puts the corner's models and the lane netlist after the title
* line, and writes settings.sp into the run folder.

* ------------------------------------------------------------------------
* Run settings
* ------------------------------------------------------------------------
* slicer_start             first rising clock edge at the slicer pins
* tree_lead                tree input ahead of slicer_start
* edge                     data edge
* aperture0 to aperture50  data edge times around the test clock edge
* offset0 to offset8       static differential inputs, mV
* resolve0 to resolve5     inputs that flip sign every cycle, mV
* flip0 to flip3           times of those flips, a quarter period before
*                          each clock edge
* tstop                    end of the run

.include settings.sp

* ------------------------------------------------------------------------
* Slicer slots
* ------------------------------------------------------------------------
* Each slot is a slicer behind the deskew's output resistance (1.5 kohm),
* loaded by a demux flop. Its clock pin copies the tree copy's clk (below)
* through a unity-gain source, so that every slot sees the edge of the
* byte's clock pins while the tree carries the byte's own load.

* full-swing data edge from low to high at data
.subckt aperture_slot tree_clk clk q flop_c flop_cb vdd data=0
vsrc_p  src_p  0  pwl(0 0 {data-edge/2} 0 {data+edge/2} {vdd})
vsrc_n  src_n  0  pwl(0 {vdd} {data-edge/2} {vdd} {data+edge/2} 0)
rsrc_p  src_p  p  1.5k
rsrc_n  src_n  n  1.5k
eclk    clk  0  tree_clk  0  1
xs      p n clk q qb vdd 0 slicer
xflop   q flop_c flop_cb m vdd 0 demux_flop
.ends aperture_slot

* static input of mv around the common mode
.subckt offset_slot tree_clk clk q flop_c flop_cb vdd mv=0
vsrc_p  src_p  0  {vdd/2 + mv*0.5e-3}
vsrc_n  src_n  0  {vdd/2 - mv*0.5e-3}
rsrc_p  src_p  p  1.5k
rsrc_n  src_n  n  1.5k
eclk    clk  0  tree_clk  0  1
xs      p n clk q qb vdd 0 slicer
xflop   q flop_c flop_cb m vdd 0 demux_flop
.ends offset_slot

* input of mv, at most the full swing, that flips sign before each clock
* edge, negative first
.subckt resolve_slot tree_clk clk q flop_c flop_cb vdd mv=0
.param low  = {vdd/2 - min(mv*0.5e-3, vdd/2)}
.param high = {vdd/2 + min(mv*0.5e-3, vdd/2)}
vsrc_p  src_p  0  pwl(0 {low}
+ {flip0-edge/2} {low}  {flip0+edge/2} {high}  {flip1-edge/2} {high}  {flip1+edge/2} {low}
+ {flip2-edge/2} {low}  {flip2+edge/2} {high}  {flip3-edge/2} {high}  {flip3+edge/2} {low})
vsrc_n  src_n  0  pwl(0 {high}
+ {flip0-edge/2} {high} {flip0+edge/2} {low}   {flip1-edge/2} {low}   {flip1+edge/2} {high}
+ {flip2-edge/2} {high} {flip2+edge/2} {low}   {flip3-edge/2} {low}   {flip3+edge/2} {high})
rsrc_p  src_p  p  1.5k
rsrc_n  src_n  n  1.5k
eclk    clk  0  tree_clk  0  1
xs      p n clk q qb vdd 0 slicer
xflop   q flop_c flop_cb m vdd 0 demux_flop
.ends resolve_slot

* ------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------
* The run starts from the operating point at full supply, clock low. The
* clock reaches the slots through a copy of dqs_tree with the byte's clock
* load behind it (eight bits' slicer pairs and demux clock stages, the
* spine and the divider), so the slicers see the lane's clock-pin edge.
* The tree's input leads the slicer clock by tree_lead, about its delay.

vvdd      vdd      0  {vdd}
vsrc_in   src_in   0  pulse(0 {vdd} {slicer_start-tree_lead-edge/2} {edge} {edge} {0.5n-edge} 1n)
vsrc_inb  src_inb  0  pulse({vdd} 0 {slicer_start-tree_lead-edge/2} {edge} {edge} {0.5n-edge} 1n)
rsrc_in   src_in   tree_in   200
rsrc_inb  src_inb  tree_inb  200
xtree     tree_in tree_inb clk_tree clkb_tree vdd 0 dqs_tree
xbyte     clk_tree clkb_tree load vdd 0 bit_clock_load m=8
xdivider  clk_tree clkb_tree open 0 load rck vdd 0 divider
vopen     open     0  {vdd}
cw_clk    clk_tree   0  60f  $ strobe spine, as in lane_dqs
cw_clkb   clkb_tree  0  60f
cw_load   load       0  60f
cw_rck    rck        0  20f
vflop_c   flop_c   0  0
vflop_cb  flop_cb  0  {vdd}

* ------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------

xa0   clk_tree clk_a0   q_a0   flop_c flop_cb vdd aperture_slot data={aperture0}
xa1   clk_tree clk_a1   q_a1   flop_c flop_cb vdd aperture_slot data={aperture1}
xa2   clk_tree clk_a2   q_a2   flop_c flop_cb vdd aperture_slot data={aperture2}
xa3   clk_tree clk_a3   q_a3   flop_c flop_cb vdd aperture_slot data={aperture3}
xa4   clk_tree clk_a4   q_a4   flop_c flop_cb vdd aperture_slot data={aperture4}
xa5   clk_tree clk_a5   q_a5   flop_c flop_cb vdd aperture_slot data={aperture5}
xa6   clk_tree clk_a6   q_a6   flop_c flop_cb vdd aperture_slot data={aperture6}
xa7   clk_tree clk_a7   q_a7   flop_c flop_cb vdd aperture_slot data={aperture7}
xa8   clk_tree clk_a8   q_a8   flop_c flop_cb vdd aperture_slot data={aperture8}
xa9   clk_tree clk_a9   q_a9   flop_c flop_cb vdd aperture_slot data={aperture9}
xa10  clk_tree clk_a10  q_a10  flop_c flop_cb vdd aperture_slot data={aperture10}
xa11  clk_tree clk_a11  q_a11  flop_c flop_cb vdd aperture_slot data={aperture11}
xa12  clk_tree clk_a12  q_a12  flop_c flop_cb vdd aperture_slot data={aperture12}
xa13  clk_tree clk_a13  q_a13  flop_c flop_cb vdd aperture_slot data={aperture13}
xa14  clk_tree clk_a14  q_a14  flop_c flop_cb vdd aperture_slot data={aperture14}
xa15  clk_tree clk_a15  q_a15  flop_c flop_cb vdd aperture_slot data={aperture15}
xa16  clk_tree clk_a16  q_a16  flop_c flop_cb vdd aperture_slot data={aperture16}
xa17  clk_tree clk_a17  q_a17  flop_c flop_cb vdd aperture_slot data={aperture17}
xa18  clk_tree clk_a18  q_a18  flop_c flop_cb vdd aperture_slot data={aperture18}
xa19  clk_tree clk_a19  q_a19  flop_c flop_cb vdd aperture_slot data={aperture19}
xa20  clk_tree clk_a20  q_a20  flop_c flop_cb vdd aperture_slot data={aperture20}
xa21  clk_tree clk_a21  q_a21  flop_c flop_cb vdd aperture_slot data={aperture21}
xa22  clk_tree clk_a22  q_a22  flop_c flop_cb vdd aperture_slot data={aperture22}
xa23  clk_tree clk_a23  q_a23  flop_c flop_cb vdd aperture_slot data={aperture23}
xa24  clk_tree clk_a24  q_a24  flop_c flop_cb vdd aperture_slot data={aperture24}
xa25  clk_tree clk_a25  q_a25  flop_c flop_cb vdd aperture_slot data={aperture25}
xa26  clk_tree clk_a26  q_a26  flop_c flop_cb vdd aperture_slot data={aperture26}
xa27  clk_tree clk_a27  q_a27  flop_c flop_cb vdd aperture_slot data={aperture27}
xa28  clk_tree clk_a28  q_a28  flop_c flop_cb vdd aperture_slot data={aperture28}
xa29  clk_tree clk_a29  q_a29  flop_c flop_cb vdd aperture_slot data={aperture29}
xa30  clk_tree clk_a30  q_a30  flop_c flop_cb vdd aperture_slot data={aperture30}
xa31  clk_tree clk_a31  q_a31  flop_c flop_cb vdd aperture_slot data={aperture31}
xa32  clk_tree clk_a32  q_a32  flop_c flop_cb vdd aperture_slot data={aperture32}
xa33  clk_tree clk_a33  q_a33  flop_c flop_cb vdd aperture_slot data={aperture33}
xa34  clk_tree clk_a34  q_a34  flop_c flop_cb vdd aperture_slot data={aperture34}
xa35  clk_tree clk_a35  q_a35  flop_c flop_cb vdd aperture_slot data={aperture35}
xa36  clk_tree clk_a36  q_a36  flop_c flop_cb vdd aperture_slot data={aperture36}
xa37  clk_tree clk_a37  q_a37  flop_c flop_cb vdd aperture_slot data={aperture37}
xa38  clk_tree clk_a38  q_a38  flop_c flop_cb vdd aperture_slot data={aperture38}
xa39  clk_tree clk_a39  q_a39  flop_c flop_cb vdd aperture_slot data={aperture39}
xa40  clk_tree clk_a40  q_a40  flop_c flop_cb vdd aperture_slot data={aperture40}
xa41  clk_tree clk_a41  q_a41  flop_c flop_cb vdd aperture_slot data={aperture41}
xa42  clk_tree clk_a42  q_a42  flop_c flop_cb vdd aperture_slot data={aperture42}
xa43  clk_tree clk_a43  q_a43  flop_c flop_cb vdd aperture_slot data={aperture43}
xa44  clk_tree clk_a44  q_a44  flop_c flop_cb vdd aperture_slot data={aperture44}
xa45  clk_tree clk_a45  q_a45  flop_c flop_cb vdd aperture_slot data={aperture45}
xa46  clk_tree clk_a46  q_a46  flop_c flop_cb vdd aperture_slot data={aperture46}
xa47  clk_tree clk_a47  q_a47  flop_c flop_cb vdd aperture_slot data={aperture47}
xa48  clk_tree clk_a48  q_a48  flop_c flop_cb vdd aperture_slot data={aperture48}
xa49  clk_tree clk_a49  q_a49  flop_c flop_cb vdd aperture_slot data={aperture49}
xa50  clk_tree clk_a50  q_a50  flop_c flop_cb vdd aperture_slot data={aperture50}

xo0   clk_tree clk_o0   q_o0   flop_c flop_cb vdd offset_slot   mv={offset0}
xo1   clk_tree clk_o1   q_o1   flop_c flop_cb vdd offset_slot   mv={offset1}
xo2   clk_tree clk_o2   q_o2   flop_c flop_cb vdd offset_slot   mv={offset2}
xo3   clk_tree clk_o3   q_o3   flop_c flop_cb vdd offset_slot   mv={offset3}
xo4   clk_tree clk_o4   q_o4   flop_c flop_cb vdd offset_slot   mv={offset4}
xo5   clk_tree clk_o5   q_o5   flop_c flop_cb vdd offset_slot   mv={offset5}
xo6   clk_tree clk_o6   q_o6   flop_c flop_cb vdd offset_slot   mv={offset6}
xo7   clk_tree clk_o7   q_o7   flop_c flop_cb vdd offset_slot   mv={offset7}
xo8   clk_tree clk_o8   q_o8   flop_c flop_cb vdd offset_slot   mv={offset8}

xr0   clk_tree clk_r0   q_r0   flop_c flop_cb vdd resolve_slot  mv={resolve0}
xr1   clk_tree clk_r1   q_r1   flop_c flop_cb vdd resolve_slot  mv={resolve1}
xr2   clk_tree clk_r2   q_r2   flop_c flop_cb vdd resolve_slot  mv={resolve2}
xr3   clk_tree clk_r3   q_r3   flop_c flop_cb vdd resolve_slot  mv={resolve3}
xr4   clk_tree clk_r4   q_r4   flop_c flop_cb vdd resolve_slot  mv={resolve4}
xr5   clk_tree clk_r5   q_r5   flop_c flop_cb vdd resolve_slot  mv={resolve5}

* ------------------------------------------------------------------------
* Run control
* ------------------------------------------------------------------------
* Trapezoidal integration at trtol=1 and a 10 ps largest step. At slow the
* sampling offset came within 0.12 ps of gear at a 5 ps step and
* reltol=1e-4, where gear at a 10 ps step left it 4.2 ps early.

.options method=trap trtol=1 klu
.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
option numdgt=10
tran 100p $&tstop 0 10p
wrdata slicer.data v(clk_tree) v(clkb_tree)
+ v(clk_a0) v(xa0.xs.on) v(xa0.xs.op) v(clk_a1) v(xa1.xs.on) v(xa1.xs.op)
+ v(clk_a2) v(xa2.xs.on) v(xa2.xs.op) v(clk_a3) v(xa3.xs.on) v(xa3.xs.op)
+ v(clk_a4) v(xa4.xs.on) v(xa4.xs.op) v(clk_a5) v(xa5.xs.on) v(xa5.xs.op)
+ v(clk_a6) v(xa6.xs.on) v(xa6.xs.op) v(clk_a7) v(xa7.xs.on) v(xa7.xs.op)
+ v(clk_a8) v(xa8.xs.on) v(xa8.xs.op) v(clk_a9) v(xa9.xs.on) v(xa9.xs.op)
+ v(clk_a10) v(xa10.xs.on) v(xa10.xs.op) v(clk_a11) v(xa11.xs.on) v(xa11.xs.op)
+ v(clk_a12) v(xa12.xs.on) v(xa12.xs.op) v(clk_a13) v(xa13.xs.on) v(xa13.xs.op)
+ v(clk_a14) v(xa14.xs.on) v(xa14.xs.op) v(clk_a15) v(xa15.xs.on) v(xa15.xs.op)
+ v(clk_a16) v(xa16.xs.on) v(xa16.xs.op) v(clk_a17) v(xa17.xs.on) v(xa17.xs.op)
+ v(clk_a18) v(xa18.xs.on) v(xa18.xs.op) v(clk_a19) v(xa19.xs.on) v(xa19.xs.op)
+ v(clk_a20) v(xa20.xs.on) v(xa20.xs.op) v(clk_a21) v(xa21.xs.on) v(xa21.xs.op)
+ v(clk_a22) v(xa22.xs.on) v(xa22.xs.op) v(clk_a23) v(xa23.xs.on) v(xa23.xs.op)
+ v(clk_a24) v(xa24.xs.on) v(xa24.xs.op) v(clk_a25) v(xa25.xs.on) v(xa25.xs.op)
+ v(clk_a26) v(xa26.xs.on) v(xa26.xs.op) v(clk_a27) v(xa27.xs.on) v(xa27.xs.op)
+ v(clk_a28) v(xa28.xs.on) v(xa28.xs.op) v(clk_a29) v(xa29.xs.on) v(xa29.xs.op)
+ v(clk_a30) v(xa30.xs.on) v(xa30.xs.op) v(clk_a31) v(xa31.xs.on) v(xa31.xs.op)
+ v(clk_a32) v(xa32.xs.on) v(xa32.xs.op) v(clk_a33) v(xa33.xs.on) v(xa33.xs.op)
+ v(clk_a34) v(xa34.xs.on) v(xa34.xs.op) v(clk_a35) v(xa35.xs.on) v(xa35.xs.op)
+ v(clk_a36) v(xa36.xs.on) v(xa36.xs.op) v(clk_a37) v(xa37.xs.on) v(xa37.xs.op)
+ v(clk_a38) v(xa38.xs.on) v(xa38.xs.op) v(clk_a39) v(xa39.xs.on) v(xa39.xs.op)
+ v(clk_a40) v(xa40.xs.on) v(xa40.xs.op) v(clk_a41) v(xa41.xs.on) v(xa41.xs.op)
+ v(clk_a42) v(xa42.xs.on) v(xa42.xs.op) v(clk_a43) v(xa43.xs.on) v(xa43.xs.op)
+ v(clk_a44) v(xa44.xs.on) v(xa44.xs.op) v(clk_a45) v(xa45.xs.on) v(xa45.xs.op)
+ v(clk_a46) v(xa46.xs.on) v(xa46.xs.op) v(clk_a47) v(xa47.xs.on) v(xa47.xs.op)
+ v(clk_a48) v(xa48.xs.on) v(xa48.xs.op) v(clk_a49) v(xa49.xs.on) v(xa49.xs.op)
+ v(clk_a50) v(xa50.xs.on) v(xa50.xs.op)
+ v(clk_o0) v(xo0.xs.on) v(xo0.xs.op) v(clk_o1) v(xo1.xs.on) v(xo1.xs.op)
+ v(clk_o2) v(xo2.xs.on) v(xo2.xs.op) v(clk_o3) v(xo3.xs.on) v(xo3.xs.op)
+ v(clk_o4) v(xo4.xs.on) v(xo4.xs.op) v(clk_o5) v(xo5.xs.on) v(xo5.xs.op)
+ v(clk_o6) v(xo6.xs.on) v(xo6.xs.op) v(clk_o7) v(xo7.xs.on) v(xo7.xs.op)
+ v(clk_o8) v(xo8.xs.on) v(xo8.xs.op)
+ v(clk_r0) v(xr0.xs.on) v(xr0.xs.op) v(q_r0)
+ v(clk_r1) v(xr1.xs.on) v(xr1.xs.op) v(q_r1)
+ v(clk_r2) v(xr2.xs.on) v(xr2.xs.op) v(q_r2)
+ v(clk_r3) v(xr3.xs.on) v(xr3.xs.op) v(q_r3)
+ v(clk_r4) v(xr4.xs.on) v(xr4.xs.op) v(q_r4)
+ v(clk_r5) v(xr5.xs.on) v(xr5.xs.op) v(q_r5)
.endc

.end
