* ------------------------------------------------------------------------
* dqs_delay.sp: thermometer current-starved strobe delay with dcd trim
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Starve cell
* ------------------------------------------------------------------------
* A starved cell adds the same delay to both edges, so the line steps in
* equal increments. t high starves the cell, tb is its complement. The
* sink and source are sized apart so that a starved rising output and a
* starved falling output take the same time.

.subckt dqs_delay_cell a y t tb pbias nbias vdd vss
xmcn   y     a      sn     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ signal inverter, about 38 ps into the next cell when bypassed
xmcp   y     a      sp     vdd  sg13_lv_pmos w=1.0u  l=0.13u ng=1  $ twice xmcn for equal edges
xmbn   sn    tb     vss    vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ bypass, three times xmcn so the stack costs little
xmbp   sp    t      vdd    vdd  sg13_lv_pmos w=3.0u  l=0.13u ng=2  $ bypass, three times xmcp
xmsn   sn    nbias  vss    vss  sg13_lv_nmos w=2.0u  l=0.5u  ng=1  $ starve sink, 0.83 of a quarter of xmrn for a 42 ps step
xmsp   sp    pbias  vdd    vdd  sg13_lv_pmos w=3.5u  l=0.5u  ng=1  $ starve source, 0.24 of a quarter of xmrq, matches the sink step
.ends dqs_delay_cell

* ------------------------------------------------------------------------
* First starve cell
* ------------------------------------------------------------------------
* Every starved cell but the first is driven by a starved cell, whose slow
* edge narrows the gap between its own starved and bypassed delay. The
* first step came out about 12 ps above the others, so the first cell has
* wider starve devices.

.subckt dqs_delay_first a y t tb pbias nbias vdd vss
xmqn   y     a      sn     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xmcn
xmqp   y     a      sp     vdd  sg13_lv_pmos w=1.0u  l=0.13u ng=1  $ as xmcp
xmpn   sn    tb     vss    vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ as xmbn
xmpp   sp    t      vdd    vdd  sg13_lv_pmos w=3.0u  l=0.13u ng=2  $ as xmbp
xmtn   sn    nbias  vss    vss  sg13_lv_nmos w=2.3u  l=0.5u  ng=1  $ 1.15 times xmsn
xmtp   sp    pbias  vdd    vdd  sg13_lv_pmos w=4.0u  l=0.5u  ng=1  $ 1.15 times xmsp
.ends dqs_delay_first

* ------------------------------------------------------------------------
* Fixed cell
* ------------------------------------------------------------------------
* A starve cell held bypassed, without its starve devices. Four ahead of
* the starve cells give the first one the input edge of the others, and two
* behind give the last one the load of the others. Their delay is part of
* the CMOS delay that the strobe path needs to track the deskew.

.subckt dqs_delay_fixed a y vdd vss
xmfn   y     a      fn     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xmcn
xmfp   y     a      fp     vdd  sg13_lv_pmos w=1.0u  l=0.13u ng=1  $ as xmcp
xmfbn  fn    vdd    vss    vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ as xmbn, always on
xmfbp  fp    vss    vdd    vdd  sg13_lv_pmos w=3.0u  l=0.13u ng=2  $ as xmbp, always on
.ends dqs_delay_fixed

* ------------------------------------------------------------------------
* Decoder gates
* ------------------------------------------------------------------------

.subckt dqs_delay_inv a y vdd vss
xmin   y     a      vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ static code, minimum
xmip   y     a      vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ static code, drives two bypass gates
.ends dqs_delay_inv

.subckt dqs_delay_nand2 a b y vdd vss
xmnan1 y     a      nanda  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ static code, minimum
xmnan2 nanda b      vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ static code, minimum
xmnap1 y     a      vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ static code, minimum
xmnap2 y     b      vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ static code, minimum
.ends dqs_delay_nand2

.subckt dqs_delay_nor2 a b y vdd vss
xmnon1 y     a      vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ static code, minimum
xmnon2 y     b      vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ static code, minimum
xmnop1 y     a      nora   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ static code, stacked
xmnop2 nora  b      vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ static code, stacked
.ends dqs_delay_nor2

* y = not (a or (b and c))
.subckt dqs_delay_aoi21 a b c y vdd vss
xmaon1 y     a      vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ static code, minimum
xmaon2 y     b      aoia   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ static code, minimum
xmaon3 aoia  c      vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ static code, minimum
xmaop1 aoib  a      vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ static code, stacked
xmaop2 y     b      aoib   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ static code, stacked
xmaop3 y     c      aoib   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ static code, stacked
.ends dqs_delay_aoi21

* ------------------------------------------------------------------------
* Delay line
* ------------------------------------------------------------------------

.subckt dqs_delay in inb starve3 starve2 starve1 starve0 dcd2 dcd1 dcd0 out outb ibias vdd vss

* starve reference
* The 20 uA from the bias block is copied into separate sink and source
* diodes at 160 uA and 480 uA, so that the 30 starve gates on each node
* settle within a few ns of the bias after start-up and recover quickly
* from the first strobe edges of a burst, whose starved drains leave their
* idle levels and pull both gates through their overlap. At a quarter of
* these currents the bias took about 2.5 ns to recover, which moved the
* first data edges after the toggling preamble by 5 ps at slow. The source
* diode carries more because the starve PMOS gates are the larger load.
xmrp   ibias  ibias  vdd    vdd  sg13_lv_pmos w=2.4u  l=0.5u  ng=1  $ diode at gm/ID 6 for the 20 uA sunk by the bias block
xmrm   nbias  ibias  vdd    vdd  sg13_lv_pmos w=19.2u l=0.5u  ng=8  $ eight xmrp, 160 uA into the sink diode
xmrn   nbias  nbias  vss    vss  sg13_lv_nmos w=9.6u  l=0.5u  ng=4  $ sink diode at gm/ID 8, sets the starve sink gate
xmrk   pbias  nbias  vss    vss  sg13_lv_nmos w=28.8u l=0.5u  ng=12 $ three xmrn, 480 uA into the source diode
xmrq   pbias  pbias  vdd    vdd  sg13_lv_pmos w=57.6u l=0.5u  ng=24 $ source diode, three times xmrm
xcbp   pbias  vdd    cap_cmim w=8u l=8u  $ 96 fF, holds pbias against the kick of 30 starve gates
xcbn   nbias  vss    cap_cmim w=8u l=8u  $ 96 fF, holds nbias against the kick of 30 starve gates

* code predecode
xd3    starve3 s3b vdd vss dqs_delay_inv
xd1    starve1 s1b vdd vss dqs_delay_inv
xdo32  starve3 starve2 no32 vdd vss dqs_delay_nor2
xdo32b no32 or32 vdd vss dqs_delay_inv
xda32  starve3 starve2 na32 vdd vss dqs_delay_nand2
xda32b na32 and32 vdd vss dqs_delay_inv
xdo10  starve1 starve0 no10 vdd vss dqs_delay_nor2
xdo10b no10 or10 vdd vss dqs_delay_inv
xda10  starve1 starve0 na10 vdd vss dqs_delay_nand2
xda10b na10 and10 vdd vss dqs_delay_inv

* thermometer, t(k) is high when the code is above k
xt0    or32 or10 tb0 vdd vss dqs_delay_nor2
xt1    or32 starve1 tb1 vdd vss dqs_delay_nor2
xt2    or32 and10 tb2 vdd vss dqs_delay_nor2
xt4    starve3 or32 or10 tb4 vdd vss dqs_delay_aoi21
xt5    starve3 or32 starve1 tb5 vdd vss dqs_delay_aoi21
xt6    starve3 or32 and10 tb6 vdd vss dqs_delay_aoi21
xt8    and32 starve3 or10 tb8 vdd vss dqs_delay_aoi21
xt9    and32 starve3 starve1 tb9 vdd vss dqs_delay_aoi21
xt10   and32 starve3 and10 tb10 vdd vss dqs_delay_aoi21
xt12   and32 or10 tb12 vdd vss dqs_delay_nand2
xt13   and32 starve1 tb13 vdd vss dqs_delay_nand2
xt14   and32 and10 tb14 vdd vss dqs_delay_nand2
xi0    tb0 t0 vdd vss dqs_delay_inv
xi1    tb1 t1 vdd vss dqs_delay_inv
xi2    tb2 t2 vdd vss dqs_delay_inv
xi4    tb4 t4 vdd vss dqs_delay_inv
xi5    tb5 t5 vdd vss dqs_delay_inv
xi6    tb6 t6 vdd vss dqs_delay_inv
xi8    tb8 t8 vdd vss dqs_delay_inv
xi9    tb9 t9 vdd vss dqs_delay_inv
xi10   tb10 t10 vdd vss dqs_delay_inv
xi12   tb12 t12 vdd vss dqs_delay_inv
xi13   tb13 t13 vdd vss dqs_delay_inv
xi14   tb14 t14 vdd vss dqs_delay_inv

* trim code complements
xdc2   dcd2 dcd2b vdd vss dqs_delay_inv
xdc1   dcd1 dcd1b vdd vss dqs_delay_inv
xdc0   dcd0 dcd0b vdd vss dqs_delay_inv

* true leg, in to out through 22 inversions
xfa0   in fa1 vdd vss dqs_delay_fixed
xfa1   fa1 fa2 vdd vss dqs_delay_fixed
xfa2   fa2 fa3 vdd vss dqs_delay_fixed
xfa3   fa3 a0 vdd vss dqs_delay_fixed
xa0    a0  a1  t0      tb0  pbias nbias vdd vss dqs_delay_first
xa1    a1  a2  t1      tb1  pbias nbias vdd vss dqs_delay_cell
xa2    a2  a3  t2      tb2  pbias nbias vdd vss dqs_delay_cell
xa3    a3  a4  or32    no32 pbias nbias vdd vss dqs_delay_cell
xa4    a4  a5  t4      tb4  pbias nbias vdd vss dqs_delay_cell
xa5    a5  a6  t5      tb5  pbias nbias vdd vss dqs_delay_cell
xa6    a6  a7  t6      tb6  pbias nbias vdd vss dqs_delay_cell
xa7    a7  a8  starve3 s3b  pbias nbias vdd vss dqs_delay_cell
xa8    a8  a9  t8      tb8  pbias nbias vdd vss dqs_delay_cell
xa9    a9  a10 t9      tb9  pbias nbias vdd vss dqs_delay_cell
xa10   a10 a11 t10     tb10 pbias nbias vdd vss dqs_delay_cell
xa11   a11 a12 and32   na32 pbias nbias vdd vss dqs_delay_cell
xa12   a12 a13 t12     tb12 pbias nbias vdd vss dqs_delay_cell
xa13   a13 a14 t13     tb13 pbias nbias vdd vss dqs_delay_cell
xa14   a14 a15 t14     tb14 pbias nbias vdd vss dqs_delay_cell

* complement leg, inb to outb
xfb0   inb fb1 vdd vss dqs_delay_fixed
xfb1   fb1 fb2 vdd vss dqs_delay_fixed
xfb2   fb2 fb3 vdd vss dqs_delay_fixed
xfb3   fb3 b0 vdd vss dqs_delay_fixed
xb0    b0  b1  t0      tb0  pbias nbias vdd vss dqs_delay_first
xb1    b1  b2  t1      tb1  pbias nbias vdd vss dqs_delay_cell
xb2    b2  b3  t2      tb2  pbias nbias vdd vss dqs_delay_cell
xb3    b3  b4  or32    no32 pbias nbias vdd vss dqs_delay_cell
xb4    b4  b5  t4      tb4  pbias nbias vdd vss dqs_delay_cell
xb5    b5  b6  t5      tb5  pbias nbias vdd vss dqs_delay_cell
xb6    b6  b7  t6      tb6  pbias nbias vdd vss dqs_delay_cell
xb7    b7  b8  starve3 s3b  pbias nbias vdd vss dqs_delay_cell
xb8    b8  b9  t8      tb8  pbias nbias vdd vss dqs_delay_cell
xb9    b9  b10 t9      tb9  pbias nbias vdd vss dqs_delay_cell
xb10   b10 b11 t10     tb10 pbias nbias vdd vss dqs_delay_cell
xb11   b11 b12 and32   na32 pbias nbias vdd vss dqs_delay_cell
xb12   b12 b13 t12     tb12 pbias nbias vdd vss dqs_delay_cell
xb13   b13 b14 t13     tb13 pbias nbias vdd vss dqs_delay_cell
xb14   b14 b15 t14     tb14 pbias nbias vdd vss dqs_delay_cell

* two fixed cells load the last starve cell as the others are loaded
xea0   a15 ea1 vdd vss dqs_delay_fixed
xea1   ea1 a16 vdd vss dqs_delay_fixed
xeb0   b15 eb1 vdd vss dqs_delay_fixed
xeb1   eb1 b16 vdd vss dqs_delay_fixed

* output stage and dcd trim, true leg
* The trim legs strengthen the pull-up and weaken the pull-down of out as
* dcd rises, which lengthens its high time. Code 3 or 4 is the centre.
xmtan  out    a16    vss    vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1  $ base pull-down, drives the tree input
xmtap  out    a16    vdd    vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1  $ base pull-up, twice xmtan
xmtan2 out    a16    tan2   vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ dcd2 leg, weight 4
xmtas2 tan2   dcd2b  vss    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ on while dcd2 is low
xmtan1 out    a16    tan1   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ dcd1 leg, weight 2
xmtas1 tan1   dcd1b  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ on while dcd1 is low
xmtan0 out    a16    tan0   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ dcd0 leg, weight 1
xmtas0 tan0   dcd0b  vss    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ on while dcd0 is low
xmtap2 out    a16    tap2   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ dcd2 leg, weight 4
xmtaq2 tap2   dcd2b  vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ on while dcd2 is high
xmtap1 out    a16    tap1   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ dcd1 leg, weight 2
xmtaq1 tap1   dcd1b  vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ on while dcd1 is high
xmtap0 out    a16    tap0   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ dcd0 leg, weight 1
xmtaq0 tap0   dcd0b  vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ on while dcd0 is high

* output stage and dcd trim, complement leg switched by the true code
xmtbn  outb   b16    vss    vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1  $ matches xmtan
xmtbp  outb   b16    vdd    vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1  $ matches xmtap
xmtbn2 outb   b16    tbn2   vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ matches xmtan2
xmtbs2 tbn2   dcd2   vss    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ on while dcd2 is high
xmtbn1 outb   b16    tbn1   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ matches xmtan1
xmtbs1 tbn1   dcd1   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ on while dcd1 is high
xmtbn0 outb   b16    tbn0   vss  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ matches xmtan0
xmtbs0 tbn0   dcd0   vss    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ on while dcd0 is high
xmtbp2 outb   b16    tbp2   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ matches xmtap2
xmtbq2 tbp2   dcd2   vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ on while dcd2 is low
xmtbp1 outb   b16    tbp1   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ matches xmtap1
xmtbq1 tbp1   dcd1   vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ on while dcd1 is low
xmtbp0 outb   b16    tbp0   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ matches xmtap0
xmtbq0 tbp0   dcd0   vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ on while dcd0 is low

.ends dqs_delay
