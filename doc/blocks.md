# Block Interfaces

## 1 Conventions

Each leaf block is one subcircuit in `circuits/NAME.sp`, named exactly as the block. Its signal ports come in the order of the table below, and every block ends with the ports `vdd vss`. Buses are split into single ports, most significant bit first (`starve3 starve2 starve1 starve0`). Devices are the kit's `sg13_lv_nmos` and `sg13_lv_pmos` (d g s b), `rppd` and `rhigh` (1 2 bn), `cap_cmim` (PLUS MINUS) and the ESD diodes `diodevdd_2kv` and `diodevss_2kv` (VDD PAD VSS). Junction areas are the kit's pre-layout estimate, which the model computes from w and ng. Wire loads are plain capacitors named `cw...` with the estimate beside them, and the pad capacitance is `cpad`, because the kit's bondpad model is empty. No other element stands in a block: no voltage, current or behavioural source, no switch and no controlled source.

CMOS levels are 0 and vdd (1.2 V at typical, 1.14 V at slow, 1.26 V at fast). Code inputs (starve, dcd, deskew code, gate_en) are CMOS levels from the logic and change only between bursts.

Bias currents are distributed as currents. The bias block sinks 20 µA at typical from each receiver's `ibias` port, and 19.4 µA from the delay line's, and the receiving block holds a diode-connected PMOS from vdd to that port and mirrors it. The receivers' currents come from a constant-gm reference. The delay line's is threshold-referenced (a weak-inversion NMOS's Vgs across rppd), because a starved cell's delay at constant current falls about 12% from -20 to 105 °C and grows about 15% at ss and 1.14 V, and this current falls 21% over the temperature range (20.9 to 16.6 µA) and rises with the threshold.

## 2 Ports

The signal ports of each block are listed below.

| Block | Ports before vdd vss | Function |
|---|---|---|
| pad_dq | pad out | pad capacitance estimate, ESD diodes to vdd and vss, 60 Ω rppd ODT from pad to vss |
| pad_dqs | pad_t pad_c out_t out_c | pad_dq for each leg, about 1.5 kΩ rppd idle pull-up from vdd to pad_c |
| rx_preamp | inp inn outp outn ibias | PMOS-input preamp, folded active-inductor loads, active negative feedback; outp rises when inp rises above inn |
| rx_lc | inp inn out outb ibias pd | small swing to CMOS; out is high when inp is above inn; pd high holds out low and outb high, the line's idle levels |
| dqs_gate | clk clkb gate_en gclk gclkb open | open follows gate_en while clk is low and holds while clk is high; gclk = clk and open; gclkb = clkb or not open |
| dqs_delay | in inb starve3 starve2 starve1 starve0 dcd2 dcd1 dcd0 out outb ibias | delay rises with starve in equal steps; dcd trims the high time of out |
| dqs_tree | in inb clk clkb | strobe buffers for 16 slicers, 8 demuxes and the divider |
| divider | clk clkb open tgl load rck | load enables the output registers for rising edge 4k+1 after open rises with the static preamble (tgl low) and 4k+3 with the toggling preamble (tgl high), k at least 1; rck rises on the falling edge after each load; reset while open is low |
| deskew | in inb code5 code4 code3 code2 code1 code0 step1 step0 out outb | delay rises with code in equal steps; step1 and step0 select one of four step sizes, with the same delay at code 32 |
| slicer | inp inn clk q qb | StrongARM, evaluates on the rising edge of clk; q is high when inp was above inn and holds until the next evaluation |
| demux | d_rise d_fall clk clkb load q7 q6 q5 q4 q3 q2 q1 q0 | 2:8 of static latches; q0 is the first bit of the word in time; the register loads on the rising edge of clk while load is high |
| bias | ib_pre_dq ib_lc_dq ib_pre_dqs ib_lc_dqs ib_delay pd | constant-gm reference with start-up for the receivers (20 µA each), threshold-referenced starve reference for ib_delay (19.4 µA at tt); pd high turns every output off |

## 3 Lane Connections

The lane netlist `circuits/lane.sp` joins the blocks as below. Net names are those probed by the benches.

| Net | From | To |
|---|---|---|
| dq_pad | channel | pad_dq pad |
| dq_rx | pad_dq out | rx_preamp inp (inn = vref) |
| dq_pp, dq_pn | rx_preamp outp, outn | rx_lc inp, inn |
| dq_cm, dq_cmb | rx_lc out, outb | deskew in, inb |
| dq_d, dq_db | deskew out, outb | both slicers inp, inn |
| dq_qr, dq_qf | slicer q (clk and clkb) | demux d_rise, d_fall |
| dqs_rx_t, dqs_rx_c | pad_dqs out_t, out_c | rx_preamp inp, inn |
| dqs_cm, dqs_cmb | rx_lc out, outb | dqs_gate clk, clkb |
| dqs_g, dqs_gb | dqs_gate gclk, gclkb | dqs_delay in, inb |
| dqs_open | dqs_gate open | divider open |
| dqs_dl, dqs_dlb | dqs_delay out, outb | dqs_tree in, inb |
| clk, clkb | dqs_tree clk, clkb | slicers, demux, divider, and seven more bits' slicers and demuxes |
| load, rck | divider | demux load, logic |
| tgl | logic (preamble mode bit) | divider tgl |

The supplies are split so that energy can be counted block by block: `vdd_dq` feeds the DQ bit's blocks, `vdd_dqs` the DQS path with its pull-up and the byte's divider, `vdd_bias` the bias block, and `vdd_load` the seven other bits' clock loads, which count toward no figure.

## 4 Timing Targets at Typical

The strobe must reach the slicer clock pins 250 ps after the data reaches the slicer inputs. The first-cut delays below keep that point near starve 8 and deskew 32.

| Path | Target at typical |
|---|---|
| deskew, in to out, code 0 | 300 ps |
| deskew step | 8 ps (at most 20 ps at slow, range at least 440 ps at fast) |
| dqs_gate, clk to gclk | 70 ps |
| dqs_delay, code 0 | 230 ps |
| dqs_delay step | 45 ps (at most 60 ps and range at least 550 ps at every corner) |
| dqs_tree, in to clk with the byte load | 150 ps |
| slicer, clk to q | under 200 ps |
