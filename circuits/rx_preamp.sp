* ------------------------------------------------------------------------
* rx_preamp.sp: PMOS-input preamp with folded active inductors
* ------------------------------------------------------------------------

.subckt rx_preamp inp inn outp outn ibias vdd vss

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------

* current mirror
* gm/ID 8 for the 20 uA unit
xmb    ibias ibias vdd vdd sg13_lv_pmos w=4.45e-6 l=0.5e-6 ng=1
* one unit into each load replica
xmpra  vbga  ibias vdd vdd sg13_lv_pmos w=4.45e-6 l=0.5e-6 ng=1
xmprb  vbgb  ibias vdd vdd sg13_lv_pmos w=4.45e-6 l=0.5e-6 ng=1
* one unit into the sink diode
xmpn   vbn   ibias vdd vdd sg13_lv_pmos w=4.45e-6 l=0.5e-6 ng=1

* sink diode
* gm/ID 8 at 20 uA, low vdsat
xmnd   vbn   vbn   vss vss sg13_lv_nmos w=2.2e-6 l=1e-6 ng=1

* load replicas
* Each replica sets its stage's output common mode to 20 uA times its rppd
* (0.22 V and 0.3 V), so the level tracks the bias current and the sheet.
* gm/ID 5 at 20 uA, sets the inductor density
xmara  vbga  vbga  cma vss sg13_lv_nmos w=0.8e-6 l=1e-6 ng=1
xmarb  vbgb  vbgb  cmb vss sg13_lv_nmos w=0.8e-6 l=1e-6 ng=1
* 11 kohm and 15 kohm
xrcma  cma   vss   vss rppd w=0.5e-6 l=21.3e-6
xrcmb  cmb   vss   vss rppd w=0.5e-6 l=28.6e-6
* 96 fF, holds the gate bias under common-mode steps
xcbga  vbga  vss   cap_cmim w=8e-6 l=8e-6
xcbgb  vbgb  vss   cap_cmim w=8e-6 l=8e-6

* ------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------

* six units, 120 uA
xmta   sa    ibias vdd vdd sg13_lv_pmos w=26.7e-6 l=0.5e-6 ng=6
* gm/ID 18, 4 um2 for offset
xm1    xn    inp   sa  vdd sg13_lv_pmos w=31.75e-6 l=0.13e-6 ng=8
* gm/ID 18, 4 um2 for offset
xm2    xp    inn   sa  vdd sg13_lv_pmos w=31.75e-6 l=0.13e-6 ng=8

* sinks
* Each sink takes the whole tail and feedback current plus a margin, so the
* active inductor never cuts off and the input pair stays saturated.
* 140 uA, gm/ID 8
xmna1  xn    vbn   vss vss sg13_lv_nmos w=15.4e-6 l=1e-6 ng=4
* 140 uA, gm/ID 8
xmna2  xp    vbn   vss vss sg13_lv_nmos w=15.4e-6 l=1e-6 ng=4

* folded active inductors
* 75 uA, gm/ID 5
xmaa1  vdd   gxn   xn  vss sg13_lv_nmos w=3e-6 l=1e-6 ng=1
* 75 uA, gm/ID 5
xmaa2  vdd   gxp   xp  vss sg13_lv_nmos w=3e-6 l=1e-6 ng=1
* 8 kohm gate resistor
xrga1  gxn   vbga  vss rppd w=0.5e-6 l=15.1e-6
* 8 kohm gate resistor
xrga2  gxp   vbga  vss rppd w=0.5e-6 l=15.1e-6

* ------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------

* five units, 100 uA
xmtb   sb    ibias vdd vdd sg13_lv_pmos w=22.25e-6 l=0.5e-6 ng=5
* gm/ID 18 at 50 uA
xm3    outn  xp    sb  vdd sg13_lv_pmos w=26.45e-6 l=0.13e-6 ng=6
* gm/ID 18 at 50 uA
xm4    outp  xn    sb  vdd sg13_lv_pmos w=26.45e-6 l=0.13e-6 ng=6

* sinks
* 100 uA, gm/ID 8
xmnb1  outn  vbn   vss vss sg13_lv_nmos w=11e-6 l=1e-6 ng=3
* 100 uA, gm/ID 8
xmnb2  outp  vbn   vss vss sg13_lv_nmos w=11e-6 l=1e-6 ng=3

* folded active inductors
* 50 uA, gm/ID 5
xmab1  vdd   gon   outn vss sg13_lv_nmos w=2e-6 l=1e-6 ng=1
* 50 uA, gm/ID 5
xmab2  vdd   gop   outp vss sg13_lv_nmos w=2e-6 l=1e-6 ng=1
* 8 kohm gate resistor
xrgb1  gon   vbgb  vss rppd w=0.5e-6 l=15.1e-6
* 8 kohm gate resistor
xrgb2  gop   vbgb  vss rppd w=0.5e-6 l=15.1e-6

* ------------------------------------------------------------------------
* Active negative feedback
* ------------------------------------------------------------------------

* half a unit, 10 uA, loop gain near 0.4
xmtf   sf    ibias vdd vdd sg13_lv_pmos w=2.2e-6 l=0.5e-6 ng=1
* gm/ID 14 at 5 uA
xm5    xp    outp  sf  vdd sg13_lv_pmos w=1.2e-6 l=0.13e-6 ng=1
* gm/ID 14 at 5 uA
xm6    xn    outn  sf  vdd sg13_lv_pmos w=1.2e-6 l=0.13e-6 ng=1

.ends rx_preamp
