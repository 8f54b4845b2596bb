* ------------------------------------------------------------------------
* bias.sp: constant-gm reference, starve reference and start-up
* ------------------------------------------------------------------------

.subckt bias ib_pre_dq ib_lc_dq ib_pre_dqs ib_lc_dqs ib_delay pd vdd vss

* ------------------------------------------------------------------------
* Beta-multiplier core
* ------------------------------------------------------------------------

* gm/ID 12 at 10 uA
xmn1 ngate ngate vss  vss sg13_lv_nmos w=3.05u  l=1.0u ng=1
* 4 x mn1 as four mn1 fingers, gm/ID 19
xmn2 pgate ngate nsrc vss sg13_lv_nmos w=12.2u  l=1.0u ng=4

* gm/ID 10 at 10 uA. The PMOS are half the NMOS length to keep pgate
* light, because its pole sets the settling of the core after start-up.
xmp1 ngate pgate vdd  vdd sg13_lv_pmos w=3.73u  l=0.5u ng=1
* matches mp1
xmp2 pgate pgate vdd  vdd sg13_lv_pmos w=3.73u  l=0.5u ng=1

* 9.63 kohm sets 10 uA, 5% above the table estimate
xr1  nsrc  vss   vss  rppd         w=0.5u   l=18.25u

* ------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------

* The outputs mirror a diode of their own, fed from pgate, so that their
* 30 um2 of gate stays out of the core loop. On ngate they slowed its
* settling to about 40 ns after the ramp.
* 2 x mp1, drains into a diode as mp1 does
xmp3 ngout pgate vdd  vdd sg13_lv_pmos w=7.46u  l=0.5u ng=2
* two mn1 fingers at 20 uA, the gm/ID of mn1
xmn3 ngout ngout vss  vss sg13_lv_nmos w=6.1u  l=1.0u ng=2

* Each output is two mn1 fingers for 20 uA, so the ratio tracks mn3.
xmo_ib_pre_dq  ib_pre_dq  ngout vss vss sg13_lv_nmos w=6.1u l=1.0u ng=2
xmo_ib_lc_dq   ib_lc_dq   ngout vss vss sg13_lv_nmos w=6.1u l=1.0u ng=2
xmo_ib_pre_dqs ib_pre_dqs ngout vss vss sg13_lv_nmos w=6.1u l=1.0u ng=2
xmo_ib_lc_dqs  ib_lc_dqs  ngout vss vss sg13_lv_nmos w=6.1u l=1.0u ng=2

* ------------------------------------------------------------------------
* Starve reference
* ------------------------------------------------------------------------

* A starved cell's delay at constant current falls about 12% from -20 to
* 105 °C and grows about 15% at ss and 1.14 V, while the constant-gm
* current rises 48% over temperature. ib_delay is therefore a
* threshold-referenced current, Vgs of xmt1 across xrt, which falls with
* temperature and rises with the NMOS threshold.
xmta   tx    tx    vdd   vdd  sg13_lv_pmos w=3.73u l=0.5u  ng=1  $ diode for the 8 uA of xrt, as mp1
xmtb   ty    tx    vdd   vdd  sg13_lv_pmos w=3.73u l=0.5u  ng=1  $ matches xmta, so xmt1 carries the xrt current
xmtf   tx    ty    tz    vss  sg13_lv_nmos w=2.0u  l=0.5u  ng=1  $ follower that closes the loop through xrt
* wide for weak inversion, where Vgs falls fastest with temperature
xmt1   ty    tz    vss   vss  sg13_lv_nmos w=6.0u  l=1.0u  ng=1
* 36 kohm, 8 uA at a Vgs of 0.30 V
xrt    tz    vss   vss  rppd w=0.5u l=70u

* A trickle from the constant-gm core rules out the loop's zero-current
* state, so the core's start-up starts this loop too.
xmti   ty    pgate vdd   vdd  sg13_lv_pmos w=0.3u  l=0.5u  ng=1  $ about 0.8 uA

* output, 19.5 uA at tt
xmtc   nd    tx    vdd   vdd  sg13_lv_pmos w=3.73u l=0.5u  ng=1  $ copy of the xrt current
xmtd   nd    nd    vss   vss  sg13_lv_nmos w=3.05u l=1.0u  ng=1  $ diode as mn1
xmo_ib_delay   ib_delay   nd    vss vss sg13_lv_nmos w=6.33u l=1.0u ng=2  $ 2.08 times xmtd

* ------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------

* A latch holds kick high from the supply ramp or the fall of pd until the
* outputs carry about a third of their current, then turns its own pull-up
* off, and the latch draws nothing once the core runs.
xms_arm   kickp pd    vdd   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ off in power-down
xms_hold  kick  kickb kickp vdd sg13_lv_pmos w=0.3u l=1.0u  ng=1  $ about 6 uA, so xms_sense wins near a third of the output current
xms_invn  kickb kick  vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum, drives one gate
xms_invp  kickb kick  kickq vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ minimum, drives one gate
xms_invq  kickq pd    vdd   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ off in power-down, so xmd_kickb pulls no current
* as mn3, so it sinks 20 uA once the outputs carry their current
xms_sense kick  ngout vss   vss sg13_lv_nmos w=6.1u l=1.0u  ng=2
* injects from pgate into ngate while kick is high
xms_kick  pgate kick  ngate vss sg13_lv_nmos w=0.5u l=0.5u  ng=1

* Restart after power-down. pd falling turns the inverter on as soon as it
* releases kick, so the latch used to land disarmed. For about a
* nanosecond after pd falls, two series PMOS pull kick up hard (pd low and
* pdd still high), which arms the latch and swamps pd's edge coupled onto
* kick. pdd follows pd down through a slow pull-up on pds.
xms_shot1 kickr pd    vdd   vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  $ kick to 1 V in about 0.3 ns against xms_sense off
xms_shot2 kick  pddb  kickr vdd sg13_lv_pmos w=1.0u l=0.13u ng=1  $ matches xms_shot1
xmw_slowp pds   pd    vdd   vdd sg13_lv_pmos w=0.3u l=2.0u  ng=1  $ slow rise sets the window
xmw_slown pds   pd    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ fast fall, window shut in power-down
xcw_pds   pds   vss   cap_cmim w=3u l=3u                          $ 13.5 fF, window of about 1 ns
xmw_dn    pdd   pds   vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum inverter
xmw_dp    pdd   pds   vdd   vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ twice xmw_dn
xmw_bn    pddb  pdd   vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum inverter
xmw_bp    pddb  pdd   vdd   vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ twice xmw_bn

* The weak pull-up leaves no operating point with the core off, so a run
* that starts from the operating point finds the core running. It draws
* about 0.2 uA and nothing in power-down.
xms_load  kick  pd    vdd   vdd sg13_lv_pmos w=0.3u l=8.0u  ng=1

* The supply ramp lifts kick and holds kickb down through these, so the
* latch always powers up armed.
xcs_kick  vdd   kick  cap_cmim w=3u l=3u  $ 13.5 fF, several times the gates on kick
xcs_kickb kickb vss   cap_cmim w=3u l=3u  $ 13.5 fF, matches xcs_kick

* ------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------

* pd inverter
xmi_n     pdb   pd    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi_p     pdb   pd    vdd   vdd sg13_lv_pmos w=1.0u l=0.13u ng=1

* gate clamps
xmd_ngate ngate pd    vss   vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xmd_pgate pgate pdb   vdd   vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
xmd_kick  kick  pd    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* arms the latch for the restart when pd falls
xmd_kickb kickb pd    vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmd_ngout ngout pd    vss   vss sg13_lv_nmos w=1.0u l=0.13u ng=1
xmd_tz    tz    pd    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmd_ty    ty    pd    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmd_tx    tx    pdb   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmd_nd    nd    pd    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends bias
