* ------------------------------------------------------------------------
* bias.sp: constant-gm current reference with start-up
* ------------------------------------------------------------------------

.subckt bias ib_pre_dq ib_lc_dq ib_pre_dqs ib_lc_dqs ib_delay pd vdd vss

* ------------------------------------------------------------------------
* Beta-multiplier core
* ------------------------------------------------------------------------

* gm/ID 12 at 10 uA
xmn1 ngate ngate vss  vss sg13_lv_nmos w=3.05u  l=1.0u ng=1
* 4 x mn1 as four mn1 fingers, gm/ID 19
xmn2 pgate ngate nsrc vss sg13_lv_nmos w=12.2u  l=1.0u ng=4

* gm/ID 10 at 10 uA
xmp1 ngate pgate vdd  vdd sg13_lv_pmos w=7.13u  l=1.0u ng=1
* matches mp1
xmp2 pgate pgate vdd  vdd sg13_lv_pmos w=7.13u  l=1.0u ng=1

* 9.63 kohm sets 10 uA, 5% above the table estimate
xr1  nsrc  vss   vss  rppd         w=0.5u   l=18.25u

* ------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------

* Each output is two mn1 fingers for 20 uA, so the 2:1 ratio tracks mn1.
xmo_ib_pre_dq  ib_pre_dq  ngate vss vss sg13_lv_nmos w=6.1u l=1.0u ng=2
xmo_ib_lc_dq   ib_lc_dq   ngate vss vss sg13_lv_nmos w=6.1u l=1.0u ng=2
xmo_ib_pre_dqs ib_pre_dqs ngate vss vss sg13_lv_nmos w=6.1u l=1.0u ng=2
xmo_ib_lc_dqs  ib_lc_dqs  ngate vss vss sg13_lv_nmos w=6.1u l=1.0u ng=2
xmo_ib_delay   ib_delay   ngate vss vss sg13_lv_nmos w=6.1u l=1.0u ng=2

* ------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------

* The pull-up is long and narrow so that it draws about 0.2 uA while the
* core runs. Its gate is pd, so it draws nothing in power-down.
xms_load  kick  pd    vdd   vdd sg13_lv_pmos w=0.3u l=8.0u ng=1
* pulls kick low once ngate rises
xms_sense kick  ngate vss   vss sg13_lv_nmos w=1.0u l=0.5u ng=1
* injects from pgate into ngate while kick is high
xms_kick  pgate kick  ngate vss sg13_lv_nmos w=0.5u l=0.5u ng=1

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

.ends bias
