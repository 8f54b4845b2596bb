* ------------------------------------------------------------------------
* divider.sp: word-load and rck divider with first-edge mask
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Static master-slave flip-flop with reset, rising edge of c
* ------------------------------------------------------------------------

.subckt divider_flop d c cb rn rst q qb vdd vss

* master, transparent while c is low
xm1   d     cb    m     vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xm2   d     c     m     vdd  sg13_lv_pmos w=0.4u l=0.13u ng=1
* mb = nand(m, rn), high while reset
xm3   mb    m     mn    vss  sg13_lv_nmos w=0.8u l=0.13u ng=1
xm4   mn    rn    vss   vss  sg13_lv_nmos w=0.8u l=0.13u ng=1
xm5   mb    m     vdd   vdd  sg13_lv_pmos w=0.8u l=0.13u ng=1
xm6   mb    rn    vdd   vdd  sg13_lv_pmos w=0.8u l=0.13u ng=1
* keeper
xm7   mf    mb    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xm8   mf    mb    vdd   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1
xm9   mf    c     m     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xm10  mf    cb    m     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1

* slave, transparent while c is high
xm11  mb    c     s     vss  sg13_lv_nmos w=0.4u l=0.13u ng=1
xm12  mb    cb    s     vdd  sg13_lv_pmos w=0.4u l=0.13u ng=1
* q = nor(s, rst), low while reset
xm13  q     s     vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xm14  q     rst   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xm15  q     s     qp    vdd  sg13_lv_pmos w=1.6u l=0.13u ng=1
xm16  qp    rst   vdd   vdd  sg13_lv_pmos w=1.6u l=0.13u ng=1
* keeper, its output doubles as qb
xm17  qb    q     vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xm18  qb    q     vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xm19  qb    cb    s     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1
xm20  qb    c     s     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1

.ends divider_flop

* ------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------

.subckt divider clk clkb open tgl load rck vdd vss

* local clock buffers
* five flops on each phase, about 12 fF, sized for the load path
xm30  cn    clk   vss   vss  sg13_lv_nmos w=1.0u l=0.13u ng=1
xm31  cn    clk   vdd   vdd  sg13_lv_pmos w=2.0u l=0.13u ng=1
xm32  cp    clkb  vss   vss  sg13_lv_nmos w=1.0u l=0.13u ng=1
xm33  cp    clkb  vdd   vdd  sg13_lv_pmos w=2.0u l=0.13u ng=1

* late copy of open
* open reaches the divider at once, while the last strobe edges of a burst
* still take up to 1.8 ns (starve 15 at slow) to come through the delay
* line and tree. The reset therefore waits for an RC delay after open
* falls (2.2 ns at typical, 2.8 ns at slow), and open itself releases it
* when the gate opens again. The gate must stay closed for longer than
* that delay, or the divider is not reset between bursts.
xm70  charge    open     vdd     vdd  sg13_lv_pmos w=2.0u l=0.13u ng=1       $ about 1 kohm, small beside xr1
xr1   charge    closing  vss     rppd     w=0.5u l=26u                       $ 14 kohm, with xc1 sets the reset delay
xc1   closing   vss      cap_cmim w=10u l=10u                                $ 150 fF, RC near 2 ns
xm71  closing   open     vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1       $ empties xc1 within 0.5 ns of open rising
xm72  open_late closing  vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1       $ minimum, limits current on the slow ramp
xm73  open_late closing  vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1       $ twice xm72 for a mid-supply threshold

* reset, rst = not (open or open_late)
xm34  rst   open       vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1         $ releases the reset about 100 ps after open rises
xm74  rst   open_late  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1         $ matches xm34
xm35  rstp  open       vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1         $ stacked pull-up, assertion is not timed
xm75  rst   open_late  rstp  vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1         $ stacked pull-up, late input next to the output
xm36  rn    rst        vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1         $ reset changes only between bursts
xm37  rn    rst        vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1         $ twice xm36

* two-bit Johnson counter on falling edges
xa    bb    cn  cp  rn  rst  a   ab   vdd vss  divider_flop
xb    a     cn  cp  rn  rst  b   bb   vdd vss  divider_flop

* first-edge mask
* mask is set on the fourth falling edge and holds until reset, so the
* word-load and rck pulses of edge 1 never leave the divider
xm38  armb  ab    an    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xm39  an    b     vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xm40  armb  ab    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xm41  armb  b     vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xm42  mask_d  maskb  mdn  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xm43  mdn     armb   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xm44  mask_d  maskb  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xm45  mask_d  armb   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1
xmask mask_d  cn  cp  rn  rst  mask  maskb  vdd vss  divider_flop

* preamble mode
* tgl is a static register bit, 1 for the toggling read preamble, whose two
* extra rising edges move every load and rck two strobe edges later. The
* counter's outputs are swapped into the decoders by transmission gates,
* so both modes decode from the same counter and mask.
xm80  tglb   tgl     vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1         $ static select, minimum
xm81  tglb   tgl     vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1         $ twice xm80
xm82  sel_a  tglb    ab    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1         $ ab in static mode
xm83  sel_a  tgl     ab    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1         $ full-swing pass
xm84  sel_a  tgl     a     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1         $ a in toggling mode
xm85  sel_a  tglb    a     vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1         $ full-swing pass
xm86  sel_b  tglb    b     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1         $ b in static mode
xm87  sel_b  tgl     b     vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1         $ full-swing pass
xm88  sel_b  tgl     bb    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1         $ bb in toggling mode
xm89  sel_b  tglb    bb    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1         $ full-swing pass
xm90  sel_r  tglb    bb    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1         $ bb in static mode
xm91  sel_r  tgl     bb    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1         $ full-swing pass
xm92  sel_r  tgl     b     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1         $ b in toggling mode
xm93  sel_r  tglb    b     vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1         $ full-swing pass

* word load, high from falling edge 4k to 4k+1 (static) or 4k+2 to 4k+3
* (toggling), k at least 1
* The next state is decoded a half period ahead and registered, so load
* leaves a flop and one buffer pair after the falling edge. Decoding after
* the edge was too slow to set up the demux clock gate at slow.
xm46  ldb_d  mask_d  l1    vss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xm47  l1     sel_b   l2    vss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xm48  l2     sel_a   vss   vss  sg13_lv_nmos w=1.5u l=0.13u ng=1
xm49  ldb_d  mask_d  vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xm50  ldb_d  sel_b   vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xm51  ldb_d  sel_a   vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xm60  ld_d   ldb_d   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xm61  ld_d   ldb_d   vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xload ld_d   cn  cp  rn  rst  ld  ldb  vdd vss  divider_flop
* buffer pair into eight demux gates and the byte wire, about 80 fF
xm62  ldn    ld      vss   vss  sg13_lv_nmos w=1.0u l=0.13u ng=1
xm63  ldn    ld      vdd   vdd  sg13_lv_pmos w=2.0u l=0.13u ng=1
xm52  load   ldn     vss   vss  sg13_lv_nmos w=3.0u l=0.13u ng=1
xm53  load   ldn     vdd   vdd  sg13_lv_pmos w=6.0u l=0.13u ng=1

* rck, high from falling edge 4k+1 to 4k+3 (static) or 4k+3 to 4k+5
* (toggling)
* The registered mask gates it, because in the toggling mode the counter
* passes the rck state once before the mask is set.
xm54  rkb_d  mask    r1    vss  sg13_lv_nmos w=1.0u l=0.13u ng=1
xm55  r1     sel_r   vss   vss  sg13_lv_nmos w=1.0u l=0.13u ng=1
xm56  rkb_d  mask    vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xm57  rkb_d  sel_r   vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xm64  rk_d   rkb_d   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xm65  rk_d   rkb_d   vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xrck  rk_d   cn  cp  rn  rst  rk  rkb  vdd vss  divider_flop
* buffer pair into the logic clock input and its wire, about 40 fF
xm66  rkn    rk      vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
xm67  rkn    rk      vdd   vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1
xm58  rck    rkn     vss   vss  sg13_lv_nmos w=2.0u l=0.13u ng=1
xm59  rck    rkn     vdd   vdd  sg13_lv_pmos w=4.0u l=0.13u ng=1

.ends divider
