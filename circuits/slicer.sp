* ------------------------------------------------------------------------
* slicer.sp: StrongARM comparator with NAND SR latch
* ------------------------------------------------------------------------

.subckt slicer inp inn clk q qb vdd vss

* tail and input pair
* tail passes about 1 mA peak, so the pair keeps its current at the
* 0.57 V common mode of the slow corner
xm0   tail  clk   vss   vss  sg13_lv_nmos w=6.0u l=0.13u ng=1
* input pair resolves 20 mV at slow, about 8 fF a side
xm1   dn    inp   tail  vss  sg13_lv_nmos w=4.0u l=0.13u ng=1
xm2   dp    inn   tail  vss  sg13_lv_nmos w=4.0u l=0.13u ng=1

* regenerative pair
* NMOS pair at 0.75 of the input pair
xm3   on    op    dn    vss  sg13_lv_nmos w=3.0u l=0.13u ng=1
xm4   op    on    dp    vss  sg13_lv_nmos w=3.0u l=0.13u ng=1
* PMOS pair restores the winning side to vdd
xm5   on    op    vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xm6   op    on    vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1

* precharge
* outputs recharge well within the 500 ps low phase
xm7   on    clk   vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
xm8   op    clk   vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
* input-side nodes are cleared too, so no decision is remembered
xm9   dn    clk   vdd   vdd  sg13_lv_pmos w=0.4u l=0.13u ng=1
xm10  dp    clk   vdd   vdd  sg13_lv_pmos w=0.4u l=0.13u ng=1

* SR latch
* The on and op gates sit at the grounded end of each stack. With them at
* the top, the load on on and op followed the latch state and gave more
* than 20 mV of hysteresis.
* set pull-ups drive the demux input and 5 fF of wire
xm11  q     on    vdd   vdd  sg13_lv_pmos w=2.0u l=0.13u ng=1
xm15  qb    op    vdd   vdd  sg13_lv_pmos w=2.0u l=0.13u ng=1
* feedback pull-ups only hold, kept small to unload q and qb
xm12  q     qb    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xm16  qb    q     vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
* stacked pull-downs at the set pull-up width
xm13  q     qb    nq    vss  sg13_lv_nmos w=2.0u l=0.13u ng=1
xm14  nq    on    vss   vss  sg13_lv_nmos w=2.0u l=0.13u ng=1
xm17  qb    q     nqb   vss  sg13_lv_nmos w=2.0u l=0.13u ng=1
xm18  nqb   op    vss   vss  sg13_lv_nmos w=2.0u l=0.13u ng=1

.ends slicer
