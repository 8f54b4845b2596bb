slicer block run: aperture, offset, smallest resolved input and clk to q on both clock legs
* ------------------------------------------------------------------------
* block_slicer.sp: slicer aperture, offset and resolution per edge
* ------------------------------------------------------------------------
* The runner puts the corner's models and the lane netlist after the title
* line, and writes settings.sp into the run folder.

* ------------------------------------------------------------------------
* Run settings
* ------------------------------------------------------------------------
* slicer_start             first rising clock edge at the slicer pins
* tree_lead                tree input ahead of slicer_start
* edge                     data edge
* fall_shift               falling-edge slots' stimulus against the rising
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
* loaded by a demux flop, its clock pin on one leg of a tree copy.

* full-swing data edge from low to high at data
.subckt aperture_slot clk q flop_c flop_cb vdd data=0
vsrc_p  src_p  0  pwl(0 0 {data-edge/2} 0 {data+edge/2} {vdd})
vsrc_n  src_n  0  pwl(0 {vdd} {data-edge/2} {vdd} {data+edge/2} 0)
rsrc_p  src_p  p  1.5k
rsrc_n  src_n  n  1.5k
xs      p n clk q qb vdd 0 slicer
xflop   q flop_c flop_cb m vdd 0 demux_flop
.ends aperture_slot

* static input of mv around the common mode
.subckt offset_slot clk q flop_c flop_cb vdd mv=0
vsrc_p  src_p  0  {vdd/2 + mv*0.5e-3}
vsrc_n  src_n  0  {vdd/2 - mv*0.5e-3}
rsrc_p  src_p  p  1.5k
rsrc_n  src_n  n  1.5k
xs      p n clk q qb vdd 0 slicer
xflop   q flop_c flop_cb m vdd 0 demux_flop
.ends offset_slot

* input of mv, at most the full swing, that flips sign a quarter period
* before each clock edge of its leg, negative first
.subckt resolve_slot clk q flop_c flop_cb vdd mv=0 shift=0
.param low  = {vdd/2 - min(mv*0.5e-3, vdd/2)}
.param high = {vdd/2 + min(mv*0.5e-3, vdd/2)}
.param f0   = {flip0+shift}
.param f1   = {flip1+shift}
.param f2   = {flip2+shift}
.param f3   = {flip3+shift}
vsrc_p  src_p  0  pwl(0 {low}
+ {f0-edge/2} {low}  {f0+edge/2} {high}  {f1-edge/2} {high}  {f1+edge/2} {low}
+ {f2-edge/2} {low}  {f2+edge/2} {high}  {f3-edge/2} {high}  {f3+edge/2} {low})
vsrc_n  src_n  0  pwl(0 {high}
+ {f0-edge/2} {high} {f0+edge/2} {low}   {f1-edge/2} {low}   {f1+edge/2} {high}
+ {f2-edge/2} {high} {f2+edge/2} {low}   {f3-edge/2} {low}   {f3+edge/2} {high})
rsrc_p  src_p  p  1.5k
rsrc_n  src_n  n  1.5k
xs      p n clk q qb vdd 0 slicer
xflop   q flop_c flop_cb m vdd 0 demux_flop
.ends resolve_slot

* ------------------------------------------------------------------------
* Tree copies
* ------------------------------------------------------------------------
* Each copy is a whole dqs_tree whose legs carry the lane's leg load: eight
* slicers, eight demux clock stages with their flops' clock-pin wire, the
* divider and the spine (as lane_dqs and bit_clock_load). The slots are
* eight of those slicers on each leg. Whole copies are used, not copies of
* the last stage on one tree, because every added last stage would load
* c2 and c2b and slow the edge that drives it.

.subckt clock_copy in inb clk clkb load vdd stages=8
xtree     in inb clk clkb vdd 0 dqs_tree
xclock    clk clkb load cn cp g gb vdd 0  demux_clock  m={stages}
cw_cn     cn 0 14f                                     m={stages}
cw_cp     cp 0 14f                                     m={stages}
cw_g      g  0 16f                                     m={stages}
cw_gb     gb 0 16f                                     m={stages}
xdivider  clk clkb vdd 0 load rck vdd 0 divider
cw_clk    clk   0  60f  $ strobe spine, as in lane_dqs
cw_clkb   clkb  0  60f
cw_load   load  0  60f
cw_rck    rck   0  20f
.ends clock_copy

* ------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------
* The run starts from the operating point at full supply, clock low. Every
* tree copy takes the same input through its own 200 ohm, leading the
* slicer clock by tree_lead, about the tree's delay. The last copy carries
* two slots on each leg, so six bit loads fill its legs.

vvdd      vdd      0  {vdd}
vsrc_in   src_in   0  pulse(0 {vdd} {slicer_start-tree_lead-edge/2} {edge} {edge} {0.5n-edge} 1n)
vsrc_inb  src_inb  0  pulse({vdd} 0 {slicer_start-tree_lead-edge/2} {edge} {edge} {0.5n-edge} 1n)
vflop_c   flop_c   0  0
vflop_cb  flop_cb  0  {vdd}

rin0   src_in  in0  200
rinb0  src_inb inb0 200
rin1   src_in  in1  200
rinb1  src_inb inb1 200
rin2   src_in  in2  200
rinb2  src_inb inb2 200
rin3   src_in  in3  200
rinb3  src_inb inb3 200
rin4   src_in  in4  200
rinb4  src_inb inb4 200
rin5   src_in  in5  200
rinb5  src_inb inb5 200
rin6   src_in  in6  200
rinb6  src_inb inb6 200
rin7   src_in  in7  200
rinb7  src_inb inb7 200
rin8   src_in  in8  200
rinb8  src_inb inb8 200

xcopy0  in0 inb0 clk0 clkb0 load0 vdd clock_copy
xcopy1  in1 inb1 clk1 clkb1 load1 vdd clock_copy
xcopy2  in2 inb2 clk2 clkb2 load2 vdd clock_copy
xcopy3  in3 inb3 clk3 clkb3 load3 vdd clock_copy
xcopy4  in4 inb4 clk4 clkb4 load4 vdd clock_copy
xcopy5  in5 inb5 clk5 clkb5 load5 vdd clock_copy
xcopy6  in6 inb6 clk6 clkb6 load6 vdd clock_copy
xcopy7  in7 inb7 clk7 clkb7 load7 vdd clock_copy
xcopy8  in8 inb8 clk8 clkb8 load8 vdd clock_copy stages=2
xfill8  clk8 clkb8 load8 vdd 0 bit_clock_load m=6

* ------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------
* Slot n of each edge sits on copy n/8, the rising slots (a, o, r) on clk
* and the falling slots (fa, fo, fr) on clkb, whose stimulus comes half a
* period later.

xa0    clk0  q_a0    flop_c flop_cb vdd aperture_slot data={aperture0}
xa1    clk0  q_a1    flop_c flop_cb vdd aperture_slot data={aperture1}
xa2    clk0  q_a2    flop_c flop_cb vdd aperture_slot data={aperture2}
xa3    clk0  q_a3    flop_c flop_cb vdd aperture_slot data={aperture3}
xa4    clk0  q_a4    flop_c flop_cb vdd aperture_slot data={aperture4}
xa5    clk0  q_a5    flop_c flop_cb vdd aperture_slot data={aperture5}
xa6    clk0  q_a6    flop_c flop_cb vdd aperture_slot data={aperture6}
xa7    clk0  q_a7    flop_c flop_cb vdd aperture_slot data={aperture7}
xa8    clk1  q_a8    flop_c flop_cb vdd aperture_slot data={aperture8}
xa9    clk1  q_a9    flop_c flop_cb vdd aperture_slot data={aperture9}
xa10   clk1  q_a10   flop_c flop_cb vdd aperture_slot data={aperture10}
xa11   clk1  q_a11   flop_c flop_cb vdd aperture_slot data={aperture11}
xa12   clk1  q_a12   flop_c flop_cb vdd aperture_slot data={aperture12}
xa13   clk1  q_a13   flop_c flop_cb vdd aperture_slot data={aperture13}
xa14   clk1  q_a14   flop_c flop_cb vdd aperture_slot data={aperture14}
xa15   clk1  q_a15   flop_c flop_cb vdd aperture_slot data={aperture15}
xa16   clk2  q_a16   flop_c flop_cb vdd aperture_slot data={aperture16}
xa17   clk2  q_a17   flop_c flop_cb vdd aperture_slot data={aperture17}
xa18   clk2  q_a18   flop_c flop_cb vdd aperture_slot data={aperture18}
xa19   clk2  q_a19   flop_c flop_cb vdd aperture_slot data={aperture19}
xa20   clk2  q_a20   flop_c flop_cb vdd aperture_slot data={aperture20}
xa21   clk2  q_a21   flop_c flop_cb vdd aperture_slot data={aperture21}
xa22   clk2  q_a22   flop_c flop_cb vdd aperture_slot data={aperture22}
xa23   clk2  q_a23   flop_c flop_cb vdd aperture_slot data={aperture23}
xa24   clk3  q_a24   flop_c flop_cb vdd aperture_slot data={aperture24}
xa25   clk3  q_a25   flop_c flop_cb vdd aperture_slot data={aperture25}
xa26   clk3  q_a26   flop_c flop_cb vdd aperture_slot data={aperture26}
xa27   clk3  q_a27   flop_c flop_cb vdd aperture_slot data={aperture27}
xa28   clk3  q_a28   flop_c flop_cb vdd aperture_slot data={aperture28}
xa29   clk3  q_a29   flop_c flop_cb vdd aperture_slot data={aperture29}
xa30   clk3  q_a30   flop_c flop_cb vdd aperture_slot data={aperture30}
xa31   clk3  q_a31   flop_c flop_cb vdd aperture_slot data={aperture31}
xa32   clk4  q_a32   flop_c flop_cb vdd aperture_slot data={aperture32}
xa33   clk4  q_a33   flop_c flop_cb vdd aperture_slot data={aperture33}
xa34   clk4  q_a34   flop_c flop_cb vdd aperture_slot data={aperture34}
xa35   clk4  q_a35   flop_c flop_cb vdd aperture_slot data={aperture35}
xa36   clk4  q_a36   flop_c flop_cb vdd aperture_slot data={aperture36}
xa37   clk4  q_a37   flop_c flop_cb vdd aperture_slot data={aperture37}
xa38   clk4  q_a38   flop_c flop_cb vdd aperture_slot data={aperture38}
xa39   clk4  q_a39   flop_c flop_cb vdd aperture_slot data={aperture39}
xa40   clk5  q_a40   flop_c flop_cb vdd aperture_slot data={aperture40}
xa41   clk5  q_a41   flop_c flop_cb vdd aperture_slot data={aperture41}
xa42   clk5  q_a42   flop_c flop_cb vdd aperture_slot data={aperture42}
xa43   clk5  q_a43   flop_c flop_cb vdd aperture_slot data={aperture43}
xa44   clk5  q_a44   flop_c flop_cb vdd aperture_slot data={aperture44}
xa45   clk5  q_a45   flop_c flop_cb vdd aperture_slot data={aperture45}
xa46   clk5  q_a46   flop_c flop_cb vdd aperture_slot data={aperture46}
xa47   clk5  q_a47   flop_c flop_cb vdd aperture_slot data={aperture47}
xa48   clk6  q_a48   flop_c flop_cb vdd aperture_slot data={aperture48}
xa49   clk6  q_a49   flop_c flop_cb vdd aperture_slot data={aperture49}
xa50   clk6  q_a50   flop_c flop_cb vdd aperture_slot data={aperture50}
xo0    clk6  q_o0    flop_c flop_cb vdd offset_slot   mv={offset0}
xo1    clk6  q_o1    flop_c flop_cb vdd offset_slot   mv={offset1}
xo2    clk6  q_o2    flop_c flop_cb vdd offset_slot   mv={offset2}
xo3    clk6  q_o3    flop_c flop_cb vdd offset_slot   mv={offset3}
xo4    clk6  q_o4    flop_c flop_cb vdd offset_slot   mv={offset4}
xo5    clk7  q_o5    flop_c flop_cb vdd offset_slot   mv={offset5}
xo6    clk7  q_o6    flop_c flop_cb vdd offset_slot   mv={offset6}
xo7    clk7  q_o7    flop_c flop_cb vdd offset_slot   mv={offset7}
xo8    clk7  q_o8    flop_c flop_cb vdd offset_slot   mv={offset8}
xr0    clk7  q_r0    flop_c flop_cb vdd resolve_slot  mv={resolve0}
xr1    clk7  q_r1    flop_c flop_cb vdd resolve_slot  mv={resolve1}
xr2    clk7  q_r2    flop_c flop_cb vdd resolve_slot  mv={resolve2}
xr3    clk7  q_r3    flop_c flop_cb vdd resolve_slot  mv={resolve3}
xr4    clk8  q_r4    flop_c flop_cb vdd resolve_slot  mv={resolve4}
xr5    clk8  q_r5    flop_c flop_cb vdd resolve_slot  mv={resolve5}

xfa0   clkb0  q_fa0   flop_c flop_cb vdd aperture_slot data={aperture0+fall_shift}
xfa1   clkb0  q_fa1   flop_c flop_cb vdd aperture_slot data={aperture1+fall_shift}
xfa2   clkb0  q_fa2   flop_c flop_cb vdd aperture_slot data={aperture2+fall_shift}
xfa3   clkb0  q_fa3   flop_c flop_cb vdd aperture_slot data={aperture3+fall_shift}
xfa4   clkb0  q_fa4   flop_c flop_cb vdd aperture_slot data={aperture4+fall_shift}
xfa5   clkb0  q_fa5   flop_c flop_cb vdd aperture_slot data={aperture5+fall_shift}
xfa6   clkb0  q_fa6   flop_c flop_cb vdd aperture_slot data={aperture6+fall_shift}
xfa7   clkb0  q_fa7   flop_c flop_cb vdd aperture_slot data={aperture7+fall_shift}
xfa8   clkb1  q_fa8   flop_c flop_cb vdd aperture_slot data={aperture8+fall_shift}
xfa9   clkb1  q_fa9   flop_c flop_cb vdd aperture_slot data={aperture9+fall_shift}
xfa10  clkb1  q_fa10  flop_c flop_cb vdd aperture_slot data={aperture10+fall_shift}
xfa11  clkb1  q_fa11  flop_c flop_cb vdd aperture_slot data={aperture11+fall_shift}
xfa12  clkb1  q_fa12  flop_c flop_cb vdd aperture_slot data={aperture12+fall_shift}
xfa13  clkb1  q_fa13  flop_c flop_cb vdd aperture_slot data={aperture13+fall_shift}
xfa14  clkb1  q_fa14  flop_c flop_cb vdd aperture_slot data={aperture14+fall_shift}
xfa15  clkb1  q_fa15  flop_c flop_cb vdd aperture_slot data={aperture15+fall_shift}
xfa16  clkb2  q_fa16  flop_c flop_cb vdd aperture_slot data={aperture16+fall_shift}
xfa17  clkb2  q_fa17  flop_c flop_cb vdd aperture_slot data={aperture17+fall_shift}
xfa18  clkb2  q_fa18  flop_c flop_cb vdd aperture_slot data={aperture18+fall_shift}
xfa19  clkb2  q_fa19  flop_c flop_cb vdd aperture_slot data={aperture19+fall_shift}
xfa20  clkb2  q_fa20  flop_c flop_cb vdd aperture_slot data={aperture20+fall_shift}
xfa21  clkb2  q_fa21  flop_c flop_cb vdd aperture_slot data={aperture21+fall_shift}
xfa22  clkb2  q_fa22  flop_c flop_cb vdd aperture_slot data={aperture22+fall_shift}
xfa23  clkb2  q_fa23  flop_c flop_cb vdd aperture_slot data={aperture23+fall_shift}
xfa24  clkb3  q_fa24  flop_c flop_cb vdd aperture_slot data={aperture24+fall_shift}
xfa25  clkb3  q_fa25  flop_c flop_cb vdd aperture_slot data={aperture25+fall_shift}
xfa26  clkb3  q_fa26  flop_c flop_cb vdd aperture_slot data={aperture26+fall_shift}
xfa27  clkb3  q_fa27  flop_c flop_cb vdd aperture_slot data={aperture27+fall_shift}
xfa28  clkb3  q_fa28  flop_c flop_cb vdd aperture_slot data={aperture28+fall_shift}
xfa29  clkb3  q_fa29  flop_c flop_cb vdd aperture_slot data={aperture29+fall_shift}
xfa30  clkb3  q_fa30  flop_c flop_cb vdd aperture_slot data={aperture30+fall_shift}
xfa31  clkb3  q_fa31  flop_c flop_cb vdd aperture_slot data={aperture31+fall_shift}
xfa32  clkb4  q_fa32  flop_c flop_cb vdd aperture_slot data={aperture32+fall_shift}
xfa33  clkb4  q_fa33  flop_c flop_cb vdd aperture_slot data={aperture33+fall_shift}
xfa34  clkb4  q_fa34  flop_c flop_cb vdd aperture_slot data={aperture34+fall_shift}
xfa35  clkb4  q_fa35  flop_c flop_cb vdd aperture_slot data={aperture35+fall_shift}
xfa36  clkb4  q_fa36  flop_c flop_cb vdd aperture_slot data={aperture36+fall_shift}
xfa37  clkb4  q_fa37  flop_c flop_cb vdd aperture_slot data={aperture37+fall_shift}
xfa38  clkb4  q_fa38  flop_c flop_cb vdd aperture_slot data={aperture38+fall_shift}
xfa39  clkb4  q_fa39  flop_c flop_cb vdd aperture_slot data={aperture39+fall_shift}
xfa40  clkb5  q_fa40  flop_c flop_cb vdd aperture_slot data={aperture40+fall_shift}
xfa41  clkb5  q_fa41  flop_c flop_cb vdd aperture_slot data={aperture41+fall_shift}
xfa42  clkb5  q_fa42  flop_c flop_cb vdd aperture_slot data={aperture42+fall_shift}
xfa43  clkb5  q_fa43  flop_c flop_cb vdd aperture_slot data={aperture43+fall_shift}
xfa44  clkb5  q_fa44  flop_c flop_cb vdd aperture_slot data={aperture44+fall_shift}
xfa45  clkb5  q_fa45  flop_c flop_cb vdd aperture_slot data={aperture45+fall_shift}
xfa46  clkb5  q_fa46  flop_c flop_cb vdd aperture_slot data={aperture46+fall_shift}
xfa47  clkb5  q_fa47  flop_c flop_cb vdd aperture_slot data={aperture47+fall_shift}
xfa48  clkb6  q_fa48  flop_c flop_cb vdd aperture_slot data={aperture48+fall_shift}
xfa49  clkb6  q_fa49  flop_c flop_cb vdd aperture_slot data={aperture49+fall_shift}
xfa50  clkb6  q_fa50  flop_c flop_cb vdd aperture_slot data={aperture50+fall_shift}
xfo0   clkb6  q_fo0   flop_c flop_cb vdd offset_slot   mv={offset0}
xfo1   clkb6  q_fo1   flop_c flop_cb vdd offset_slot   mv={offset1}
xfo2   clkb6  q_fo2   flop_c flop_cb vdd offset_slot   mv={offset2}
xfo3   clkb6  q_fo3   flop_c flop_cb vdd offset_slot   mv={offset3}
xfo4   clkb6  q_fo4   flop_c flop_cb vdd offset_slot   mv={offset4}
xfo5   clkb7  q_fo5   flop_c flop_cb vdd offset_slot   mv={offset5}
xfo6   clkb7  q_fo6   flop_c flop_cb vdd offset_slot   mv={offset6}
xfo7   clkb7  q_fo7   flop_c flop_cb vdd offset_slot   mv={offset7}
xfo8   clkb7  q_fo8   flop_c flop_cb vdd offset_slot   mv={offset8}
xfr0   clkb7  q_fr0   flop_c flop_cb vdd resolve_slot  mv={resolve0} shift={fall_shift}
xfr1   clkb7  q_fr1   flop_c flop_cb vdd resolve_slot  mv={resolve1} shift={fall_shift}
xfr2   clkb7  q_fr2   flop_c flop_cb vdd resolve_slot  mv={resolve2} shift={fall_shift}
xfr3   clkb7  q_fr3   flop_c flop_cb vdd resolve_slot  mv={resolve3} shift={fall_shift}
xfr4   clkb8  q_fr4   flop_c flop_cb vdd resolve_slot  mv={resolve4} shift={fall_shift}
xfr5   clkb8  q_fr5   flop_c flop_cb vdd resolve_slot  mv={resolve5} shift={fall_shift}

* ------------------------------------------------------------------------
* Run control
* ------------------------------------------------------------------------
* Trapezoidal integration at trtol=1 and a 10 ps largest step. At slow
* every figure of both edges came within 0.25 ps of the same deck at a
* 5 ps step and reltol=1e-4. Gear at a 10 ps step left the sampling
* offset 4.2 ps early on the earlier deck.

.options method=trap trtol=1 klu
.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
option numdgt=10
tran 100p $&tstop 0 10p
wrdata slicer.data v(clk0) v(clkb0) v(clk1) v(clkb1) v(clk2) v(clkb2) v(clk3) v(clkb3) v(clk4) v(clkb4) v(clk5) v(clkb5) v(clk6) v(clkb6) v(clk7) v(clkb7) v(clk8) v(clkb8)
+ v(xa0.xs.on) v(xa0.xs.op) v(xa1.xs.on) v(xa1.xs.op) v(xa2.xs.on) v(xa2.xs.op) v(xa3.xs.on) v(xa3.xs.op)
+ v(xa4.xs.on) v(xa4.xs.op) v(xa5.xs.on) v(xa5.xs.op) v(xa6.xs.on) v(xa6.xs.op) v(xa7.xs.on) v(xa7.xs.op)
+ v(xa8.xs.on) v(xa8.xs.op) v(xa9.xs.on) v(xa9.xs.op) v(xa10.xs.on) v(xa10.xs.op) v(xa11.xs.on) v(xa11.xs.op)
+ v(xa12.xs.on) v(xa12.xs.op) v(xa13.xs.on) v(xa13.xs.op) v(xa14.xs.on) v(xa14.xs.op) v(xa15.xs.on) v(xa15.xs.op)
+ v(xa16.xs.on) v(xa16.xs.op) v(xa17.xs.on) v(xa17.xs.op) v(xa18.xs.on) v(xa18.xs.op) v(xa19.xs.on) v(xa19.xs.op)
+ v(xa20.xs.on) v(xa20.xs.op) v(xa21.xs.on) v(xa21.xs.op) v(xa22.xs.on) v(xa22.xs.op) v(xa23.xs.on) v(xa23.xs.op)
+ v(xa24.xs.on) v(xa24.xs.op) v(xa25.xs.on) v(xa25.xs.op) v(xa26.xs.on) v(xa26.xs.op) v(xa27.xs.on) v(xa27.xs.op)
+ v(xa28.xs.on) v(xa28.xs.op) v(xa29.xs.on) v(xa29.xs.op) v(xa30.xs.on) v(xa30.xs.op) v(xa31.xs.on) v(xa31.xs.op)
+ v(xa32.xs.on) v(xa32.xs.op) v(xa33.xs.on) v(xa33.xs.op) v(xa34.xs.on) v(xa34.xs.op) v(xa35.xs.on) v(xa35.xs.op)
+ v(xa36.xs.on) v(xa36.xs.op) v(xa37.xs.on) v(xa37.xs.op) v(xa38.xs.on) v(xa38.xs.op) v(xa39.xs.on) v(xa39.xs.op)
+ v(xa40.xs.on) v(xa40.xs.op) v(xa41.xs.on) v(xa41.xs.op) v(xa42.xs.on) v(xa42.xs.op) v(xa43.xs.on) v(xa43.xs.op)
+ v(xa44.xs.on) v(xa44.xs.op) v(xa45.xs.on) v(xa45.xs.op) v(xa46.xs.on) v(xa46.xs.op) v(xa47.xs.on) v(xa47.xs.op)
+ v(xa48.xs.on) v(xa48.xs.op) v(xa49.xs.on) v(xa49.xs.op) v(xa50.xs.on) v(xa50.xs.op) v(xo0.xs.on) v(xo0.xs.op)
+ v(xo1.xs.on) v(xo1.xs.op) v(xo2.xs.on) v(xo2.xs.op) v(xo3.xs.on) v(xo3.xs.op) v(xo4.xs.on) v(xo4.xs.op)
+ v(xo5.xs.on) v(xo5.xs.op) v(xo6.xs.on) v(xo6.xs.op) v(xo7.xs.on) v(xo7.xs.op) v(xo8.xs.on) v(xo8.xs.op)
+ v(xr0.xs.on) v(xr0.xs.op) v(xr1.xs.on) v(xr1.xs.op) v(xr2.xs.on) v(xr2.xs.op) v(xr3.xs.on) v(xr3.xs.op)
+ v(xr4.xs.on) v(xr4.xs.op) v(xr5.xs.on) v(xr5.xs.op) v(xfa0.xs.on) v(xfa0.xs.op) v(xfa1.xs.on) v(xfa1.xs.op)
+ v(xfa2.xs.on) v(xfa2.xs.op) v(xfa3.xs.on) v(xfa3.xs.op) v(xfa4.xs.on) v(xfa4.xs.op) v(xfa5.xs.on) v(xfa5.xs.op)
+ v(xfa6.xs.on) v(xfa6.xs.op) v(xfa7.xs.on) v(xfa7.xs.op) v(xfa8.xs.on) v(xfa8.xs.op) v(xfa9.xs.on) v(xfa9.xs.op)
+ v(xfa10.xs.on) v(xfa10.xs.op) v(xfa11.xs.on) v(xfa11.xs.op) v(xfa12.xs.on) v(xfa12.xs.op) v(xfa13.xs.on) v(xfa13.xs.op)
+ v(xfa14.xs.on) v(xfa14.xs.op) v(xfa15.xs.on) v(xfa15.xs.op) v(xfa16.xs.on) v(xfa16.xs.op) v(xfa17.xs.on) v(xfa17.xs.op)
+ v(xfa18.xs.on) v(xfa18.xs.op) v(xfa19.xs.on) v(xfa19.xs.op) v(xfa20.xs.on) v(xfa20.xs.op) v(xfa21.xs.on) v(xfa21.xs.op)
+ v(xfa22.xs.on) v(xfa22.xs.op) v(xfa23.xs.on) v(xfa23.xs.op) v(xfa24.xs.on) v(xfa24.xs.op) v(xfa25.xs.on) v(xfa25.xs.op)
+ v(xfa26.xs.on) v(xfa26.xs.op) v(xfa27.xs.on) v(xfa27.xs.op) v(xfa28.xs.on) v(xfa28.xs.op) v(xfa29.xs.on) v(xfa29.xs.op)
+ v(xfa30.xs.on) v(xfa30.xs.op) v(xfa31.xs.on) v(xfa31.xs.op) v(xfa32.xs.on) v(xfa32.xs.op) v(xfa33.xs.on) v(xfa33.xs.op)
+ v(xfa34.xs.on) v(xfa34.xs.op) v(xfa35.xs.on) v(xfa35.xs.op) v(xfa36.xs.on) v(xfa36.xs.op) v(xfa37.xs.on) v(xfa37.xs.op)
+ v(xfa38.xs.on) v(xfa38.xs.op) v(xfa39.xs.on) v(xfa39.xs.op) v(xfa40.xs.on) v(xfa40.xs.op) v(xfa41.xs.on) v(xfa41.xs.op)
+ v(xfa42.xs.on) v(xfa42.xs.op) v(xfa43.xs.on) v(xfa43.xs.op) v(xfa44.xs.on) v(xfa44.xs.op) v(xfa45.xs.on) v(xfa45.xs.op)
+ v(xfa46.xs.on) v(xfa46.xs.op) v(xfa47.xs.on) v(xfa47.xs.op) v(xfa48.xs.on) v(xfa48.xs.op) v(xfa49.xs.on) v(xfa49.xs.op)
+ v(xfa50.xs.on) v(xfa50.xs.op) v(xfo0.xs.on) v(xfo0.xs.op) v(xfo1.xs.on) v(xfo1.xs.op) v(xfo2.xs.on) v(xfo2.xs.op)
+ v(xfo3.xs.on) v(xfo3.xs.op) v(xfo4.xs.on) v(xfo4.xs.op) v(xfo5.xs.on) v(xfo5.xs.op) v(xfo6.xs.on) v(xfo6.xs.op)
+ v(xfo7.xs.on) v(xfo7.xs.op) v(xfo8.xs.on) v(xfo8.xs.op) v(xfr0.xs.on) v(xfr0.xs.op) v(xfr1.xs.on) v(xfr1.xs.op)
+ v(xfr2.xs.on) v(xfr2.xs.op) v(xfr3.xs.on) v(xfr3.xs.op) v(xfr4.xs.on) v(xfr4.xs.op) v(xfr5.xs.on) v(xfr5.xs.op)
+ v(q_r5) v(q_fr5)
.endc

.end
