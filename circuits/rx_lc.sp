* ------------------------------------------------------------------------
* rx_lc.sp: small-swing to CMOS level converter
* ------------------------------------------------------------------------

.subckt rx_lc inp inn out outb ibias pd vdd vss

* ------------------------------------------------------------------------
* Bias and input pair
* ------------------------------------------------------------------------

* gm/ID 8 for the 20 uA unit
xmb    ibias ibias vdd vdd sg13_lv_pmos w=4.45e-6  l=0.5e-6  ng=1
* five units, 100 uA
xmt    s     ibias vdd vdd sg13_lv_pmos w=22.25e-6 l=0.5e-6  ng=5
* 0.78 um2 for offset, gm/ID 12 at 50 uA
xm1    d1    inp   s   vdd sg13_lv_pmos w=6e-6     l=0.13e-6 ng=2
xm2    d2    inn   s   vdd sg13_lv_pmos w=6e-6     l=0.13e-6 ng=2

* One unit into each diode keeps the side that the pair steers off at
* 20 uA. Without it that diode drops into weak inversion over a run and
* its recovery grows with the run, which took 37 ps from a lone one at
* the converter output at slow.
xmk1   d1    ibias vdd vdd sg13_lv_pmos w=4.45e-6  l=0.5e-6  ng=1
xmk2   d2    ibias vdd vdd sg13_lv_pmos w=4.45e-6  l=0.5e-6  ng=1

* ------------------------------------------------------------------------
* Mirrors
* ------------------------------------------------------------------------

* Every mirror is 1:1. The NMOS diodes carry three equal gates and the
* PMOS diodes two, so their poles sit near fT/3 and fT/2 (4.9 and 4.1 GHz
* at tt). At 0.13 um the mirrors were twice as fast but gave an offset
* sigma of 8.5 mV over 30 samples at tt; these lengths give 5.3 mV.

* diodes, gm/ID 8 at 70 uA
xmn1   d1    d1    vss vss sg13_lv_nmos w=2.5e-6   l=0.26e-6 ng=1
xmn2   d2    d2    vss vss sg13_lv_nmos w=2.5e-6   l=0.26e-6 ng=1

* pull-downs, equal to the diode
xmn3   p     d1    vss vss sg13_lv_nmos w=2.5e-6   l=0.26e-6 ng=1
xmn5   n     d2    vss vss sg13_lv_nmos w=2.5e-6   l=0.26e-6 ng=1

* crossed branches into the PMOS diodes, equal to the diode
xmn4   e2    d2    vss vss sg13_lv_nmos w=2.5e-6   l=0.26e-6 ng=1
xmn6   e1    d1    vss vss sg13_lv_nmos w=2.5e-6   l=0.26e-6 ng=1
* gm/ID 8 at 70 uA
xmp4   e2    e2    vdd vdd sg13_lv_pmos w=6.1e-6   l=0.18e-6 ng=1
xmp6   e1    e1    vdd vdd sg13_lv_pmos w=6.1e-6   l=0.18e-6 ng=1

* pull-ups, equal to the diode
xmp3   p     e2    vdd vdd sg13_lv_pmos w=6.1e-6   l=0.18e-6 ng=1
xmp5   n     e1    vdd vdd sg13_lv_pmos w=6.1e-6   l=0.18e-6 ng=1

* ------------------------------------------------------------------------
* Transimpedance inverters
* ------------------------------------------------------------------------

* The difference of each node's two mirror currents flows through an
* inverter's feedback resistor. p and n then stay about their inverter's
* threshold (0.34 to 0.76 V at slow), and pb and nb pass the threshold of
* the output inverters where the currents balance, so the outputs switch
* on the differential crossing and never start from a rail.
* twice the output inverter, which kept 12 ps more of a lone one at slow
xmtn   pb    p     tl  vss sg13_lv_nmos w=2e-6     l=0.13e-6 ng=1
xmtp   pb    p     th  vdd sg13_lv_pmos w=4e-6     l=0.13e-6 ng=1
xmtnb  nb    n     tlb vss sg13_lv_nmos w=2e-6     l=0.13e-6 ng=1
xmtpb  nb    n     thb vdd sg13_lv_pmos w=4e-6     l=0.13e-6 ng=1

* 8.3 kohm, pb and nb swing 0.14 to 1.0 V at slow, short of the rails
xrf    pb    p     vss rppd w=0.5e-6 l=16e-6
xrfb   nb    n     vss rppd w=0.5e-6 l=16e-6

* Power-down switches sit at the rails, where they are fully on at every
* corner. Transmission gates in series with the resistors sat at mid-rail
* and made up half of the feedback resistance.
* four times the inverter devices, under 8 mV of drop at balance
xmsn   tl    pdb   vss vss sg13_lv_nmos w=8e-6     l=0.13e-6 ng=2
xmsp   th    pd    vdd vdd sg13_lv_pmos w=16e-6    l=0.13e-6 ng=4
xmsnb  tlb   pdb   vss vss sg13_lv_nmos w=8e-6     l=0.13e-6 ng=2
xmspb  thb   pd    vdd vdd sg13_lv_pmos w=16e-6    l=0.13e-6 ng=4

* ------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------

* 10 fF load each
* pb reaches its pull-up through two mirror poles and dips less far past
* the threshold for a one than nb rises, so out's inverter has a 3 um
* pull-up. With 2 um, out's lone one was 38 ps narrower than outb's at
* ss_bcs and the deskew chain it drives dropped it.
xmno   out   pb    vss vss sg13_lv_nmos w=1e-6     l=0.13e-6 ng=1
xmpo   out   pb    vdd vdd sg13_lv_pmos w=3e-6     l=0.13e-6 ng=1
xmnob  outb  nb    vss vss sg13_lv_nmos w=1e-6     l=0.13e-6 ng=1
xmpob  outb  nb    vdd vdd sg13_lv_pmos w=2e-6     l=0.13e-6 ng=1

* ------------------------------------------------------------------------
* Power-down hold
* ------------------------------------------------------------------------

* With the bias off, the inverters would settle p, pb, n and nb at their
* threshold and the outputs between the rails. The line idles low, so out
* idles low and outb high. pd turns the inverters off and holds pb high
* and nb low, and p and n follow through the resistors, so the converter
* draws only leakage (40 nA at slow) and the deskew's open units keep
* their idle charge through a power-down.
* minimum inverter, drives the switches and the holds
xmpdn  pdb   pd    vss vss sg13_lv_nmos w=0.3e-6   l=0.13e-6 ng=1
xmpdp  pdb   pd    vdd vdd sg13_lv_pmos w=0.6e-6   l=0.13e-6 ng=1
* A bench that keeps the bias on in power-down has the mirrors of an idle
* line pull p down and n up through the resistors. These holds keep pb
* within 0.11 V of vdd and nb within 0.07 V of vss against them.
xmhp   pb    pdb   vdd vdd sg13_lv_pmos w=2e-6     l=0.13e-6 ng=1
xmhn   nb    pd    vss vss sg13_lv_nmos w=1e-6     l=0.13e-6 ng=1

.ends rx_lc
