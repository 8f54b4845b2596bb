* ------------------------------------------------------------------------
* dqs_tree.sp: strobe buffers to the byte clock loads
* ------------------------------------------------------------------------

.subckt dqs_tree in inb clk clkb vdd vss

* true chain
xm1n   c1     in     vss    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ first stage, light load on the delay line
xm1p   c1     in     vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ twice xm1n for equal edges
xm2n   c2     c1     vss    vss  sg13_lv_nmos w=1.8u  l=0.13u ng=1  $ fanout 3
xm2p   c2     c1     vdd    vdd  sg13_lv_pmos w=3.6u  l=0.13u ng=2  $ twice xm2n
xm3n   c3     c2     vss    vss  sg13_lv_nmos w=5.4u  l=0.13u ng=2  $ fanout 3
xm3p   c3     c2     vdd    vdd  sg13_lv_pmos w=10.8u l=0.13u ng=4  $ twice xm3n
xm4n   clk    c3     vss    vss  sg13_lv_nmos w=16u   l=0.13u ng=8  $ fanout 3 into about 330 fF, edges near 40 ps
xm4p   clk    c3     vdd    vdd  sg13_lv_pmos w=32u   l=0.13u ng=16 $ twice xm4n

* complement chain
xm1nb  c1b    inb    vss    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ matches xm1n
xm1pb  c1b    inb    vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ matches xm1p
xm2nb  c2b    c1b    vss    vss  sg13_lv_nmos w=1.8u  l=0.13u ng=1  $ matches xm2n
xm2pb  c2b    c1b    vdd    vdd  sg13_lv_pmos w=3.6u  l=0.13u ng=2  $ matches xm2p
xm3nb  c3b    c2b    vss    vss  sg13_lv_nmos w=5.4u  l=0.13u ng=2  $ matches xm3n
xm3pb  c3b    c2b    vdd    vdd  sg13_lv_pmos w=10.8u l=0.13u ng=4  $ matches xm3p
xm4nb  clkb   c3b    vss    vss  sg13_lv_nmos w=16u   l=0.13u ng=8  $ matches xm4n
xm4pb  clkb   c3b    vdd    vdd  sg13_lv_pmos w=32u   l=0.13u ng=16 $ matches xm4p

* crossing alignment
* Weak cross-coupled inverters between c2 and c2b pull the two chains to
* one crossing point. They are a third of the stage drive to avoid slowing it.
xmx1n  c2b    c2     vss    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ a third of xm2n
xmx1p  c2b    c2     vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ a third of xm2p
xmx2n  c2     c2b    vss    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ matches xmx1n
xmx2p  c2     c2b    vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ matches xmx1p

* clock wires across the byte
cwclk  clk    vss    120f  $ 600 um of clock wire at 0.2 fF/um across eight bits
cwclkb clkb   vss    120f  $ matches cwclk

.ends dqs_tree
