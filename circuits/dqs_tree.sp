* ------------------------------------------------------------------------
* dqs_tree.sp: strobe buffers to the byte clock loads
* ------------------------------------------------------------------------

.subckt dqs_tree in inb clk clkb vdd vss

* true chain, three inversions from inb
* Every stage is twice the delay-optimal width, because the slicer's
* aperture at slow follows the clock edge at its pins (94 ps with 99 ps
* edges, 71 ps with 58 ps edges). Doubling the last two stages alone gave
* the same edge but a 17 ps longer strobe path at tt.
xm1n   c1     inb    vss    vss  sg13_lv_nmos w=2.0u  l=0.13u ng=1  $ first stage, 9 fF on the delay line output
xm1p   c1     inb    vdd    vdd  sg13_lv_pmos w=4.0u  l=0.13u ng=2  $ twice xm1n for equal edges
xm2n   c2     c1     vss    vss  sg13_lv_nmos w=7.4u  l=0.13u ng=4  $ fanout 3.7
xm2p   c2     c1     vdd    vdd  sg13_lv_pmos w=14.8u l=0.13u ng=8  $ twice xm2n
xm3n   clk    c2     vss    vss  sg13_lv_nmos w=26.8u l=0.13u ng=14 $ fanout 3.7 into the byte load
xm3p   clk    c2     vdd    vdd  sg13_lv_pmos w=53.6u l=0.13u ng=28 $ twice xm3n

* complement chain, three inversions from in
xm1nb  c1b    in     vss    vss  sg13_lv_nmos w=2.0u  l=0.13u ng=1  $ matches xm1n
xm1pb  c1b    in     vdd    vdd  sg13_lv_pmos w=4.0u  l=0.13u ng=2  $ matches xm1p
xm2nb  c2b    c1b    vss    vss  sg13_lv_nmos w=7.4u  l=0.13u ng=4  $ matches xm2n
xm2pb  c2b    c1b    vdd    vdd  sg13_lv_pmos w=14.8u l=0.13u ng=8  $ matches xm2p
xm3nb  clkb   c2b    vss    vss  sg13_lv_nmos w=26.8u l=0.13u ng=14 $ matches xm3n
xm3pb  clkb   c2b    vdd    vdd  sg13_lv_pmos w=53.6u l=0.13u ng=28 $ matches xm3p

* crossing alignment
* Weak cross-coupled inverters between c2 and c2b pull the two chains to
* one crossing point. They are a third of the stage to avoid slowing it.
xmx1n  c2b    c2     vss    vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1  $ a third of the delay-optimal xm2n
xmx1p  c2b    c2     vdd    vdd  sg13_lv_pmos w=2.4u  l=0.13u ng=1  $ twice xmx1n
xmx2n  c2     c2b    vss    vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1  $ matches xmx1n
xmx2p  c2     c2b    vdd    vdd  sg13_lv_pmos w=2.4u  l=0.13u ng=1  $ matches xmx1p

* clock wires across the byte
cwclk  clk    vss    120f  $ 600 um of clock wire at 0.2 fF/um across eight bits
cwclkb clkb   vss    120f  $ matches cwclk

.ends dqs_tree
