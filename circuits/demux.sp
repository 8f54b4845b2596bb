* ------------------------------------------------------------------------
* demux.sp: 2:8 demux of static latches with output register
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Static master-slave flip-flop, rising edge of c
* ------------------------------------------------------------------------

.subckt demux_flop d c cb q vdd vss

* master, transparent while c is low
* transmission gates at 0.4 um pass a full level in 30 ps
xm1   d     cb    m     vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xm2   d     c     m     vdd  sg13_lv_pmos w=0.4u l=0.13u ng=1
* forward inverter drives the slave gate and its own keeper
xm3   mb    m     vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xm4   mb    m     vdd   vdd  sg13_lv_pmos w=0.8u l=0.13u ng=1
* keeper only restores charge, minimum practical width
xm5   mf    mb    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xm6   mf    mb    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
* keeper gate, closed while c is high
xm7   mf    c     m     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xm8   mf    cb    m     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1

* slave, transparent while c is high
* same gates and inverters as the master
xm9   mb    c     s     vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xm10  mb    cb    s     vdd  sg13_lv_pmos w=0.4u l=0.13u ng=1
* output inverter drives the next stage and about 5 fF of wire
xm11  q     s     vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xm12  q     s     vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
* keeper as in the master
xm13  sf    q     vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xm14  sf    q     vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
xm15  sf    cb    s     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xm16  sf    c     s     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1

.ends demux_flop

* ------------------------------------------------------------------------
* Clock input stage
* ------------------------------------------------------------------------

.subckt demux_clock clk clkb load cn cp g gb vdd vss

* local clock buffers
* one inverter on each tree wire keeps clk and clkb loaded alike
xm20  cn    clk   vss   vss  sg13_lv_nmos w=1.0u l=0.13u ng=1
xm21  cn    clk   vdd   vdd  sg13_lv_pmos w=2.0u l=0.13u ng=1
xm22  cp    clkb  vss   vss  sg13_lv_nmos w=1.0u l=0.13u ng=1
xm23  cp    clkb  vdd   vdd  sg13_lv_pmos w=2.0u l=0.13u ng=1
cwc1  cn    vss   4f
cwc2  cp    vss   4f

* register clock gate
* load changes only after falling edges, while cp is low, so the plain
* nand gate gives a clean pulse without a latch.
xm24  gb    cp    gn    vss  sg13_lv_nmos w=2.0u l=0.13u ng=1
xm25  gn    load  vss   vss  sg13_lv_nmos w=2.0u l=0.13u ng=1
xm26  gb    cp    vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1
xm27  gb    load  vdd   vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1
xm28  g     gb    vss   vss  sg13_lv_nmos w=1.0u l=0.13u ng=1
xm29  g     gb    vdd   vdd  sg13_lv_pmos w=2.0u l=0.13u ng=1
cwc3  g     vss   4f
cwc4  gb    vss   4f

.ends demux_clock

* ------------------------------------------------------------------------
* Demux
* ------------------------------------------------------------------------

.subckt demux d_rise d_fall clk clkb load q7 q6 q5 q4 q3 q2 q1 q0 vdd vss

xclock clk clkb load cn cp g gb vdd vss demux_clock

* even bits, shifted on falling edges
xr0   d_rise  cn  cp  r0  vdd vss  demux_flop
xr1   r0      cn  cp  r1  vdd vss  demux_flop
xr2   r1      cn  cp  r2  vdd vss  demux_flop
xr3   r2      cn  cp  r3  vdd vss  demux_flop

* odd bits, shifted on falling edges
* The falling edge that samples d_fall is also the one that changes it.
* Hold relies on the slicer clk-to-q (above 100 ps) against one local
* inverter delay.
xf0   d_fall  cn  cp  f0  vdd vss  demux_flop
xf1   f0      cn  cp  f1  vdd vss  demux_flop
xf2   f1      cn  cp  f2  vdd vss  demux_flop

* output register, rising edge while load is high
xq7   d_fall  g   gb  q7  vdd vss  demux_flop
xq6   r0      g   gb  q6  vdd vss  demux_flop
xq5   f0      g   gb  q5  vdd vss  demux_flop
xq4   r1      g   gb  q4  vdd vss  demux_flop
xq3   f1      g   gb  q3  vdd vss  demux_flop
xq2   r2      g   gb  q2  vdd vss  demux_flop
xq1   f2      g   gb  q1  vdd vss  demux_flop
xq0   r3      g   gb  q0  vdd vss  demux_flop

.ends demux
