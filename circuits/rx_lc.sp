* ------------------------------------------------------------------------
* rx_lc.sp: small-swing to CMOS level converter
* ------------------------------------------------------------------------

.subckt rx_lc inp inn out outb ibias vdd vss

* ------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------

* gm/ID 11.5 for the 20 uA unit, so the tail keeps its headroom at slow
xmb    ibias ibias vdd vdd sg13_lv_pmos w=10.45e-6 l=0.5e-6 ng=2
* one unit into the sink diode
xmpn   vbn   ibias vdd vdd sg13_lv_pmos w=10.45e-6 l=0.5e-6 ng=2
* gm/ID 8 at 20 uA
xmnd   vbn   vbn   vss vss sg13_lv_nmos w=2.2e-6   l=1e-6   ng=1

* ------------------------------------------------------------------------
* Input pair and sinks
* ------------------------------------------------------------------------

* five units, 100 uA
xmt    s     ibias vdd vdd sg13_lv_pmos w=52.25e-6 l=0.5e-6  ng=10
* 0.78 um2 for offset
xm1    p     inp   s   vdd sg13_lv_pmos w=6e-6     l=0.13e-6 ng=2
xm2    n     inn   s   vdd sg13_lv_pmos w=6e-6     l=0.13e-6 ng=2
* half the tail each
xms1   p     vbn   vss vss sg13_lv_nmos w=5.5e-6   l=1e-6    ng=2
xms2   n     vbn   vss vss sg13_lv_nmos w=5.5e-6   l=1e-6    ng=2

* ------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------

* The drains are tied through equal resistors to the threshold of a
* replica output inverter, so they swing about that threshold at every
* corner and never reach a rail. The replica also takes up any difference
* between the tail and the two sinks.
xmnr   vt    vt    vss vss sg13_lv_nmos w=0.7e-6   l=0.13e-6 ng=1
xmpr   vt    vt    vdd vdd sg13_lv_pmos w=0.7e-6   l=0.13e-6 ng=1
* 4 kohm, 0.2 V at half the tail
xrlp   p     vt    vss rppd w=0.5e-6 l=7.7e-6
xrln   n     vt    vss rppd w=0.5e-6 l=7.7e-6

* ------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------

* replica size, 10 fF load each
xmno   out   p     vss vss sg13_lv_nmos w=0.7e-6   l=0.13e-6 ng=1
xmpo   out   p     vdd vdd sg13_lv_pmos w=0.7e-6   l=0.13e-6 ng=1
xmnob  outb  n     vss vss sg13_lv_nmos w=0.7e-6   l=0.13e-6 ng=1
xmpob  outb  n     vdd vdd sg13_lv_pmos w=0.7e-6   l=0.13e-6 ng=1

.ends rx_lc
