# Design Notes

Each entry records a design failure met while building the lane, with its cause and the fix. Figures name the deck and corner that made them and come from the schematic unless stated otherwise.

## 1 Bias

| Failure | Cause | Fix |
|---|---|---|
| Each output gave 21.1 µA where 20 µA was computed | The table estimate of the beta-multiplier resistor ignored the body effect of mn2 and the real drain voltages | The resistor was raised 5% (`RESISTOR_TRIM` in `sizing/bias.py`); `benches/bias.sp` at tt now gives 20.0 µA |
| An output pin read 0 V inside `.control` | A measure had created a vector with the same name as the node | Measures never reuse node names, and the pin is read on its load node |
| `tran` in `.control` rejected a `.param` stop time | ngspice does not evaluate parameters there | Stop times are written as numbers |
| After a 2 ns supply ramp `ib_delay` was still 0.72 V 19 ns later, and in the slow strobe table the delays drifted by 47 ps over the first window | The start-up pull-up draws only about 0.2 µA, so the core and the large mirror gates start slowly | The lane benches settle 55 ns after the ramp before the first strobe edge. A stronger start-up is open |

## 2 Receivers

| Failure | Cause | Fix |
|---|---|---|
| First preamp gain was 0.99 | The sinks sat at a 0.2 V drain, in triode, and the active-inductor gm was too high | Input pair at gm/ID 18, the output stage's common mode moved to 0.3 V by its own replica, feedback tail cut from 40 to 10 µA; gain 3.19 at tt (`benches/preamp_dc.sp`) |
| The active inductors gave no peaking | The gate zero of 4 kΩ and a small Cgs sat above 10 GHz | Inductor devices lengthened to 1 µm and the gate resistor raised to 8 kΩ; 1.2 dB of peaking and 1.77 GHz at tt (`benches/rx_preamp_ac.sp`) |
| At slow the preamp gives a gain of 2.92 and 1.30 GHz, against 3 and 1.4 GHz, with 5 mV of saturation margin | Pair-to-inductor gm ratio shrinks at slow and the peaking falls to 0.4 dB | Open. A larger gate resistor or input tail at slow, and an input-stage common mode near 0.2 V, are the next attempt |
| rx_lc takes about 310 ps from the preamp crossing to its output | Two mirror poles and rail-to-rail internal nodes | Open. Data and strobe pass the same converter, so the delay matches out, but a faster converter saves energy and jitter |

## 3 Sampling and Deserializing

| Failure | Cause | Fix |
|---|---|---|
| Slicer q fell 202 to 221 ps after clk at tt | The second NAND of the SR latch switched through a heavily loaded q node | Set pull-ups of 2 µm, feedback pull-ups of 0.5 µm and larger input and cross pairs; clk to q is now 174 ps at tt (`benches/slicer.sp`) |
| A -20 mV input was not resolved after a decision of 1 | The StrongARM outputs drove the top device of the NAND stacks, so their load depended on the latch state (over 20 mV of hysteresis) | The outputs drive the grounded device of each stack |
| load rose only about 110 ps before rising edge 5 at tt | load was decoded after the falling edge through a flop, a keeper, a 3-input NAND and the 80 fF driver | The next state is decoded half a period earlier into its own flop; setup is 205 ps at tt and 91 ps at slow (`benches/divider_demux.sp`) |
| With the gate closed within 1 ns of the postamble, the divider made one rck edge of two and the burst's last word was lost (`benches/gate_close.sp` at tt, starve 15) | `open` reset the divider at once, while the last strobe edges were still up to 1.43 ns away in the delay line and tree | The reset asserts only after `open` has been low for an RC delay (rppd and cap_cmim), 2.15 ns at tt and 2.78 ns at slow, and releases about 100 ps after `open` rises; two rck edges at every phase at tt and slow |
| The first reset RC gave 3.16 ns at tt and 4.08 ns at slow, longer than the 3.5 ns gap between the bursts of `benches/divider_demux.sp` | The resistor was sized for margin only | The rppd was shortened from 40 to 26 µm and its charging PMOS widened to 2 µm |
| At slow the slicer does not resolve ±20 mV and clk to q is 239 ps | Not yet analysed; the input pair sits near threshold at a 0.57 V common mode at ss and 105 °C | Open. Inputs in the lane are at CMOS levels, but the aperture matters at the edge of the eye |
| `benches/dqs_delay.sp` with eight real demuxes ran for over 40 minutes at tt | Each demux is 250 transistors, while the tree sees only its clock stage | The byte's demuxes are their clock stage (`demux_clock`) with the flops' clock-pin capacitance, in the bench and in the lane |

## 4 Strobe Path and Deskew

| Failure | Cause | Fix |
|---|---|---|
| The gate's `open` never rose | The latch pass gate had its gate and source pins swapped | Pins put in d g s b order |
| Starve steps were only 25 ps with 2.5 times the reference | The first cut from C·V/2I overestimated the current needed | 1.7 times the reference; steps of 41 to 54 ps |
| gclk rise and fall differed by 11 ps | The NAND's single pull-up was weak | Pull-up widened from 1.0 to 1.5 µm; 67 and 65 ps at tt (`benches/dqs_gate.sp`) |
| dqs_delay takes 569 ps at code 0 against the 230 ps of the timing plan, and the tree 180 ps against 150 ps | Fifteen starved cells at about 37 ps each set a floor in SG13G2 | Kept. The deskew misses its plan by a similar amount (below), so strobe minus data stays within reach of the codes |
| The deskew takes 712 ps at code 0 against 300 ps, with 11 ps steps | At least 14 loaded stages at about 28 ps each set a floor, and the step must give 432 ps of range at fast | Kept. The lane tables give 250 ps of strobe minus data at starve 8 and deskew 13 at tt (CI sign-off run) |
| A binary MSB group put 1.8 LSB on the 31 to 32 step | Delay rises faster than load on one node | One unit of each thermometer group on each of eight adjacent nodes; DNL 0.10 to 0.11 LSB (`benches/deskew.sp`) |
| The 64-code deskew bench failed at slow | Delays over 2 ns put two edges in the chain at once, so pairing edges by time picked the wrong one | Edges are paired by count, in 7 ns code slots |
| The last starve step (14 to 15) is 85 ps, against 60 ps, while the others are 38 to 48 ps (`benches/dqs_delay.sp` at tt, delay 568 ps at code 0 and 1207 ps at code 15) | Not yet analysed; the last cell is the only one whose starve device is switched by the decoder's last gate | Open, for the dqs_delay rework with the step spread between corners |
| In the lane the first strobe high time after the static preamble is 434 ps at tt, 392 ps at slow and 440 ps at fast, and it settles over about ten cycles to about 487 ps (`signoff run signoff/lane.toml`, `strobe_high_first1_ps`) | Not yet analysed; a node of the DQS receiver or the delay line's bias recovers slowly from the static preamble | Open. The data of the first word were sampled correctly at tt, but the 10 ps high-time target of the timing budget is missed |
| The slow lane reads 4 of 128 bits wrong, every one a lone one on an even bit after a run of zeros (bits 6, 18, 20 and 34), with codes 9, 5 and 9 and a 459 mV eye at the preamp (`make lane-slow`) | Not yet analysed. The preamp eye is open, so the pulse is lost after it: in rx_lc, in the deskew at slow, or in the rising-edge slicer, which does not resolve ±20 mV at slow | Open, listed under prbs7_errors in `signoff/pending` |
| The first strobe table read 330 ps at starve 0 | The strobe runs without a break, so the delay is ambiguous by whole periods and the next clock edge belonged to an earlier pad edge | The nth pad edge is paired with the nth edge at the clock pins; the table now reads 1308 ps at starve 0 |

## 5 Channel

| Failure | Cause | Fix |
|---|---|---|
| The R-C dielectric ladder missed C by ±4.5% | A constant loss tangent with a constant C is not causal | A wideband Debye dielectric from 1 kHz to 1 THz; C now fits within 0.2% |
| A ladder 50 ps late still passed the pulse comparison | The rms error over a 10 ns window was diluted by the quiet tail | The rms is taken where the reference exceeds 5% of its peak, plus 0.5 ns each side |
| Far-end crosstalk is 2.85 mV per aggressor for a 0.36 V step with 40 Ω terminations (`far_end_crosstalk` of the channel model), not the 8 mV of the plan | The plan's figure holds for a lossless line (9.7 mV); the 5 dB loss shrinks the far-end pulse | Coupling kept at Cm/C 0.04 and Lm/L 0.06 as specified; the figure is recorded, and the margin budget keeps its 25 ps for crosstalk |

## 6 Tools

| Failure | Cause | Fix |
|---|---|---|
| A device line with an inline `$` comment was read as an instance of a subcircuit named after the last word of the comment | The runner's instance parser did not strip inline comments | `model/spice.py` strips `$` and `;` comments before reading instances |
| Every run warned of redefined ESD diodes | The kit's diode corner section already includes `sg13g2_esd.lib` | The runner no longer includes it a second time |
| The behavioural lane carried 65 strobe edges to the slicer clock pins, but the stand-in divider never raised rck above 0.3 V | The stand-in T flip-flops race, because both smooth latch enables overlap around each clock edge | Left as found. The stand-ins served to close the bench around the lane, and the transistor divider replaced the stand-in |
