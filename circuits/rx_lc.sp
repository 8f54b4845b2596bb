* ------------------------------------------------------------------------
* rx_lc.sp: small-swing to CMOS level converter
* ------------------------------------------------------------------------

.subckt rx_lc inp inn out outb ibias pd vdd vss

* ------------------------------------------------------------------------
* Bias and input pair
* ------------------------------------------------------------------------

* gm/ID 8 for the 20 uA unit
xmb    ibias ibias vdd vdd sg13_lv_pmos w=4.45e-6 l=0.5e-6 ng=1
* five units, 100 uA
xmt    s     ibias vdd vdd sg13_lv_pmos w=22.25e-6 l=0.5e-6 ng=5
* 0.78 um2 for offset, gm/ID 12 at 50 uA
xm1    d1    inp   s   vdd sg13_lv_pmos w=6e-6 l=0.13e-6 ng=2
xm2    d2    inn   s   vdd sg13_lv_pmos w=6e-6 l=0.13e-6 ng=2

* ------------------------------------------------------------------------
* Mirrors
* ------------------------------------------------------------------------

* diodes, gm/ID 10 at 50 uA
xmn1   d1    d1    vss vss sg13_lv_nmos w=3.15e-6 l=0.26e-6 ng=1
xmn2   d2    d2    vss vss sg13_lv_nmos w=3.15e-6 l=0.26e-6 ng=1

* pull-downs, twice the diode current
xmn3   p     d1    vss vss sg13_lv_nmos w=6.3e-6 l=0.26e-6 ng=2
xmn5   n     d2    vss vss sg13_lv_nmos w=6.3e-6 l=0.26e-6 ng=2

* crossed branches into the PMOS diodes
xmn4   e2    d2    vss vss sg13_lv_nmos w=3.15e-6 l=0.26e-6 ng=1
xmn6   e1    d1    vss vss sg13_lv_nmos w=3.15e-6 l=0.26e-6 ng=1
* gm/ID 10 at 50 uA
xmp4   e2    e2    vdd vdd sg13_lv_pmos w=4.85e-6 l=0.13e-6 ng=1
xmp6   e1    e1    vdd vdd sg13_lv_pmos w=4.85e-6 l=0.13e-6 ng=1

* pull-ups, twice the diode current
xmp3   p     e2    vdd vdd sg13_lv_pmos w=9.7e-6 l=0.13e-6 ng=2
xmp5   n     e1    vdd vdd sg13_lv_pmos w=9.7e-6 l=0.13e-6 ng=2

* ------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------

* 10 fF load each
xmno   out   n     vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xmpo   out   n     vdd vdd sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1
xmnob  outb  p     vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xmpob  outb  p     vdd vdd sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1

* ------------------------------------------------------------------------
* Power-down hold
* ------------------------------------------------------------------------

* With the bias off, n and p float and the outputs with them. The line
* idles low, so out idles low and outb high; pd holds them there, so the
* deskew's open units keep their idle charge through a power-down and
* the output inverters draw no crossover current.
* minimum inverter, drives only the hold gate
xmpdn  pdb   pd    vss vss sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1
xmpdp  pdb   pd    vdd vdd sg13_lv_pmos w=0.6e-6 l=0.13e-6 ng=1
* minimum, 0.3 fF of drain on n and p; the mirrors are off in power-down
xmhn   n     pdb   vdd vdd sg13_lv_pmos w=0.3e-6 l=0.13e-6 ng=1
xmhp   p     pd    vss vss sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1

.ends rx_lc
