* ------------------------------------------------------------------------
* dqs_gate.sp: glitch-free strobe gate, latch and AND
* ------------------------------------------------------------------------

.subckt dqs_gate clk clkb gate_en gclk gclkb open vdd vss

* enable latch, transparent while clk is low
* The latch path is sized for a gate_en edge 80 ps ahead of a rising strobe
* edge at slow_cold, where the first cut let a whole pulse through.
xmtn   hold   clkb    gate_en vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ passes gate_en within 20 ps
xmtp   hold   clk     gate_en vdd  sg13_lv_pmos w=1.0u  l=0.13u ng=1  $ twice xmtn for a full-swing pass
xmln   openb  hold    vss    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ drives the NOR input and the open inverter
xmlp   openb  hold    vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ twice xmln for a balanced threshold
xmkp1  keepp  openb   vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ weak keeper, overridden by the pass gate
xmkp2  hold   clkb    keepp  vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper on while clk is high
xmkn2  hold   clk     keepn  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ keeper on while clk is high
xmkn1  keepn  openb   vss    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1  $ weak keeper, overridden by the pass gate
xmon   open   openb   vss    vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1  $ drives the NAND input, the divider reset and wire
xmop   open   openb   vdd    vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1  $ twice xmon for a balanced threshold

* true side, gclk = clk and open
xmna1  nand   clk     nanda  vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1  $ stacked pair, clk next to the output for speed
xmna2  nanda  open    vss    vss  sg13_lv_nmos w=1.2u  l=0.13u ng=1  $ stacked pair, sized as xmna1
xmpa1  nand   clk     vdd    vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ single pull-up, balances the stacked pull-down
xmpa2  nand   open    vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ holds nand high while closed, not timing
xmgn   gclk   nand    vss    vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1  $ drives the delay line input, about 6 fF
xmgp   gclk   nand    vdd    vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1  $ twice xmgn for equal edges

* complement side, gclkb = clkb or not open
xmpo1  nor    clkb    nora   vdd  sg13_lv_pmos w=2.0u  l=0.13u ng=1  $ stacked pair, clkb next to the output for speed
xmpo2  nora   openb   vdd    vdd  sg13_lv_pmos w=2.0u  l=0.13u ng=1  $ stacked pair, sized as xmpo1
xmno1  nor    clkb    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ single pull-down, balances the stacked pull-up
xmno2  nor    openb   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ holds nor low while closed, not timing
xmgbn  gclkb  nor     vss    vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1  $ matches xmgn
xmgbp  gclkb  nor     vdd    vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1  $ matches xmgp

.ends dqs_gate
