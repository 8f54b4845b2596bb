# Design Notes

Each entry records a design failure met while building the lane, with its cause and the fix. Figures name the deck and corner that made them and come from the schematic unless stated otherwise.

## 1 Bias

| Failure | Cause | Fix |
|---|---|---|
| Each output gave 21.1 µA where 20 µA was computed | The table estimate of the beta-multiplier resistor ignored the body effect of mn2 and the real drain voltages | The resistor was raised 5% (`RESISTOR_TRIM` in `sizing/bias.py`); `benches/bias.sp` at tt now gives 20.0 µA |
| An output pin read 0 V inside `.control` | A measure had created a vector with the same name as the node | Measures never reuse node names, and the pin is read on its load node |
| `tran` in `.control` rejected a `.param` stop time | ngspice does not evaluate parameters there | Stop times are written as numbers |
| After a 2 ns supply ramp `ib_delay` was still 0.72 V 19 ns later, and in the slow strobe table the delays drifted by 47 ps over the first window | The start-up pull-up draws only about 0.2 µA, so the core and the large mirror gates start slowly | A start-up latch, armed by the supply ramp and by pd falling, injects into the core until the outputs reach about a third of their current and then draws nothing. The five outputs mirror their own diode, so 30 µm² of output gate is off the core loop, and the PMOS mirror is 0.5 µm long. Outputs settle to 1% in 18.2, 13.9 and 16.7 ns from the start of a 5 ns ramp at tt, slow and fast (`benches/bias.sp`) |
| The bias still took 36 to 40 ns to settle after the first start-up rework | Weak kick, output gate area on ngate and a heavy pgate node | Latch, output diode and shorter PMOS mirror as above |
| The first start-up latch drew 62 µA in power-down | The kickb clamp fought its own inverter | The inverter's pull-up is gated by pd. The core draws 0.005 µA in power-down |
| The start-up latch came up disarmed | kickb rose with the supply ramp | 13.5 fF of cap_cmim on kick and kickb |
| The delay line's starve bias (pbias) settled 62 ns after the ramp | Thirty starve gates (about 0.9 pF) hung on a 20 µA diode | The reference is copied into a 40 µA sink diode and a 120 µA source diode in dqs_delay. pbias settles in 15.6 ns at tt and 21.3 ns at slow from the start of the ramp (16.3 ns after its end) |
| At slow_cold the bias settles in 20.7 ns, and at ss_bcs the delay line's bias takes 20.8 ns, against 20 ns (`benches/bias.sp`, crossed corners) | The constant-gm core runs at 13.4 µA at slow_cold, so the mirror nodes charge slowly | Open. The block runs check that the receivers' bias pins are still before the first burst (30 ns). With the threshold-referenced starve current the receivers' outputs settle in 19.6 ns at slow_cold, but the delay line's starve bias takes 21.5 ns there, 20.7 ns at ss_bcs and 22.8 ns at slow, because its current is lowest at slow (16.2 µA) and its diodes charge 96 fF each (`benches/bias.sp`, commits 36449c9 and d28e8fe). Still open |
| The starve reference follows the constant-gm core, which rises 48% from -20 to 105 °C, while a starved cell's delay at constant current falls about 12% (section 4) | A constant-gm copy tracks neither the CMOS data path nor the starved cells | ib_delay is a threshold-referenced current, the Vgs of a weak-inversion NMOS (xmt1, gm/ID 16) across 36.5 kΩ of rppd with a follower closing the loop, and a trickle from pgate rules out its zero-current state. It gives 20.9, 19.4 and 16.6 µA at -20, 27 and 105 °C at tt, and 15.9 to 22.2 µA over the other corners (operating point) and settles in 8.8 to 12.4 ns at the crossed corners, inside the time of the constant-gm outputs (`benches/bias.sp`) |
| After pd was released the outputs took 29.1, 34.6 and 23.0 ns to come within 1% at tt, slow and fast (`benches/bias.sp`, commit a170338) | The latch came out of power-down disarmed. pd falling turned xms_invq on at the same moment as it released kick, so kickb rose and turned xms_hold off before kick was lifted, and the pd edge pulled kick to -0.18 V through the gates on it. The core was restarted only by the 0.2 µA pull-up | For about a nanosecond after pd falls, two series PMOS (gated by pd and by a copy of pd delayed on its fall through a slow inverter and 13.5 fF) pull kick up hard, so the latch is armed and the coupled edge is swamped. Restart 15.2, 17.1 and 13.4 ns at tt, slow and fast. The ramp start at slow went from 13.9 to 20.2 ns, within the 30 ns the block runs allow |
| Eight bench decks (rx_offset, rx_preamp_ac, preamp_dc, preamp_pulse, rx_lc_lone, rx_transient, dqs_gate and data_memory) fed rx_preamp, rx_lc or dqs_delay from ideal 20 µA sinks, although no ideal source may stand in for a block of the IP, so rx_offset left out the bias block's own mirror mismatch | The sinks stood in for the bias block. They also missed the block's real current into the receivers' 4.45 µm bias diodes, 21.3, 21.6 and 23.3 µA at tt, slow and fast, where the benches' 2 µm diode loads draw 20.4, 20.6 and 22.4 µA (operating point) | Each deck takes the bias block as the lane wires it: pd held low through 1 kΩ, unused outputs into 2 µm PMOS diodes, one block for each copy of the path, and a supply of its own where the deck measures supply current. A netlist rule fails any ideal current source on a bias input of rx_preamp, rx_lc or dqs_delay in a bench deck. `signoff sim signoff/lane.toml rx_offset --corner tt --samples 30` now gives at most 9.66 mV, mean -1.48 mV and σ 5.25 mV on the extracted preamp, against 9.15, -1.10 and 3.28 mV with the sinks, and with `--schematic` 10.46, -3.28 and 4.47 mV against 11.57, -0.35 and 5.36 mV. The bias block's devices draw their own mismatch ahead of the receiver's, so a seed does not give the same receiver before and after. The planted converter fault still fails the row at 39.9 mV. At tt the schematic preamp's gain went from 3.19 to 3.25 and its bandwidth from 1.76 to 1.83 GHz (`benches/rx_preamp_ac.sp`) and the DQ receiver's energy in `benches/rx_transient.sp` from 0.652 to 0.686 pJ a bit. `benches/preamp_pulse.sp`, `benches/rx_lc_lone.sp` and `benches/rx_transient.sp` were run again at tt, but their transients are not shown converged, so their delays are not given here. `benches/dqs_gate.sp` did not move in any digit, because the gate drives only the delay line's unstarved input cells. `benches/data_memory.sp` at slow keeps every first edge within 0.52 ps of its settled one (0.70 ps before) and the power-down case 1.31 and 1.20 ps early (1.32 and 1.21 ps). Every figure after the change is from commit d05504b and every one before from commit 528ad72, by the same commands (`python -m model.spice` for the single decks) |
| The bench decks' 2 µm PMOS diodes on the bias block's unused outputs drew 20.4, 20.6 and 22.4 µA at tt, slow and fast, where the receivers draw 21.25, 21.64 and 23.26 µA (operating point) | An output's current follows its drain voltage, which the diode's own gate voltage sets, and the receivers' input device (xmb) is 4.45 µm wide | Every diode on a bias output is the input device of the block it stands for, 4.45 µm for the receivers and 2.4 µm for the delay line (its xmrp), and a netlist rule fails any other size. `benches/bias_loads.sp` puts each within 0.0001% of its block's current at tt, slow and fast. The DQ outputs have mirror branches of their own, so the DQ benches do not move: `benches/rx_preamp_ac.sp` at tt gives gain 3.252, 1.826 GHz and 1.37 dB of peaking with either diode, to every printed digit. The other receiver benches (rx_offset, preamp_dc, preamp_pulse, rx_lc_lone, rx_transient, data_memory, dqs_gate) were not run again. Runs by `python -m model.spice` on commit dd2035a, schematic preamp |

## 2 Receivers

| Failure | Cause | Fix |
|---|---|---|
| First preamp gain was 0.99 | The sinks sat at a 0.2 V drain, in triode, and the active-inductor gm was too high | Input pair at gm/ID 18, the output stage's common mode moved to 0.3 V by its own replica, feedback tail cut from 40 to 10 µA; gain 3.19 at tt (`benches/preamp_dc.sp`) |
| The active inductors gave no peaking | The gate zero of 4 kΩ and a small Cgs sat above 10 GHz | Inductor devices lengthened to 1 µm and the gate resistor raised to 8 kΩ; 1.2 dB of peaking and 1.77 GHz at tt (`benches/rx_preamp_ac.sp`) |
| At slow the preamp gives a gain of 2.92 and 1.30 GHz, against 3 and 1.4 GHz, with 5 mV of saturation margin | Pair-to-inductor gm ratio shrinks at slow and the peaking falls to 0.4 dB | Open. A larger gate resistor or input tail at slow, and an input-stage common mode near 0.2 V, are the next attempt |
| rx_lc took about 310 ps from the preamp crossing to its output (354 ps at slow) | Two mirror poles and rail-to-rail internal nodes | Transimpedance inverters on the mirror nodes and 1:1 mirrors (below): 212, 282 and 172 ps at tt, slow and fast (`benches/rx_lc_lone.sp`, schematic preamp) |
| At slow a lone one after six zeros is 378 ps wide at the preamp output, 246 ps at the rx_lc output and lost at the slicer input with deskew at code 32, and the path's rise-to-fall skew is 77 ps (`benches/rx_lc_lone.sp` at slow) | rx_lc's rail-to-rail mirror nodes recover slowly from a run, and the deskew's 17 stages then shrink the short pulse further | Converter rebuilt (rows below): at slow the lone one is 358 ps wide at the slicer input for 380 ps at the preamp output, and the bench loses 5.8, 32 and 4.3 ps at tt, slow and fast against 50, 312 and 38 ps (`benches/rx_lc_lone.sp`, schematic preamp). The deskew had lost the rest only because one converter output dipped to 0.2 V for the lone one; driven by full-swing edges it adds under 1 ps of run memory at slow, but drops pulses under about 300 ps |
| The first fixed-sink converter failed at slow | Tail current and sinks did not match, and the common mode drifted | Loads tied to the replica node, in the resistive-load attempt above |
| A cross-coupled output pair in the converter lost every lone bit | Its hysteresis | Removed |
| In power-down the converter's outputs floated with its mirrors, so a deskew chain could sit at its non-idle level and its open plates drift to a rail before the first edges after wake-up | pd stopped the bias but nothing held n and p | A minimum PMOS holds n high and a minimum NMOS holds p low while pd is asserted, so out sits low and outb high, the levels of the idle line; `benches/data_memory.sp` at slow with code 32 gave the same first-rise figures as before (84.2 ps through the deskew of that time), so the hold adds nothing measurable to the data path |
| Self-biased inverter loads on p and n, the old mirrors kept: the lone one 292 ps at the rx_lc output and 104 ps at the slicer input at slow | The fully steered pair left the off-side NMOS diode at 0.27 V in weak inversion, recovering over 1 to 2 ns | A 20 µA unit into each diode keeps the off side conducting (+37 ps at the converter output) |
| With the diodes kept on, the converter still took 350 ps at slow | 0.26 µm NMOS diodes in 1:2 mirrors (a pole near fT/4), and p and n slewing ±0.37 V | 1:1 mirrors and lower-impedance loads |
| Self-biased loads with short mirrors: 250 ps from the p−n crossing to the output, the lone one 278 to 336 ps at the rx_lc output | The loads, with their power-down header and footer, did not share the output inverter's threshold, and p moved at 1 V/ns | Each mirror node drives an inverter with its own 8.3 kΩ rppd feedback resistor, whose threshold is its own, so the output inverters switch on the differential crossing |
| Transimpedance inverters at a 1:2 mirror ratio: the lone one 134 ps at the slicer input at slow | The inverter outputs left their linear range (0.30 and 0.88 V) and recovered slowly | 1:1 mirrors |
| Transmission gates in series with the feedback resistors for power-down | At mid-rail they measured 5.2 kΩ against a 4.2 kΩ resistor at slow, so the feedback followed the corner | Power-down switches at the rails as header and footer of the inverters, and the rppd alone |
| Mirrors at 0.13 µm: offset σ 8.5 mV and largest 23.2 mV over 30 samples at tt, against 4.0 and 8.9 mV before | Mirror mismatch, about 4.5 mV of the σ (mismatch turned off group by group) | NMOS mirrors at 0.26 µm and PMOS at 0.18 µm: σ 5.3 and largest 12.8 mV over the bench's own 30 samples, for 47 ps more delay and 10 ps less lone-one width at slow. The converter draws 521 µA at tt against 279 µA before |
| At ss_bcs the lone one after six zeros leaves the preamp 312 ps wide, the converter takes it to 264 ps and the deskew loses it, and at slow the path loses 32 ps of it (18 in the converter, 14 in the deskew) (`benches/rx_lc_lone.sp`, schematic preamp, commit c7ee060) | Read node by node at ss_bcs: the two converter outputs differ, out's one pulse being 246 ps and outb's 284 ps wide at half supply, because pb reaches its pull-up through two mirror poles and dips only 95 mV past mid-supply for the lone one, and the deskew chain fed by out drops it. The deskew itself drops pulses under about 265 ps at slow, code 32 (an ideal-edge probe through the converter's output inverters: 260 ps lost, 290 ps to 233 ps, 320 ps to 296 ps, 360 ps to 351 ps), because each of its nodes needs about 2.7 stage delays to swing, and the last loaded node, which also carries the output stage's gates, took 40 ps more off a lone one at ss_bcs (256 ps on sb12, 216 ps on sb16) | Three attempts below. The best, attempts 2 and 3 together, is kept: the lone one now reaches the slicer input at ss_bcs, 224 ps wide (87 ps lost), and the bench loses 16, 28 and 10 ps at tt, slow and fast, now on the lone zero (441.5 to 425.5, 426 to 398 and 442 to 431.75 ps; `benches/rx_lc_lone.sp`, schematic preamp, commit e259aac). Open at ss_bcs: the deskew's floor is set by its stage delay, and a lower one needs more, shorter-loaded stages |
| Attempt 1: out's inverter pull-up 2 to 3 µm and outb's pull-down 1 to 1.5 µm, so both outputs favour a one | The lone one reached the slicer input at ss_bcs (311.5 ps at the preamp, 313.6 ps at the converter, 264 ps at the slicer input), but the lone zero lost 43.5 ps there, and the bench lost 23.5 ps at tt and 44.5 ps at slow, again on the lone zero | Moving outb's threshold widened its ones as much as its zeros narrowed, where outb already matched the differential width. Dropped |
| Attempt 2: out's inverter pull-up alone 2 to 3 µm | out and outb within 4 ps of each other at ss_bcs (292 and 288 ps for the lone one, 432 and 430 ps for the lone zero); lone one at ss_bcs 311.5, 288 and 195.75 ps at the preamp, converter and slicer input, so it now arrives; losses 13.75, 28 and 10.25 ps at tt, slow and fast; converter supply 546 µW at ss_bcs against 545 µW. The raised threshold puts a systematic 1.2 mV into `benches/rx_offset.sp` at tt without mismatch (0.8 to 2.4 mV at the crossed corners), where it read 0 mV before | Kept with attempt 3, still short at ss_bcs, where the deskew takes 92 ps off a 288 ps pulse |
| Attempt 3: attempt 2, with deskew stage 16 at twice the width (0.9 and 1.8 µm) and the s16 and sb16 units at 1.69 µm (a minimum unit there is worth 0.455 of a step against 0.82 before) | Lone one at ss_bcs 224.25 ps at the slicer input (87.25 ps lost); `benches/deskew.sp` largest step 11.8, 19.0 and 7.4 ps, range 689, 1111 and 429 ps, DNL 0.075, 0.074 and 0.081 LSB, rise minus fall at most 3.0, 5.1 and 1.9 ps at tt, slow and fast; `benches/deskew_prbs.sp` at slow loses no crossing, spread 5.7, 4.7, 5.3 and 13.2 ps at codes 0, 31, 32 and 63 (5.9, 3.5, 4.1 and 12.7 ps before) and 3.3 to 4.4% more energy a bit (0.134 against 0.129 pJ at code 32), under 1% of the data path's supply with the preamp and converter; rx_offset over its 30 mismatch samples at tt at most 11.6 mV (12.8 mV before) | Kept, the best of the three. Three attempts failed at ss_bcs, so the work stopped here |

## 3 Sampling and Deserializing

| Failure | Cause | Fix |
|---|---|---|
| Slicer q fell 202 to 221 ps after clk at tt | The second NAND of the SR latch switched through a heavily loaded q node | Set pull-ups of 2 µm, feedback pull-ups of 0.5 µm and larger input and cross pairs; clk to q is now 174 ps at tt (`benches/slicer.sp`) |
| A -20 mV input was not resolved after a decision of 1 | The StrongARM outputs drove the top device of the NAND stacks, so their load depended on the latch state (over 20 mV of hysteresis) | The outputs drive the grounded device of each stack |
| load rose only about 110 ps before rising edge 5 at tt | load was decoded after the falling edge through a flop, a keeper, a 3-input NAND and the 80 fF driver | The next state is decoded half a period earlier into its own flop; setup is 205 ps at tt and 91 ps at slow (`benches/divider_demux.sp`) |
| With the gate closed within 1 ns of the postamble, the divider made one rck edge of two and the burst's last word was lost (`benches/gate_close.sp` at tt, starve 15) | `open` reset the divider at once, while the last strobe edges were still up to 1.43 ns away in the delay line and tree | The reset asserts only after `open` has been low for an RC delay (rppd and cap_cmim), 2.15 ns at tt and 2.78 ns at slow, and releases about 100 ps after `open` rises; two rck edges at every phase at tt and slow |
| The first reset RC gave 3.16 ns at tt and 4.08 ns at slow, longer than the 3.5 ns gap between the bursts of `benches/divider_demux.sp` | The resistor was sized for margin only | The rppd was shortened from 40 to 26 µm and its charging PMOS widened to 2 µm |
| At slow the slicer does not resolve ±20 mV and clk to q is 239 ps | The input pair's current is too low at a 0.57 V common mode at ss and 105 °C | Wider pair (4 µm), tail (6 µm) and cross pair (3 µm). It now resolves 7.9 mV at slow with 225 ps clk to q and an 18.8 ps aperture, and 0.45 mV at tt with 161 ps (`benches/slicer.sp`). Its clock load rose from about 9 to 15 fF, and its kickback into 500 Ω from 25 to 41 mV at slow. The deskew output stage was doubled to 1.8 and 3.6 µm for that load |
| `benches/dqs_delay.sp` with eight real demuxes ran for over 40 minutes at tt | Each demux is 250 transistors, while the tree sees only its clock stage | The byte's demuxes are their clock stage (`demux_clock`) with the flops' clock-pin capacitance, in the bench and in the lane |
| The slicer's sampling offset and aperture were taken with a clock edge about a third as long as the lane's (a 50 ps pulse through 100 Ω) | The slicer block run drove each slicer from an ideal pulse, while the tree's last stage drives about 354 fF of wire, eight slicer pairs and nine clock inverters | The slicer block run clocks every slot through a copy of dqs_tree with the byte's whole clock load (eight bit loads, spine and divider), each slot's clock pin copying the tree's clk through a unity-gain source. The clock pin's 20 to 80% times are 73.5 and 60.2 ps at tt and 99.1 and 83.9 ps at slow, rise and fall (slicer block runs at gear, trtol=1 and a 10 ps step, made outside sign-off on commit 1fd14af), against 100 and 85 ps in the slow lane. The sampling offset moved from 40.7, 44.8 and 32.5 ps to 44.8, 52.8 and 32.1 ps at tt, slow and fast, and the aperture, taken where the decision slows by 10%, from 5.9, 18.8 and 2.4 ps to 59, 95 and 55 ps, because a data edge inside the slow clock edge stretches the decision from 66 to 131 ps at tt while it is still decided right. The tree copy's delay moves the clock pins 135 to 240 ps behind the tree input, so the data grid spans -100 to +150 ps in 5 ps steps around a 200 ps lead. Open: the aperture so taken costs the margins half its width each side, and a sharper clock at the slicer pins is the fix. The unity-gain source was later removed. Since commit 3fdd94f the slots hang on the legs of nine whole tree copies, each leg under the lane's leg load, and the falling-edge slicer is measured on clkb, at four to five times the earlier CPU (README section 1.1) |
| At slow_cold `benches/slicer.sp` stopped because a search ended at its limit | At ss, 1.14 V and -20 °C the slicer does not decide a small input at the 0.57 V common mode within the 450 ps high phase: with a 20 mV step its outputs on and op fall only to 0.79 and 0.69 V by the clock's fall. The step slicer's latch also came out of the operating point near mid-rail, so an undecided slicer left q where the solver put it and a search read that as a decision | The step slicer's latch starts holding the sign of the input before the step (`.ic`), the input search runs by bisection in 12 steps from 0.1 mV to the full swing, and the 20 mV aperture steps are left out where the slicer does not resolve 20 mV (`small_steps_measured = 0`). The bench then runs through at slow_cold and gives 107 mV as the smallest resolved input and 229 ps clk to q. At tt it gives 0.39 mV, 161 ps and a 5.8 ps aperture against 0.45 mV, 161 ps and 5.9 ps before. Open: the slicer does not resolve ±20 mV at slow_cold |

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
| The last starve step (14 to 15) is 85 ps, against 60 ps, while the others are 38 to 48 ps (`benches/dqs_delay.sp` at tt, delay 568 ps at code 0 and 1207 ps at code 15) | The last starved cell drove the dcd trim stage directly | Two fixed cells behind the last starved cell, and four ahead of the first, which also add about 190 ps of CMOS delay so that strobe and data track over corners. Steps are 38.1 to 47.1 ps at tt, 41.6 to 47.9 ps at slow and 32.3 to 43.7 ps at fast, range 636, 679 and 564 ps, spread 1.48 between corners (`benches/dqs_delay.sp`) |
| Starve steps alternated 33 and 43 ps | The NMOS and PMOS starve currents were unequal | Starve devices rebalanced to 2.0 and 3.5 µm, steps within ±2.5 ps at tt |
| The first starve step was 52 to 56 ps | The first starved cell sees a sharp input edge | Its starve devices are 1.15 times wider |
| The bench showed odd steps at high codes and a late code-15 falling edge at slow | The code changed while the measured edge was still in the line | 4 ns code segments in `benches/dqs_delay.sp` |
| At fast_hot_low the dqs_delay range is 433 ps with 24 to 30 ps steps, against 550 ps (`benches/dqs_delay.sp`, crossed corner) | The constant-gm current rises 50% with the low-resistance corner at 105 °C, which shrinks every step | Closed by the threshold-referenced starve reference below (figures in `doc/crossed_corners.md`) |
| Strobe minus data at starve 8 and deskew 32 fell from 363 to 291 and 214 ps at -20, 27 and 105 °C at tt, 149 ps over the range, with the range falling from 763 to 501 ps (`benches/dqs_delay.sp` at tt_cold, tt and tt_hot, constant-gm starve current) | The starve current copied the constant-gm reference, which rises from 17.5 to 25.9 µA over the range, while the data path is CMOS and slows by 41 ps | Three attempts below, the third kept |
| Attempt 1: an ideal 20 µA starve current at every corner (the same bench with a current source in place of the bias block) | Strobe minus data 320, 299 and 275 ps at -20, 27 and 105 °C, 45 ps of drift, with the range falling from 686 to 607 ps. At constant current a starved cell's delay falls about 12% over the range, while the CMOS parts of both paths slow alike (38 and 41 ps). Over the corners the range is 698 ps at slow, 632 ps at fast and 580 ps at fast_hot_low, so the delay at constant current grows about 15% at ss and 1.14 V | The current must fall about 12% from -20 to 105 °C and rise at ss. Taken as the design target |
| Attempt 2: a threshold-referenced current (Vgs of a weak-inversion NMOS across 36 kΩ of rppd, which falls 21% over the range and rises with the threshold) with 15% of the constant-gm current added | Drift 14 ps (320, 311 and 306 ps), range 577 ps at fast, but the largest step at slow_cold 62.9 ps against 60 ps. The constant-gm share is smallest at slow_cold (wcs, cold) and largest at fast (bcs), which spreads the current over the corners by 1.22 | Dropped |
| Attempt 3: the threshold-referenced current alone, 19.4 µA at tt | Drift +20 ps (306, 309 and 326 ps at -20, 27 and 105 °C), largest step 58.4 ps at slow_cold and 58.1 ps at slow, range 574 ps at fast (`benches/dqs_delay.sp`, schematic, commit 3344294's circuits before the deskew's stage 16 was widened). Eight strobe cycles of warm-up before the first code moved no step by more than 0.05 ps, so the 62.9 ps step of attempt 2 was the circuit's own | Kept. These bench figures run at gear at its default truncation limit, a control never compared with a reference run; the drift run with block runs is in the README |
| `benches/dqs_delay.sp` does not start at slow_cold | Every node went to NaN while the operating point was sought, with or without the bias block, with gmin or source stepping and under KLU. With an ideal resistor in place of the divider's rppd it converged, and the divider alone starts | The bench ramps its supplies over 5 ns as the lane does and starts the strobe after 30 ns of bias settling |
| At slow_cold the gate passed a whole strobe pulse (941 mV) after gate_en closed 100 ps before a rising edge | The gate latch was too slow for such a late gate_en edge | Pass gate, latch and open inverters widened; the closed peak is now 8.6 mV |
| In the lane the first strobe high time after the static preamble is 434 ps at tt, 392 ps at slow and 440 ps at fast, and it settles over about ten cycles to about 487 ps (`signoff run signoff/lane.toml`, `strobe_high_first1_ps`) | The channel's tail shortens the first pulse at the pad (34 ps at tt). The receiver narrows the shortfall to about 20 ps, and the old delay line's bias, which moved with the strobe's first edges, added the rest | With the stiffer starve bias the clock pins see 467, 481, 488 and 491 ps against 496 ps settled at tt (`benches/strobe_start.py`); the tree adds about 6 ps of the shortfall, not yet explained. The first cycles are a measured term of the model (`strobe_first_ps`) |
| With the toggling preamble the slow model margins were 0.239 and 0.250 UI (early, late), the settled cycles setting both, and the slicer's aperture with the lane's clock-pin edge was 93.9 ps at slow against 18.8 ps with an ideal edge (model bench at slow, commit ad61a9f, extracted preamp) | The slicer decides over the whole 20-80% clock edge, 99 ps rising at slow. The tree was sized for delay, a fanout of 3.7 into the 220 fF of slicer and demux clock gates and wire that its sizing counts | The last two stages at twice the delay-optimal widths gave 61 ps rising edges, an aperture of 72.1 ps at slow (77.1 ps at 1.5 times, slicer block run at slow) and margins of 0.257 and 0.277 UI at slow with the toggling preamble (model bench and CI run of commit 61a728b), but the first stage then drove twice its load, and strobe minus data at mid codes rose from 334 and 349 ps to 352 and 362 ps at tt and fast, past the 350 ps edge of its design target. Every stage at twice the width (2.0 µm first stage, 9 fF on the delay line) keeps the edge (58 ps, aperture 71.3 ps at slow) and gives 312 and 327 ps of strobe minus data at tt and fast in `benches/dqs_delay.sp` (345 and 351 ps with the last two stages alone, 328 and 339 ps before), with the line's steps and range unchanged. Kept. In the CI run of commit 1ddb9f3 the slow margins are 0.259 and 0.280 UI, the aperture 71.3 ps and strobe minus data 318, 246 and 338 ps at tt, slow and fast (block runs) |
| After the static preamble the first strobe edges at the clock pins at slow sat +38.0 ps (rise 1) and -34.2 ps (fall 1) from their settled positions, against +26.3 and -8.9 ps at the pad, and after the toggling preamble -5.1 and -4.2 ps (`benches/strobe_start.py` at slow and mid codes, DQS half through the channel, commit 793a0c8, schematic) | Found node by node: the gate output follows the pad within 5 ps, and dqs_delay adds the rest. Two terms. The starved cells carry part of a short high time into the next edges (a gate high-time shortfall of 31 ps on the first cycle left the line as 73 ps, and about 1.45 times on the next cycles) and delay the first rise after an idle. The starve bias moves with the burst: the starved cells' drains leave their idle levels as the strobe starts, and their overlap pulls pbias 7 mV down and nbias 3.7 mV up, which recovered with about 2.5 ns. A probe copy with ideal sources on pbias and nbias still added +21 and -15 ps in the static mode, so the first term is the larger there, while after the toggling preamble, whose two cycles settle the pad and the line's nodes, the bias term was what remained | The toggling preamble takes the first term, and the reference diodes carry four times their current (160 and 480 µA) for the second. After the toggling preamble the first four edges at the clock pins sit within 1.2 ps of their settled positions at tt, slow and fast. After the static preamble they are +11.6/-16.0, +40.7/-29.2 and +8.4/-13.7 ps (rise 1/fall 1) at tt, slow and fast with the pad at +26.5, +26.3 and +26.6 ps on rise 1 (`benches/strobe_start.py`, commit 7a4b063) |
| Attempt on the static mode's first edges: the four times stiffer starve bias alone | 25.2 ps of the line's own share on fall 1 at slow fell to 20.3 ps, and rise 1 rose from 11.7 to 14.4 ps, because the bias term had partly cancelled the other on the rising edge | Kept for the toggling mode. The static preamble's first edges stay outside the 15 ps target, beginning with the channel's own 26 ps at the pad, which no receiver change removes; the rows are judged with the toggling preamble |
| The slow lane reads 4 of 128 bits wrong, every one a lone one on an even bit after a run of zeros (bits 6, 18, 20 and 34), with codes 9, 5 and 9 and a 459 mV eye at the preamp (`make lane-slow`) | Not yet analysed. The preamp eye is open, so the pulse is lost after it: in rx_lc, in the deskew at slow, or in the rising-edge slicer, which does not resolve ±20 mV at slow | Open, listed under prbs7_errors in `signoff/pending` |
| At slow the first rise of a burst after the idle reaches the slicer inputs 84 ps later than a rise after six zeros, at deskew code 32, while the converter adds only 0.6 ps to it (`benches/data_memory.sp` at slow). In a longer-pattern version of that deck the shift was 144 ps with the code pins tied to 0 and none with them tied to 63. This is the late bit 6 of the slow lane, and in the lane the fall right after it takes 1817 ps after the preamp, and the falls after lone ones at bits 19 to 35 take 1862 to 1894 ps, against 1889 to 1907 ps after bit 40 (`benches/lane.py` at slow, commit d95dcbf, and the CI run of commit 52fb520, read from the waves) | Every open switch leaves its cap_cmim bottom plate floating on the stage node, and the charge of a floating plate depends on how long its node has been still, so the first swings after an idle see a different load. Closed switches hold their plates, which is why code 63 shows nothing | Three deskews without floating plates were tried and dropped (attempts 1 to 3 below). The fourth was kept: an open unit's switch goes to the rail its node idles at (attempt 4 below) |
| Attempt 1 on the floating plates: each unit's bottom plate on vss and its top plate switched to the stage node by a transmission gate (0.3 µm each side), on all 16 nodes | The first-rise shift was gone (0.1 ps), but the largest step at slow was 31.9 ps, the range 1769 ps and the DNL 0.38 LSB, with 374 transistors | Loads on adjacent nodes make the step grow with the code, and the gate's diffusions add to every unit. Dropped |
| Attempt 2: transmission gates with the loads on the eight odd nodes only (loaded stages at 0.55 µm, double units on 0.6 µm gates, 250 transistors) | It met the block limits with margin (largest step 11.8, 18.0 and 7.9 ps, range 693, 1043 and 471 ps, DNL at most 0.087 LSB at tt, slow and fast) within 55 ps of the present code-32 delay, and the first-rise shift was 0.9 ps. But at slow `benches/deskew_prbs.sp` lost 11 crossings at code 63 and spread 19.6 ps at code 31 against 2.3 ps, and a lone zero and a lone one lost 33 and 55 ps against 25 and 29 ps | At 1.14 V the gate in the plate's path is nearly off around mid-swing, so the plate catches up after the edge, and the doubled load on every other node slows those edges too much for 2 Gb/s at high codes. Dropped |
| Attempt 3: the bottom-plate NMOS kept, and an open unit's plate shorted to its own node by a minimum gate | The first-rise shift was 0.5 ps and PRBS7 lost nothing at slow, but the fast range fell to 293 ps on all 16 nodes and to 345 ps on the odd nodes, under 400 ps, and a narrower chain that restored it took code 63 past 2.3 ns at slow and lost 64 crossings there | The open units' plate parasitics now hang on the nodes, which raised the slow-to-fast delay ratio from 2.6 to between 2.8 and 2.9, while 63 steps of at most 20 ps at slow and a 400 ps range at fast need a ratio near 2.6. Dropped. The next attempt is a shorted open unit with a much smaller plate parasitic on all 16 nodes |
| Attempt 4: an NMOS switch to vss on nodes that idle low (s1, s3 and sb2, sb4 and so on) and a PMOS switch to vdd on nodes that idle high, so an open unit's plate rests at the rail its node idles at and the node's first swing takes it toward the other rail, never past its own. With a single-finger 0.6 µm PMOS, rise minus fall was +6.1 and -4.7 ps at slow, the fast range 415 ps and code 0 33 ps slower (`benches/deskew.sp`) | The single-finger PMOS put 0.55 fF of junction on the plates of the high-idle nodes against 0.33 fF for the NMOS, so the two kinds of node were loaded unequally and rise and fall saw different loads | The PMOS is two 0.3 µm fingers on one drain, 3.8 kΩ and 0.40 fF against the NMOS's 3.6 kΩ and 0.33 fF at slow. Rise minus fall is at most 2.5, 3.9 and 2.0 ps at tt, slow and fast, range 692, 1117 and 430 ps, largest step 11.6, 18.6 and 7.3 ps (`benches/deskew.sp`), and the first rise and first fall after the idle pass within 0.6 ps of the settled ones at codes 0, 31, 32 and 63 and after a start in power-down (`benches/data_memory.sp` at slow, against 145, 86 and 85 ps at codes 0, 31 and 32 with the floating plates) |
| The steps into codes 16, 32 and 48 were 0.82 of a step, DNL 0.19 LSB at every corner | The units on s16 and sb16 sit before the wide output stage, which hides part of their load | Units of 1.26 µm square on s16 and sb16; DNL 0.096, 0.086 and 0.115 LSB at tt, slow and fast. Moving code0 to s16 instead raised the largest slow step to 19.6 ps and was dropped |
| Rise minus fall drifts by -7.5 ps from code 0 to code 63 at slow | A closed switch conducts in reverse on one kind of edge of its node. With the switch kinds swapped, code 63 gives +3.1 ps in place of -3.9 ps, and 25% stronger switches moved it by 0.3 ps | Kept, within the 10 ps target at every code and corner |
| Opening a switch kicks its plate about 0.1 V past its rail (-0.37 V at slow), and a probe deck stepping codes 0, 32, 63 and 0 saw the first rise after the change from 63 to 0 come 7.4 ps late at slow | The gate's falling edge couples into the floating plate through the overlap capacitance | Open, within the 10 ps target. Codes change only between bursts, and the deskew bench, which counts up, sees at most 0.3 ps of it |
| The fast range is 430 ps against the 440 ps design target (432 ps before), and a full node switches about 71 ps at slow against 70 ps | Slow steps are 2.6 times the fast ones, so 440 ps at fast needs about 19.4 ps steps at slow, within 0.6 ps of the 20 ps row | Kept. deskew_range holds at least 400 ps at every corner |
| With the converter and deskew of attempt 3 (section 2), `benches/data_memory.sp` found no operating point at slow: gmin stepping and source stepping failed, and the first time step was too small at an ESD diode of the pad. The same deck with the earlier converter and deskew found one | The five copies of the path with their pads, bias block and open deskew plates give a poorly conditioned operating point, and a small change in the circuit decides whether the stepping finds it | Every source of the deck (supplies, VREF, the bench sinks and pd) follows a 1 ns ramp from zero, and the line then idles until its first edge at 24 ns. At slow every first edge lands within 0.7 ps of its settled one at codes 0, 31, 32 and 63, and after the power-down 1.67 and 1.44 ps early (246 CPU s), against 0.67 ps and 1.89 and 1.43 ps early from the operating point with the earlier circuits |
| The first strobe table read 330 ps at starve 0 | The strobe runs without a break, so the delay is ambiguous by whole periods and the next clock edge belonged to an earlier pad edge | The nth pad edge is paired with the nth edge at the clock pins; the table now reads 1308 ps at starve 0 |
| With one step size the largest deskew step was 19.0 ps at slow, 11.8 ps at tt and 7.4 ps at fast, and training by pass or fail codes places a bit only to within about a step, so the slow byte missed its 10 ps centring rule and its 0.25 UI early margin | CMOS delay spreads 2.6 times over the corners, so one step cannot stay near 10 ps at slow and still give 440 ps of range at fast | Four step settings, chosen by training (section 4.1) |
| In the first build of the split unit the step into code 8 took 44 ps at tt against about 11.4 ps for the others (setting 3, codes 0 to 17, a probe copy of `benches/deskew.sp`) | The input stage had kept its 0.45 µm, and the units on s1 are four times the earlier ones, so each of them took four steps there | The input stage is at the chain's 1.8 µm, which puts 5.4 µm of gate on each rx_lc output in place of 1.35 µm |
| With a 0.3 µm switch on every part, rise minus fall reached -17.0 ps at slow, and the DNL was 0.29 to 0.34 LSB with the step into code 16 at 0.66 of a step on the rise (`benches/deskew.sp` at slow, settings 0 to 2, commit 14e4d0a) | The z and y parts (3.3 and 3.8 fF) put up to 14 ps of RC behind one switch, so their plates swing further during an edge. A closed switch conducts harder once its plate is pushed past its rail, which happens on the edges back to the idle level. The parts held on at code 0 gave -10 and -14 ps there in settings 0 and 1 | Each switch is sized with its part (0.30, 0.47 and 0.54 µm of NMOS, the PMOS at twice that in two fingers), so every part has the x part's RC. Rise minus fall is at most 4.1 ps and the DNL at most 0.047 LSB at slow |
| With the sized switches the s16 units at 2.7 times the unit gave 1.05 to 1.10 of a step into codes 16, 32 and 48, and the largest step at slow in setting 3 was 20.7 ps against 20 ps (probe copy at slow) | The stronger switches expose more of each s16 unit's load | s16 units at 2.5 times the unit, and s15 units at 1.03 in place of 1.06, since the s15 unit was 2.5% above its neighbours. The largest step at slow in setting 3 is 19.45 ps |
| The delay at code 32 was 1520 ps at slow and 1021 ps at tt, 71 and 46 ps short of the 1591 and 1067 ps that the strobe path was matched to, so strobe minus data at starve 8 and deskew 32 would have risen by as much | The node wire estimate had stayed at 1 fF while each node grew to twelve top plates and gates four times as wide | 2.5 fF of wire on each node, for a row of twelve plates of about 25 µm at 0.1 fF/µm. Code 32 is now 1573, 1058 and 732 ps at slow, tt and fast, 18 and 9 ps short and 0.6 ps long (section 4.1) |
| Setting 1 at slow has a 11.35 ps largest step, setting 1 at tt 431 ps of range, and a whole node at slow in setting 3 carries four steps, about 75 ps of switched delay against 70 ps | The settings are 1.44, 1.31 and 1.30 apart, and 0.41 and 0.59 of the unit cannot both lie within 10 ps at slow | Open. At each corner the setting that training picks meets its targets, and the neighbours listed here miss them |

### 4.1 Deskew Step Settings

Each of the 63 units of a chain is three cap_cmim parts, x, z and y, at 0.23, 0.36 and 0.41 of the unit's 9.3 fF, each behind a switch of its own to the rail its node idles at. The step pins select the parts in use, and a part that the setting leaves unused is held at its state at code 32, where th1 to th4 are on and th5 to th7 and the binary lines are off. Each line is copied once for each part in the decoder (`deskew_hold_on`, `deskew_hold_off`), so the delay at code 32 does not depend on the setting. x is the kit's smallest cap_cmim, a 1.14 µm square, so the unit is about four times the earlier 2.1 fF unit. The chain stages are 1.8 and 3.6 µm (NMOS and PMOS), stage 16 is 3.6 and 7.2 µm and the output stage 7.2 and 14.4 µm, so that one unit in setting 3 gives about the earlier step. Training picks setting 0 at slow, 2 at tt and 3 at fast.

The settings select the parts below.

| step1 step0 | Setting | Parts in use | Share of the unit |
|---|---|---|---|
| 0 0 | 0 | y | 0.41 |
| 0 1 | 1 | x, z | 0.59 |
| 1 0 | 2 | y, z | 0.77 |
| 1 1 | 3 | x, z, y | 1.00 |

The table gives the deskew bench's figures (schematic). Every run is `python -m model.spice` on `benches/deskew.sp`, or on a copy of it with `setting` changed, with the circuits of commit f2ac034. The sign-off run judges setting 3.

| Corner | Setting | Largest step (ps) | Smallest step (ps) | Range (ps) | DNL (LSB) | Code 32, rise and fall (ps) | Rise minus fall, largest (ps) | CPU s |
|---|---|---|---|---|---|---|---|---|
| slow | 0 | 7.99 | 7.43 | 488.7 | 0.042 | 1573.2, 1575.5 | 3.24 | 389 |
| slow | 1 | 11.35 | 10.58 | 690.2 | 0.035 | 1573.2, 1575.6 | 3.39 | 368 |
| slow | 2 | 15.07 | 13.93 | 913.1 | 0.039 | 1573.2, 1575.6 | 3.81 | 361 |
| slow | 3 | 19.45 | 17.74 | 1173.4 | 0.047 | 1573.3, 1575.7 | 4.10 | 366 |
| tt | 1 | 7.13 | 6.61 | 431.0 | 0.041 | 1058.0, 1059.4 | 2.15 | 359 |
| tt | 2 | 9.55 | 8.70 | 570.1 | 0.049 | 1058.1, 1059.5 | 2.37 | 362 |
| fast | 3 | 7.84 | 6.97 | 462.9 | 0.060 | 731.6, 731.6 | 2.09 | 354 |

The delay at code 32 agrees within 0.1 ps between the settings measured at each corner, against the 1591, 1067 and 731 ps of the single-step cell at slow, tt and fast. Every bench is monotonic. At slow in setting 3 a whole node carries four steps, about 75 ps of switched delay, which is inferred from the steps and was not measured node by node.

`python -m model.converge --corner slow --decks deskew` (commit f2ac034, setting 3) left none of the 132 figures outside its allowance. The worst was the rise at code 1, +0.62 of 1.00 ps, at 366 CPU s own and 727 CPU s at the reference. Setting 0 at slow, a copy of the deck run at its own control and at the reference with `RUN_CONTROL=reference` and judged by `python -m model.converge --compare-only`, also left none of 132 figures outside its allowance. Its worst was the fall at code 1, +0.43 of 1.33 ps, at 389 and 805 CPU s.

The block runs `deskew_codes0` and `data_path32` (`python -m model.blocks --corner tt --only deskew_codes0,data_path32`, setting 3 by the decks' default, commit d6d16da) ran through with the new step pins, at 148 and 503 CPU s. Their figures were not compared.

The wider input stage loads the converter. `benches/rx_lc_lone.sp` at slow (setting 3, schematic preamp, commit cff226f, 115 CPU s) loses 37.9 ps of the lone bits against 30.4 ps with the single-step cell (the deck and circuits of commit a344a96, 43 CPU s). The converter's delay rises from 274.4 and 280.8 ps to 310.0 and 317.7 ps (rise and fall), and pad to slicer input takes 2151.4 and 2158.6 ps against 2129.6 and 2133.6 ps, so strobe minus data at starve 8 and deskew 32 would fall by about 22 ps at slow. Rise minus fall at the slicer input is -7.2 ps against -4.0 ps. These transients are not shown converged.

Not run: settings 0 to 2 at fast, settings 0 and 3 at tt, the crossed corners, `benches/deskew_prbs.sp`, `benches/data_memory.sp`, `benches/rx_lc_lone.sp` at ss_bcs, the other block runs, the block runs at slow and fast, and the lane.

## 5 Channel

| Failure | Cause | Fix |
|---|---|---|
| The R-C dielectric ladder missed C by ±4.5% | A constant loss tangent with a constant C is not causal | A wideband Debye dielectric from 1 kHz to 1 THz; C now fits within 0.2% |
| A ladder 50 ps late still passed the pulse comparison | The rms error over a 10 ns window was diluted by the quiet tail | The rms is taken where the reference exceeds 5% of its peak, plus 0.5 ns each side |
| Far-end crosstalk is 2.85 mV per aggressor for a 0.36 V step with 40 Ω terminations (`far_end_crosstalk` of the channel model), not the 8 mV of the plan | The plan's figure holds for a lossless line (9.7 mV); the 5 dB loss shrinks the far-end pulse | Coupling kept at Cm/C 0.04 and Lm/L 0.06 as specified; the figure is recorded, and the margin budget keeps its 25 ps for crosstalk |

## 6 Logic

Figures in this section come from the logic bench on the model (`benches/logic/run.py`).

| Failure | Cause | Fix |
|---|---|---|
| Gate training failed with "no strobe" (error 1) at rck phases from 2 to 5 ns | A toggling rck flag showed no change after a burst's four rck edges | A sticky "rck seen" flag, reset while the gate is closed |
| The zero-skew case flagged a split pass region, and centring errors reached 25.8 ps | At edge codes only the early first falling edge lies outside the eye, and the bit reads right by chance | Pass runs shorter than four codes are ignored, and each window edge is probed three more times; worst centring error 14.7 ps |
| On a fast-like timing file the deskew step ended with error 9 and then timed out at 1,163 word clocks | A starve shift of three or four codes moved the visible edge off code 0 | A one-code partial shift, a fallback to the common window width, and a one-code starve move by the measured shift |
| On the same file the whole byte ended 30 ps late | Chance passes inflated the measured strobe shift | The smallest shift over the bits is taken, after the edges are confirmed; 18.4 ps worst |
| At fast the four ±150 ps skew sets ended with DeskewShift (error 9) and mid codes, and their margins were -0.104 UI late (model bench on the block file of the CI run of commit 622ff3b) | A window spans about 52 of the 64 deskew codes at fast, so every window of those sets is cut at code 0 or 63 and stays cut one starve code away, which left no whole window to take the width from | A side with no whole window is swept again four starve codes away. Sweeping one to four codes in turn ran the deskew step out of its 1,000 word clocks (error 11), so the second partial sweep starts three measured shifts in, a hidden edge not found is not probed, and the time-outs are 560 word clocks for the coarse step (which needs about 430) and 1,320 for the deskew step. The four sets then trained in 1,052 to 1,117 word clocks |
| After that fix, bits of one skew set with equal skews ended up to three codes apart at fast (18.6 ps off centre) | Each bit took the strobe shift of its own partial sweep, and chance passes past the ragged edge at the shifted strobe lengthen a bit's count | Each bit of a partial sweep takes the smallest shift of the sweep, and both edges at the shifted strobe are probed three more times. Worst centring error at fast 11.5 ps, with two of nine cases over 10 ps, against seven before; margins 0.315 and 0.316 UI (same block file) |
| Two of nine skew sets at tt ended a bit one deskew code (12.0 and 10.4 ps) from the centre of its whole-burst window (model bench in the CI run of commit 5fdd998) | With three probes of each edge code, a code whose only failing bits are the first strobe cycles still passes all three about one time in eight | Each edge code is probed five times. On the block files of that CI run every set then trained within 8.3 ps at tt and 5.0 ps at fast, in at most 731 and 1,386 word clocks. At slow four sets stay 12.5 to 13.5 ps off, because a starve move shifts every deskew code by a whole number of codes, where a starve step is 41 to 52 ps, or 2.3 to 2.9 deskew codes, at slow |
| An incomplete `always_comb` was not caught by synthesis | `read_slang` builds a logic loop, not a latch cell | `check -assert` in `make synth` |
| The logic bench judged centring by 10 ps plus half a deskew step, so a bit 14.7 ps off passed at tt | The allowance was added for the step size of the tt timing file | The rule is exactly 10 ps. Two cases still miss: at tt `phase_6000` ends bit 6 at deskew 32 (14.7 ps off), because at codes 47 and 48 only bit 1 of the burst, the first falling edge, lies outside the eye, so a burst there reads right about half the time and code 47 passed the sweep and all five probes; on the slow trial file `mixed_b` ends 10.7 ps off, because an 18.4 ps deskew step cannot place a bit within 10 ps of every window centre. Both stay in the bench as counted failures |
| On the fast trial file the skew set {-120, 120, -150, -30, 0, -75, -30, 75} trained every bit two codes late (20.4 ps) and ended done, and {30, -75, 75, -150, -120, 150, -120, 30} ended 18.8 ps off | The confirm pass of a partial sweep updated the strobe shift but not the delta that the final starve move adds | The confirm pass sets its side's delta from its final shift; 6.0 and 4.4 ps |
| An override gate slot of 31 made every checked read time out with 32 errors a bit | The checker's 5-bit window index wrapped to 0 | The index is one bit wider |
| The sequencer's per-bit registers could not go into the packed register struct as arrays | Icarus 13 rejects a variable index into a member of a packed struct or into an array of structs ("Array/part index expressions must be constant here", or an assertion abort) | Each bit's registers are a packed struct in one flat vector, read and written through an indexed part-select into a local copy. The trained codes, word clocks and centring of all 33 logic-bench cases are unchanged, and Yosys gives 30,512 cells against 29,521, the extra ones wide multiplexers over the flat vector |
| In the toggling mode the static gate rule, the gate opening one slot ahead of the first rck's slot, lost the first preamble edge in phase_1810 at tt, where the first rck falls 10 ps into its word clock, and the gate step ended with GateVerify (error 3) after 47 word clocks (logic bench, toggling cases, on commit d822778 with `gate_en_o` taken from the rising-edge register for both modes) | The first preamble edge reaches the gate 6.25 ns + d ahead of the first rck, so a gate opened 8 ns before the rck's word clock misses it when the rck is less than d − 1.67 ns into that word clock (0.03 ns at tt). The divider then counted from a later edge, and the verify bursts came back short | In the toggling mode `gate_en_o` comes from a falling-edge register and opens 12 ns ahead of the rck's word clock, and codes change one word clock earlier (Read Logic, section 4.3). Every toggling case on the tt file then passes, phase_1790 and phase_1810 included (logic bench on commit fb26faa) |
| In the toggling mode six of the seven skew sets on the slow trial file end 11.2 to 15.2 ps from their whole-burst window centres (logic bench on commit fb26faa) | The toggling preamble widens the whole-burst window there to 16 deskew codes, so its centre falls on a half code, which the final choice rounds up. With an 18.4 ps deskew step the edges, and so the centre, are known only to a code, as for mixed_b in the static mode | Open. The sets stay in the bench as counted failures |
| At fast the model bench's set with one bit 150 ps late and seven 150 ps early ended with the fail flag and error 9 (DeskewShift), codes at mid and a late margin of -0.198 UI, where the same set trained in the CI run of commit 9ca639a (model bench, CI run of commit e48d3a0, threshold-referenced starve current, strobe minus data at fast 349 ps against 333 ps) | Read from the run's timing file with `model/capture.py`: at fast the eye is 398 ps wide against 430 ps of deskew range, so with 300 ps between the late bit and the others every window is cut at code 0 or 63 at the coarse step's starve code 4. The early bits show both edges only at starve 1 (codes 3 to 60) and the late bit only at starve 9 (codes 5 to 61), the partial sweeps run at starve 0, 3, 5 and 8, and the final step finds no resolved bit whose width it could lend to the cut ones | The set trains at fast since the sharper clock tree (CI run of commit 1ddb9f3), and the partial sweep further out now goes as far as the nearest visible edge allows (next rows) |
| At fast the model bench's bytes with every bit at one common offset of -24, -27, -63 or -66 ps ended with DeskewShift (error 9) and mid codes, and 9 of 101 common offsets from -150 to +150 ps in 3 ps steps did (`make train-sweep` with the deskew step of commit 528ad72 on `tests/cases/timing_fast_blocks.json`, the timing file of `benches/lane.py --mode model --preamble toggle --corner fast` on the circuits of that commit, extracted preamp) | A 402 ps window spans 59 of the 64 deskew codes and a starve step about six, so for about 6 ps of offset in every starve step the window is cut at code 0 at the trained starve code and at code 63 one code later (at starve 0, -147 ps, it is still cut one code later). The partial sweep found the hidden edge but lost the visible one, so it measured no strobe shift, and no window of the byte was whole | When no window of the byte can be placed after both sides, the cut windows are swept again two starve codes away. A window that lost its visible edge one code away takes the move of its hidden edge from one code to two as the shift of the first step, and one still cut there takes twice the shift measured one code away (Read Logic, section 5.3). The 101 common offsets then train within 10 ps (commit 526cf82) |
| After that fix, with the capture window 15 ps later against the same timing file (no more than the phase agreement allows the model), the four and four and alternating sets still ended with DeskewShift | The partial sweep further out always went four starve codes, which put the visible edges of both halves of those sets off the deskew range, where three codes would have shown both edges of one half | That sweep goes as many starve codes as keep the nearest visible edge of an open window in range at the measured one-code shift, at most four. `make train-sweep JOBS=4` (140 sets: the 101 common offsets, the model bench's nine other sets and 30 drawn ones, on `tests/cases/timing_fast_blocks.json` with the capture window at its place and 7 and 15 ps either way) then finds no miss at any of the five places, worst 9.7 ps and 1,513 word clocks, where the same sweep with the deskew step of commit 528ad72 finds 9, 8, 11, 8 and 13. With the static preamble both keep the same two misses (draw3 and draw28, 14.2 and 10.2 ps). On the model bench's tt timing file (window at its place and 15 ps either way) and its slow one, every set trains to the same codes in the same word clocks with both deskew steps, and so does every case of the logic bench (commit 526cf82) |
| With limits of 24, 27 and 33 quarter starve codes for the step pick, no window seen whole could pick setting 1 (worked out from the coarse coordinate) | A window seen whole at both ends of the starve sweep spans a multiple of four quarter codes, so only a window measured in the extension could fall at 25 to 27 | The limits lie midway between whole-window widths, at 18, 26 and 34, and each setting is reached by a whole window. With the tt file's ratio of strobe step to deskew step, the widths where one setting stops holding 10 ps and 440 ps fall at about 18, 24 to 26 and 31 to 34 (Read Logic, section 5.2) |
| The zero-skew byte on the trial file for a narrowest window of 16 ended with DeskewWide (error 8) after 476 word clocks (logic bench before the trial files were committed) | The trial files kept the tt deskew table whatever their strobe step, so setting 0 gave 4.5 ps steps and 286 ps of range under a 341 ps window | The trial files scale the full deskew step by the same ratio as the strobe step, since both follow the corner. All six then train centred and pick their designed setting (commit f8622dc) |
| On the fast trial file every case ends with DeskewWide (error 8) and mid codes, 14 failed checks in each preamble mode (logic bench on commit f8622dc) | The file keeps the first lane's fast strobe table, steps of 15 to 122 ps, so the narrowest window spans 12 to 16 quarter starve codes and the pick takes setting 0, 186 ps of range under a 370 ps window. The pick assumes the strobe step follows the corner as the deskew step does, which the fast block runs' even 38 to 41 ps steps do (36, setting 3) | The main sweep of a finer setting leads with one burst at code 63 and stops when a bit passes there and at code 0, and the byte is swept again in the full step (Read Logic, section 5.3). Finding the wide window at the end of the whole sweep instead cost about 330 word clocks and ran the two mixed sets out of the deskew step's time-out (DeskewTimeout at 1,531 word clocks, on a variant not committed). All 14 cases then train in setting 3 within 6.3 ps in at most 1,393 word clocks (logic bench on commit 790382f) |
| On the slow trial file in the static mode six of the seven skew sets end 16.3 to 31.9 ps off in setting 0, where one missed in the full step; in the toggling mode all seven now pass, where six missed (logic bench on commits a344a96 and f8622dc) | In setting 0 a window spans about 28 codes, so ±150 ps of skew cuts every window. The static preamble's first fall, 91 ps early, leaves a ragged edge of about 12 fine codes where a burst reads right about half the time, against four probed codes, and bits with equal skews end 2 and 4 codes apart. The hidden edge one starve code away was sought walking in from code 63, so the search stopped at the first chance pass, at the far end of that band, and the probes moved it in by four codes at most | In the finer settings the hidden edge is sought walking out, from where code 63 (or 0) of the trained strobe lies at the shifted strobe to the first failing code, with the shift that the visible edge measured (Read Logic, section 5.3). Probing more codes as the step shrinks, ten in setting 0, was worked out at up to 180 more bursts, about 900 word clocks against the deskew step's 1,360, and not run. Walking out in the full step too cost up to 225 word clocks on the fast block runs' sets, where a window stays cut one starve code away, so the full step walks in as before. All seven sets then train within 2.3 ps in the static mode and 5.8 ps in the toggling mode, in at most 1,480 word clocks (logic bench on commit 790382f) |
| On the fast timing file of the stepped deskew (`tests/cases/timing_fast_steps.json`) with the toggling preamble, the four ±150 ps skew sets trained their cut windows 11.1 to 11.4 ps late in setting 3, and so did `draw18` of the 142-set sweep (model bench at fast with the RTL of commit 790382f, and `benches/logic/train.py` and `benches/logic/sweep.py --preamble toggle` on commit df0bb2b) | No chance pass was involved. The new deskew's step grows from 7.2 to 7.8 ps along the range, so a width or shift in codes holds only near the codes it was measured on. The -150 ps bits' windows (980 to 1,367 ps of data delay) were cut at code 63 at starve 4 and still cut one code away, so the hidden edge came from three or four starve codes away and was carried 17 to 22 codes by the strobe shift that the visible edge measured between code 2 or 7 and code 24, 1.2 to 1.4 codes too far. `draw18` took the width of bit 0's window, 19 codes lower. Both left the centre a half code or more late, and the half code rounded up | A window placed by width takes the resolved window nearest its own codes (latest low edge for a window cut at code 63, earliest high edge for one cut at 0). A cut window whose hidden edge was carried more than a quarter of its width rounds a half code down, where the carry error outweighs the early bias of a centre in codes (Read Logic, section 5.3). The sweep then fails no set of 142 in the toggling mode (worst 9.9 ps, 1,523 word clocks as before) and one in the static mode, against three. The logic bench finds no failed check of 634 (commit 3a55676) |
| At fast, bytes of two groups 286 to 298 ps apart within ±150 ps ended with DeskewShift (error 9) at 1,136 to 1,176 word clocks in 18 of 108 sets on `tests/cases/timing_fast_blocks.json`, and in 24 of 108 on `tests/cases/timing_fast_edges.json`, whose strobe tables follow the slicers' single-ended clock edges (34.7 to 43.5 ps steps alternating with the starve code's parity) (`benches/logic/sweep.py --two-groups-only --preamble toggle`, commit 3bc8027) | Every window is cut at code 0 or 63. The further partial sweep went only as far as kept the open windows' own visible edges in range, three starve codes at fast, where the hidden edges had not yet shown, and the sweeps two codes away that followed placed a window by doubling a one-code shift or by the move of its hidden edge, which holds only where neighbouring starve steps are equal | The further sweep may also go as far as the visible edges of the windows cut at the other end stay in range, and where every open window loses its visible edge the strobe shift is read on those edges at the same strobe. The sweeps two codes away are gone. A window that loses its visible edge over a step no edge spans is placed with its cut edge at the range end before that step, which the range's slack around a fast window bounds to a code or two. On commit 385ede9 no set of 250 ends with the fail flag on the three fast files at eye shifts 0, ±7 and ±15 ps, and 7 of 3,750 trainings end 10.1 to 10.8 ps off (Read Logic, section 6.1). The logic bench finds no failure |
| At tt `random3` of the model bench ended 10.2 ps from its window centre, and the training sweep on the tt block file missed 7 of 1,250 trainings at eye shifts 0, ±7 and ±15 ps (10.1 to 10.6 ps). On the three committed fast files 7 of 3,750 trainings ended 10.1 to 10.8 ps off (model bench block runs on the circuits of commit b5b6fc2, `benches/logic/sweep.py --preamble toggle`, RTL of commit b5b6fc2) | Three placements each added about a code. A byte that fitted the range was moved a starve code by a whole-code shift (5 codes against about 5.7), which moved every bit. A low edge carried back by the smallest shift (4 codes against about 5) lay late and was rounded up. A window placed by width took the width of a window whose own edge had been carried | Starve moves only when the byte does not fit. Windows cut at code 0 and windows placed by width round a half code down. A whole window lends its width before a carried one. With the capture window at its place and 7 and 15 ps either way, the tt and fast block files and `timing_fast_blocks.json` and `timing_fast_edges.json` miss no set of 250, and the model bench trains every set at tt and fast (Read Logic, section 6.1). `timing_fast_steps.json`, the first stepped deskew with 8.4 to 9.2 ps jumps in its step, misses 15 of 1,250, against 6 before, where a rounding down meets a visible edge a whole code inside its true place. At slow 72 of 1,250 sets miss, 12 at eye shift 0 as before, all in setting 1 (next row) |
| At slow every set of the training sweep trains in setting 1, whose largest step is 11.5 ps, and 12 of 250 end 10.0 to 10.9 ps off at eye shift 0 (`benches/logic/sweep.py --preamble toggle` on the timing file of the model bench's block runs at slow on the circuits of commit b5b6fc2, RTL of commit b5b6fc2) | The step pick reads the narrowest window in quarter starve codes with limits set from the tt file, as if the strobe and deskew steps scaled together. The ratio of the starve step to the full deskew step is 3.86 at tt, 2.88 at slow and 5.28 at fast in the block runs, so the windows of 20 and 24 at slow pick setting 1 where setting 0 holds 8.0 ps and 489 ps of range | Tried: a second main sweep one setting finer whenever a whole window spans fewer than 36 codes. At slow it trained random3 in setting 0 within 5.9 ps, but 104 of the 250 sets ended with DeskewTimeout (error 11) at 1,509 word clocks, because the second sweep and setting 0's partial sweeps overran the deskew step's 1,360 word clocks. Not kept, and the misses at slow stay on the pending list |

## 7 Model and Block Runs

| Failure | Cause | Fix |
|---|---|---|
| The model's data crossings ignored the rise-to-fall offset at the pad | Crossings were referred to the mean of their own edge kind | Crossings are referred to the data-table pattern (edges after six equal bits, aggressors quiet), as the block runs measure them |
| At slow the model put the strobe 9.5 ps before the slicer-input eye centre where the transistor lane put it 168 ps after, and its eye was 242 ps wide against 135 ps (CI run of commit 398d273) | The model took the data path's delay from edges after six equal bits and added only a lone-bit loss. The slow lane's own waves show the delay after the preamp rising with the run ahead of the edge: rises after 1 to 5 zeros 1930 to 1964 ps, after six zeros 2100 ps; falls after one 1 1901 ps, after 2 to 6 ones 1936 to 1959 ps. At tt the same spread is 25 ps. The data table thus held the one late rise of the pattern, and most PRBS edges come 100 to 170 ps earlier | The whole-path data run carries runs of one to six bits of each value, and the block file gives the delay after the preamp of each edge after a run of 1 to 6 against a run of six (`run_shift_ps`); the model adds it to every PRBS7 transition by the run ahead of it, in place of the lone-bit loss. At slow the lane bench then trained to 10, 7 and 32 and read 2 errors in 128 (from 5), and the phase error fell from 186 to 131 ps (`benches/lane.py` at slow). The block run gives -82 and -34 ps for rises after one and five zeros, where the lane's PRBS7 showed -170 and -136 ps, and the model's eye is 288 ps wide against 133 ps, so the delay after the preamp at slow depends on more of the history than the run ahead of the edge. Open: the next attempt takes that delay for every transition of the PRBS7 burst from the block run, and the cause in rx_lc or the deskew is still to be found |
| At slow the lane reads bits 6 and 18 of 128 wrong, both lone ones after runs of zeros on the rising strobe edge (CI run of commit 88ed12a, codes 10, 7 and 32) | Read from that run's waves: bit 6 is the first one of the burst, after the 30 ns idle and six zeros, and its rise reaches the slicer inputs with a slope of 0.2 mV/ps against 16 to 22 mV/ps for the other rises, 2098 ps after the preamp crossing against 1930 to 1964 ps; the fall after a lone one comes up to 130 ps before the falls after longer runs. So the first rise after an idle is the one late rise of the slow lane, and the model's periodic PRBS7 has no idle in it | Open. The model needs the first data bits after an idle apart, as it has the first strobe cycles, and the slow node behind the late first rise in rx_lc or the deskew is still to be found |
| The data run's settled rise (the reference of the data table and of every rise's run shift) was the mean of bit 6 and bit 48, and bit 6 is the first rise after the 32 ns idle, the edge that arrives late and slow in the slow lane (found on reading the block-run code) | The run pattern starts straight after the idle, as the lane's burst does | The settled rise is bit 48 alone, bit 6 leaves the run-shift means, and its own delay after the preamp less that of bit 48 goes to the block file as `data_first_rise_ps`. The model adds the first rise of a burst as one more transition, with the preamp crossing of the latest rise after six zeros of the PRBS7 period and that shift, so that the capture rule, the margins and the slicer-input eye all hold it. Like the run shifts, the shift is measured at deskew code 32 and taken for every code, although the floating plates make it depend on the code (144 ps at code 0 and none at code 63 in the longer-pattern deck above), and the slower settling of the burst's first bits is not modelled |
| The model's strobe sat 20 to 36 ps off in the capture frame | At tt the DQS pad crossing is 19.6 ps (rise) and 36.0 ps (fall) earlier than the DQ table crossing, through the channel and the 19 mV pull-up shift | DQS is modelled through its own channel with the pull-up and the static preamble |
| The channel solve took 21 to 29 CPU seconds | OpenBLAS threads spun through about 1,000 small solves | One BLAS thread during the solve |
| The block runs took about 26 CPU minutes a corner, against 6, and the lane bench about 46 CPU minutes a corner, against 20 (`make model CORNER=tt`) | The two strobe runs (23 code windows through the whole DQS half and the byte load, 75 to 80 ns of simulation) took about 60% of the block cost. ngspice spends most of its time evaluating the PSP transistors (about 13 µs a transistor an iteration), so the cost follows transistors times time steps | The strobe table now comes from one whole-path run at mid codes (13 strobe cycles through channel, receiver, gate, line, tree and byte load) for the fixed delay and the first cycles, and one code run of gate, delay line and tree alone (about 400 transistors, the byte as 185 fF a wire) for the code dependence. With KLU in every run, the block runs cost 775, 629 and 742 CPU s at tt, slow and fast (one run each on this machine, `benches/lane.py --mode model`), against 1218 s at tt before, and 824, 634 and 770 CPU s in the lane bench of the CI run of commit 398d273, where the whole `.ci/run` took 152 CPU minutes with the model bench in the sign-off run |
| Block runs from the operating point at full supply, to save the 30 ns supply ramp, cost more, not less | The operating point took source stepping (about 3,000 iterations of the whole deck), while the quiet ramp costs few time steps. In the lane, the floating plates of the deskew's open switches took values that moved the slicer-input eye from 389 to 369 ps and, with KLU, to 334 ps | Every run starts with the supply ramp again |
| Twenty-three gate, delay line and tree copies side by side, one a code, cost 1070 CPU s at tt, more than the stepped whole-path runs | Nine thousand transistors switch for 10 ns, and every copy needs about seven strobe cycles before its delay settles (below) | One copy with the codes stepping every 4 ns (280 CPU s at trtol 1, 182 CPU s at trtol 3) |
| After the static preamble the delay line runs 15 ps fast at starve 13 and 7 ps fast at mid codes, and takes about seven strobe cycles to settle (tt, gate, line and tree alone from the operating point) | The first edges of a burst kick the starve bias (pbias 10 mV low), which recovers in about 5 ns. Four times the hold capacitance only cut the first-cycle error from 15 to 9 ps and slowed the recovery | Kept; the whole-path run takes its settled delay over cycles 9 to 12 (0.7, 1.6 and 0.7 ps spread at tt, slow and fast) and gives the first four cycles apart, as the model needs. A starve reference with a lower impedance is the next attempt |
| The stepped code runs with ngspice's default truncation limit moved the starve shifts by up to 23 ps from the tight limit | Long steps across the code windows | trtol 3: within 6 ps of trtol 1 at every code at tt, at 35% less CPU |
| The rx_offset bench took 12 CPU s a sample | A 1,500-point DC sweep | A 3 mV coarse sweep finds the crossing and a 0.2 mV fine sweep over 12 mV measures it, 4 CPU s a sample; the known-shift tests still read 10 and -6 mV |
| The deskew bench costs 437 CPU s a corner at tt, so its planted fault (three more runs) left no room in the CPU budget for the model bench | 448 ns of simulation at a 10 ps largest step | The circuit fault that a short block bench catches is now a typed sink width in the DQ preamp, caught by rx_offset (30 samples at tt, 4 CPU s each); the deskew code-swap patch was dropped |
| With the resistive-load converter the slow block runs failed: no strobe at starve 10 and above, and four rising crossings at the slicer inputs for three at the pad | The converter's small swing at slow (section 2) | The mirror-load converter was put back |
| The planted preamp fault was first aimed at the lane | A fault reruns its row at every corner, and the lane is the longest bench | It is aimed at the model's margin rows, through the block runs |
| The first circuit fault written for the model's margin rows, the clock tree's last rising-edge PMOS at 26.8 µm for 53.6 µm, moved margin_late at slow from 0.259 to 0.276 UI, and at 5.36 µm the slicer block run stopped with every decision at 1 (model bench at slow on patched copies of commit fcff56e, extracted preamp) | The slower clk rise cut the slicer's aperture from 71.3 to 66.2 ps, so the slip helped the row it was meant to fail, and a tenth of the width left no slicer deciding, a crash rather than a failed row | The fault is the converter's out pull-up at the 1 µm of the pull-down beside it, which delays the data path's rise against its fall: margins 0.167 and 0.178 UI at slow, the bench running to its end (1,560 CPU s) |
| At slow the lane's slicer-input eye was 145 ps wide and its strobe position 134 ps from the centre, against 254 ps and 0.2 ps in the model (CI run of commit 52fb520) | The lane folded every crossing into one UI and took the widest gap, so its eye was the gap beside the first rise after the idle, which comes 207 ps after the mean of the other rises, and its centre lay across the eye from the model's | The lane and the model take the eye with `measure.eye_envelope()`, each crossing tied to its sent transition. Measured again that way, the waves of the slow lane of commit e69fe49 give a 118 ps eye (263 ps without the first rise) and a strobe position of 2.6 ps, 10.8 ps from the model's |
| The slicer's sampling offset, 44.8 ps at slow (block runs of commit e69fe49), was measured and dropped, and the offset voltage was turned into time through a typed slope of 20 mV/ps | The block file had no key for either | The timing file and the margins place the slicer's sampling instant, and the slope at the slicer inputs comes from the data run (18.4 mV/ps at slow) |
| Crosstalk shifts taken through the preamp's small-signal gain at VREF were about 1 ps off the whole model for shifts of up to 8 ps (first lane's block test input) | Over the impulse response the victim's pad swings through the compressive part of the DC curve, where the gain is lower | Each alignment of each aggressor runs through the whole preamp model |
| The block runs cost 399 to 532 CPU s a corner against the plan's 300 s, and the check runs 71 to 91 s (block decks run side by side with the earlier f-string decks on a frozen netlist, tt, slow and fast) | The strobe code run (123 to 166 s) steps 24 code windows of 4 ns through the gate, delay line and tree, and each deskew code run spent 44 to 65 s of its 85 to 96 s at tt finding its operating point after direct iteration and both kinds of gmin stepping failed | The deskew code runs go straight to source stepping, 12 to 15 s and the same point within 0.012 ps, the strobe path and data path stop once their last edge is through, and the slicer runs at trtol 3 (clk-to-q within 1.4 ps). Block runs 416, 384 and 432 CPU s, still over 300 s |
| Shorter code windows, a looser truncation limit or fewer codes in the strobe code run | Windows of 3 ns left the jump from starve 0 to 8 unsettled (7.4 ps at tt), 3.5 ns moved an entry 2.1 ps, trtol 5 moved starve 15 by 11 ps, and interpolating every other starve code erred by at least 4.6 ps because starve steps vary from 33 to 48 ps | Kept at 4 ns and trtol 3. The same deck written differently (a pulse for the PWL strobe, the same values as parameters) moves table entries by 1.6 to 3.2 ps, so the run carries about 3 ps of time-step noise, and no saving was judged below it |
| Deskew code runs at trtol 2, and from a supply ramp in place of the operating point | trtol 2 moved delays 13.7 ps; the ramp start was half the CPU but 2.5 ps off at code 55 with the floating plates of that time | Dropped |
| The block runs cost 469 CPU s at fast against the plan's 300 s (strobe path 83, strobe code run 174, deskew code runs 55 and 50, data path 44, preamp 24, slicer 39; `python -m model.blocks --corner fast`, schematic), and no truncation limit made them cheaper without moving the tables | Against a reference at a 5 ps largest step and trtol 1 (the same decks, fast), the strobe code run at its trtol 3 is already 7.5 ps off in its shifts; trtol 9 cut its CPU to 126 s and put it 11.8 ps off, a 20 ps largest step 150 s and 6.5 ps, a 10 ps largest step 205 s and 2.6 ps, and trapezoidal integration let the mid-code delay drift 7 ps over the run. Against a 2 ps largest step, the deskew code runs at trtol 1 were 14 ps long, up to 6.5 ps off against code 32 and 4.8 ps off in rise minus fall, and trtol 2 and 3 made each of these worse, to 9 and 12 ps in rise minus fall. ngspice's truncation control leaves errors of about one percent of a long delay | The deskew code runs take a 10 ps largest step at trtol 5: the same CPU, 3.3 ps against code 32 and 0.2 ps in rise minus fall from the reference. The strobe code run stays at trtol 3. The block runs stay over 300 CPU s a corner, and the shorter windows and coarser plans of the row above were tried before |
| The data path block run at trtol 9 with no largest step reads the fall after a run of 2 to 4 ones 16 to 43 ps early at slow, where a 10 ps largest step reads 1.5 to 11 ps, with either converter and either preamp | Most of the error sits on the one reference fall after six ones, so it moves the whole row of run shifts; the deskew alone, driven by 60 ps edges at slow, shows -13 to +16 ps of false run shifts and a fixed delay 59 ps long | A 10 ps largest step agreed with a 5 ps step within 0.5 ps and cost 2.3 times the CPU (130 to 145 s a data path run against 55 s). Closed by the convergence study below, which moved every timing deck to trapezoidal integration at trtol 1 and a 10 ps step |
| With the lane configuration on the extracted DQ preamp, the planted sink-width slip in the preamp's schematic was no longer caught: no item of rx_offset went from pass to fail (`signoff run signoff/lane.toml --only faults`, this layout) | Every bench now simulates the extracted preamp, which a schematic slip does not reach | The circuit fault caught by rx_offset is a misplaced decimal point in rx_lc, the n-side mirror pull-up typed at a tenth of its width: 43.9 mV at tt on the extracted preamp with the earlier converter (`signoff sim signoff/lane.toml rx_offset --corner tt --samples 0` on a patched copy), and 29.7 mV with the present one (0.61 µm for 6.1 µm), nominal devices, against the row's 25 mV. The layout fault of the preamp is caught by LVS in its analog configuration |
| Every sign-off transient ran at a control never compared with a tighter one: at slow the lane deck at gear, trtol 9 and a 100 ps step put the settled rising strobe edge 12.5 ps late, and the data path run read run shifts 16 to 43 ps off | The truncation limit, not the largest step, carried the error, and no deck stated its largest step | Every timing deck states its largest step on its tran line, and `make converge` runs it again at half that step, trtol 1 and reltol 1e-4 and judges every timing figure (within 1 ps or 0.1%, whichever is larger, and a fifth of the distance to a row; the model's strobe position, eye width and margins within 2 ps) |
| Gear at trtol 1 and a 20 ps step, the first candidate, left 217 of 438 block-run figures outside their allowance at slow: the data path's delay 7.5 ps long, the strobe code shifts up to 3.7 ps off, the slicer's sampling offset 4.2 ps early, and the model's strobe position 8.3 ps and early margin 15.5 ps off (`make converge` on commit 1fd14af, extracted preamp) | Gear's truncation error in the long chains of small loaded stages (the deskew and the delay line), which a 20 ps step and reltol 1e-3 leave at a percent of a nanosecond-scale delay | Trial controls on the data path run against gear at a 5 ps step and reltol 1e-4: gear at 10 ps was 2.5 ps off (160 CPU s), gear at 20 or 40 ps with reltol 1e-4 1.6 ps off (246 s), trtol 3 or reltol 3e-4 at 20 ps 6 ps off, and trapezoidal integration at trtol 1 and a 10 ps step 0.37 ps off at 152 s. Every block deck moved to trapezoidal integration at trtol 1 and a 10 ps step (the deskew code runs at 7 ps), within 0.4 ps of the gear references at about the old CPU. The lane deck at the trapezoidal control took 20,828 time points against 22,606 for gear at 20 ps |
| The deskew bench and the deskew code runs at trapezoidal integration and a 10 ps step left the low codes' delays 1.07 and 1.16 ps long at slow, against an allowance of 1.05 ps (0.1% of 1055 ps) | The error grows with the number of stages switched in, and reltol 1e-4 alone moved it by 0.07 ps | Both decks take a 7 ps largest step (0.36 ps off), at 219 CPU s for the deskew bench at slow |
| The model's strobe position was early against the lane's by 18, 37 and 8 ps at tt, slow and fast, and model_phase_agreement missed by up to 31 ps (CI run of commit 7c47551) | The block runs and the lane deck ran at unconverged control, and the data path run's deskew chain carried most of the error (its slicer-input crossing 8 to 9 ps late at slow at gear and a 20 ps step, the pad, preamp and converter crossings within 1.6 ps) | With every deck converged the lane runs at their trained codes gave 7.0, 10.8 and 3.4 ps at tt, slow and fast (lane bench outside sign-off, tt and fast on this commit's decks, slow on the study's lane deck at codes 9, 7 and 31). Node by node at slow the strobe path agrees within 1.4 ps at the pad, preamp, converter and clock pins. On the data side the lane's pad crossings after runs of five or more come 24 ps (rise) and 8 ps (fall) later than the block run's, because the lane's few such edges carry the PRBS history and both aggressors, and the segments after the pad agree within 1.3 to 4.7 ps |
| Starting the lane deck from the operating point at full supply in place of the 5 ns ramp and 30 ns of settling saved 6.4% of the time points at slow (21,153 against 22,606, gear at 20 ps) | The quiet ramp takes long steps even at the step limit, and the operating point needs its own solution | The lane deck keeps the supply ramp, so start-up stays in every run |
| At tt_cold the deskew code runs stopped at their first point with a time step too small (node clk_hi), after neither source stepping nor gmin stepping found an operating point at full supply (`model.blocks` run deskew_codes0 at tt_cold, schematic) | An open unit's plate is tied to its rail only through the leakage of its off switch, which at -20 °C leaves those nodes nearly floating | The deck starts at zero supply, and every source (supply, code pins, data and clock) follows a 0.5 ns ramp. The lead pulse moves from 0.3 to 1.5 ns. At tt the delays of run deskew_codes1 agree with the operating-point start within 0.9 ps (largest at the low codes), at 73 CPU s against 79 s. At tt_cold, with the converter and deskew of section 2's attempt 3, the two runs take 69 and 60 CPU s, and the data path, preamp and slicer runs 130, 67 and 55 CPU s, every one measured in full. Each data-side block run also passed its operating point and first nanoseconds at the other crossed corners |
| Read from the first data edge, the toggling preamble's edges would pair with the burst's at the clock pins, since the path at slow (2.4 ns) is longer than the preamble (found on reading the block-run code before commit f287147) | The strobe path run paired pad and pin crossings from the burst's first pad edge on | Each run pairs the preamble's cycles too and drops them, and a pad crossing ahead of the burst and its preamble fails the run, so a run read in the wrong mode cannot pass |
| The strobe code and check runs loaded the tree with 185 fF capacitors for the byte's slicers, demux clock stages and divider, and the data path run clocked its slicers from 50 ps pulses behind 100 Ω, so ideal elements stood for blocks of the IP in the runs that set the trained codes | The code shift was taken to come from the delay line and the tree's first stage alone, and the data path's slicers to be a load only, but the slicers kick back into the deskew output at their clock edges | The code runs drive the divider, the spine wires and the eight bits' clock loads (one bit_clock_load with m=8), and the data path run takes the lane's DQS half from an edge-aligned DQS burst through its own channel, at mid codes after the toggling preamble in the block runs and at the trained starve and dcd codes in the data check run. At slow the strobe code shifts moved by at most 0.25 ps, and the data path's delays to the slicer inputs by +2.6 ps (rise) and +4.1 ps (fall), its fall after a lone one from -3.6 to -5.8 ps and its first rise after the idle from +8.1 to +4.7 ps. With mid codes in the data check run at deskew 24 its memory terms sat 2.4 ps from the spread ones, and 1.4 ps at the trained starve 7. The model's early margin fell from 0.253 to 0.240 UI and 10 of 30 sets failed training, against 7 (model bench at slow, commits 9c196e2 and 7721a67, extracted preamp). Open: margin_early at slow is on the pending list. Both runs were shown converged at slow (worst 0.53 of 1.00 ps and 0.42 of 2.16 ps), at 378 and 583 CPU s against 212 and 152 s |
| At slow the model bench's early margin was 0.240 UI (common offset -60 ps) and drawn_a trained bit 7 17.1 ps off centre with the single-step deskew (model bench at slow, commits 46e9497 and fcff56e) | Pass/fail centring with a 19 ps step leaves up to a step of error, and the centred byte at slow has only 18 ps above the row | Attempt 1: four deskew step settings picked by training. On the first build of the cell (commit df0bb2b, model bench outside sign-off, extracted preamp) the margins are 0.264 and 0.267 UI at slow with setting 1 and every set within 6.9 ps, 0.311 and 0.309 UI at tt, and 0.319 and 0.326 UI at fast, where four ±150 ps sets end 11.1 to 11.4 ps off in setting 3. The block runs took 2,068, 2,265 and 2,380 CPU s at slow, tt and fast, against 1,863 CPU s at slow with one setting (commit 7721a67). Not yet run on the final sizes |
| The falling-edge slicer's clk to q was 8.9 ps longer at the reference control than at its own (212.8 against 203.9 ps, slicer block run at slow on the deck of commit 3fdd94f), while every timing figure of the run stayed within 0.25 ps | The latch of the full-swing slot starts in whatever state the operating point gives it. In the reference run it started in the state of its first decision, so q made three moves in place of four, and the mean took two falls and one rise, a fall taking about 53 ps longer than a rise. The earlier deck's clk to q (153.7, 204.5 and 116.2 ps at tt, slow and fast) carried the same hazard | clk to q leaves out q's moves before the second clock edge and takes the mean of its rise and fall delays. The run then converged at slow, 8 figures within their allowance, the worst the falling edge's sampling offset at +0.25 of 1.00 ps, and clk to q is 147.3, 204.2 and 111.3 ps on both edges at tt, slow and fast, with the earlier deck at 147.4, 204.4 and 111.4 ps by the same rule (README section 1.1) |
| The block file of the slow block runs failed the model's own check (`data_rise_ps must give code 32 the same delay in every step setting`, `python -m model.blocks --corner slow` on commit 03da7ea, extracted preamp): step setting 3 gave code 32 a rise of 2177.3918603995526 ps against 2177.391860399553 ps in the others. The same check stopped the slow model and lane benches of the CI run of commit 3bc8027 | Each setting's table was placed about its own code 32 as (mid delay + entry - code 32 entry), and in floating point (a + b) - b need not give a back exactly. Whether a corner failed depended on the last bit of its delays | Each entry's difference from code 32 is taken first (`about_mid()` in `model/blocks.py`), so code 32 takes the mid delay exactly in every setting. The same run folders, assembled again, give a block file that the model reads |
| The datasheet's retraining rule divided the margin above 0.25 UI at slow and fast by the drift slope measured at tt, and so kept a byte trained at fast over the whole range and let a byte at slow go 14 °C before training again | `make drift` runs tt only, and no bench of the project held trained codes while the slow or fast process moved in temperature; block runs that did found the drift there steeper than at tt | `make drift-fast` and `make drift-slow` hold the codes trained at fast and slow while the temperature moves (corners fast_hot and slow_cold). On the circuits of commit 044a01d the drift at the trained codes is -10.8 ps at tt, a step of 327 °C, and +29.7 ps at fast, 70% of the 42.3 ps above 0.25 UI. A first mend divided the fast margin by the fast slope (178 °C) and kept the byte over the whole range at fast; that step rests on strobe minus data alone, with no lane run at the held codes and unconverged fast_hot runs, so it was withdrawn and the datasheet gives the step at tt only. `make drift-slow` failed at slow_cold, where the slicer block run does not resolve 4.0 mV within half a clock period, so the step at slow and fast stays pending (drift_slow) |
| The preamp block run held its idle slicers' clocks and the demux load line from logic sources through 1 kΩ (clk low, clkb high, load low), where the lane holds them with its tree and divider, so ideal elements stood for blocks of the IP in a run that feeds the model. The rule on clock stand-ins passed the deck, because it flags only pulse, sine and modulated sources | The run measures the preamp's step and static transfer, which reach the slicers only through their input capacitance, so the DQS half was left out to save its CPU | The deck carries the lane's DQS half with the other seven bits' clock loads, on its own channel with both DRAM drivers off and the gate closed, at mid strobe codes in the toggling preamble mode, as the data path run wires it. The divider is then held in reset, load and clk stay within 8.3 and 1.3 mV of 0 V after the supply ramp, and clkb is within 1% of the supply from 6.1 ns on (tt, the same deck with the clock nodes written out). A second rule (`held_clocks` in `model/netlist_rules.py`) fails any source on a slicer clock or load pin of a block run deck, static levels included. Every entry of step_mv and dc_out_mv moved by at most 0.004% of its span at tt, slow and fast, and the step's 10, 50 and 90% times at slow by at most 0.011 ps (`run_only(corner, folder, ["preamp"])` of `model/blocks.py` on commits 35f2005 and 5131c5c, extracted preamp). The run now costs 228, 237 and 232 CPU s at tt, slow and fast, against 98, 98 and 96 s. The model bench at slow on commit 5131c5c gave margins of 0.253033 and 0.255126 UI and 1 failed training case, as the CI run of commit e46f6cc did (0.253033 and 0.25512 UI, 1 case). The lane at the zero-skew set's codes (8, 4, 35, 1) against that model bench's checked block file read an eye agreement of 3.35% and a phase agreement of 11.45 ps, against 3.35% and 11.44 ps in the CI run, with the model's preamp eye at 398.401 mV against 398.388 mV (`benches/lane.py --mode lane --preamble toggle --corner slow --blocks` with `--codes 8,4,35,1`, extracted preamp). A first such lane run took the first trained set's codes, which are the one-late set's (deskew 21), and read 3.34% and 12.85 ps, so it compares with no CI figure. At slow the run's three timing figures lie within 0.10 ps of the reference control, against 1.00 ps allowed (`python -m model.converge --corner slow --decks blocks --benches preamp`, 247 and 546 CPU s) |

## 8 Tools

| Failure | Cause | Fix |
|---|---|---|
| A device line with an inline `$` comment was read as an instance of a subcircuit named after the last word of the comment | The runner's instance parser did not strip inline comments | `model/spice.py` strips `$` and `;` comments before reading instances |
| The lane's seven other clock loads as one `bit_clock_load` instance with m=7 stopped ngspice with "Mismatch: 0 formal but 1 actual params" | In ngspice 45 the multiplier of a subcircuit instance reaches only the devices directly inside it. It is passed to a nested subcircuit (the slicer, the demux clock stage) as a parameter, which a subcircuit without parameters refuses, and one with parameters takes without multiplying its devices (a two-level test deck drew the current of one copy) | bit_clock_load takes m as a parameter and hands it on to each nested instance and wire capacitor (m={m}), which ngspice 45 multiplies, since a nested instance with its own m takes it. One instance with m=7 stands for the seven other bits. At the lane's old truncation limit its strobe edges at the clock pins came 2.5 ps earlier than with seven instances, and at trtol 1 the two agree within 0.6 ps, so the lane deck runs at a truncation limit that gives the multiplied load the time steps of the seven instances |
| A looser lane deck (trtol 14, or reltol 2e-3) moved the settled strobe edges at the clock pins by about 7 ps and the eye centre by 3.5 ps, and a 500 ps largest step stopped with a time step too small on the delay line's bias at 2.8 ns (lane bench at tt, schematic) | Time-step error grows with the limit, and the bias start-up does not converge at the long step | Not used. The lane deck stays at trtol 9 and a 100 ps largest step, and costs 449, 394 and 570 CPU s at tt, slow and fast against 524, 480 and 670 s before the load multiplier (lane bench with the block files of the CI run of commit 50facd0) |
| Every run warned of redefined ESD diodes | The kit's diode corner section already includes `sg13g2_esd.lib` | The runner no longer includes it a second time |
| The CI run of commit e46f6cc failed its spec check (SIGNOFF FAIL for the lane, and CI ended with exit code 2 after 6,951 s). Its record keeps only the last lines of the output, so the failing item is not known | In `.ci/run` of the same commit on a clean clone here, the lane bench at fast took 85.6 of its 90 minutes, and a bench past its limit fails the spec check. The model bench made every block run of the lane bench again in a folder of its own, so up to eighteen ngspice runs shared eight cores, and the lane bench ran its check runs and its lane deck one after the other | `model/spice.py` stores each clean run under a digest of all that ngspice reads and copies it into a later run of the same deck, and a lock makes the second bench wait for a run in progress. The lane deck runs beside the check runs. At tt the lane and model benches, started together, ran each of the 14 block runs once and copied the other 7 each, and printed the figures of the sign-off run of that CI run again (model bench 2,969 CPU s against 4,947 and 34.9 minutes, lane bench 3,501 CPU s and 52.7 minutes with the deck after the check runs, commit 35f2005, outside sign-off) |
| The behavioural lane carried 65 strobe edges to the slicer clock pins, but the stand-in divider never raised rck above 0.3 V | The stand-in T flip-flops race, because both smooth latch enables overlap around each clock edge | Left as found. The stand-ins served to close the bench around the lane, and the transistor divider replaced the stand-in |

## 9 Layout

The DQ preamp is drawn by `layout/rx_preamp.py` from the kit's device cells, placed and wired in gdstk. The failures below were met on the way to a clean DRC and LVS.

| Failure | Cause | Fix |
|---|---|---|
| pSD.b at 14 places between PMOS islands 0.5 µm apart | Each device cell brings its own pSD box, and the boxes left notches under 0.31 µm | One pSD box over each whole PMOS row |
| M2.d (minimum area 0.144 µm²) on lone Via1 and Via2 stacks | 0.30 µm Metal2 landings, 0.09 µm² | Intermediate landings of every stack 0.40 µm square |
| M1.b at 7 places | 0.40 µm Metal1 landings on 0.30 µm gate buses came within 0.14 µm of contact columns | End landings 0.30 µm |
| pSD.b at 16 places after the resistor bank was moved down | The rppd pSD came within 0.29 µm of the ptap ring's pSD | Bank raised by 0.1 µm |
| M2.d on the feedback tail | A single-column Metal2 strap | Dropped onto its trunk with a full stack |
| With the schematic's total widths in more, narrower fingers (sinks of 2.2 µm fingers, the output pair in 8 fingers), LVS passed but the extracted preamp drew 5% less current, its inner nodes and outputs sat about 20 mV higher, and its DC gain at tt read 3.59 against 3.19 | The PSP model sees the finger width, and the LVS compares merged widths only | Every device is drawn with the schematic's finger count, widths rounded to the 5 nm grid (within 0.05% of the schematic) |
| The first extraction had 10% more wiring on xp than on xn and 9% more on outp than on outn | inn ran over the pair, the feedback tail's strap crossed only the right-hand trunks, gate buses of stacked pairs faced each other, and one hold capacitor sat beside outp | Inputs leave to the side edges, the tail on the centre line, vdd shields between the n-well rows, both feedback gates on top, capacitors side by side. xn and xp now carry 14.48 and 14.65 fF, outn and outp 11.45 and 11.06 fF |

The rppd resistors are drawn as bars in series (gate resistors 2 × 7.55 µm, xrcma 3 × 7.1 µm, xrcmb 5 × 5.72 µm). Each bar brings its own contact heads, so at tt the extracted gate resistors read 1.8% above the schematic, xrcma 2.6% and xrcmb 3.8% (operating-point runs of the extracted netlist), and the output common mode sits about 7 mV higher. The summed lengths equal the schematic's, and the LVS does not compare resistor bodies. The lengths were not trimmed, so the extracted figures carry this shift.

## 10 Logic Timing and Flow

The failures below were met taking the read logic through the kit's cells and the stock OpenROAD flow.

| Failure | Cause | Fix |
|---|---|---|
| The training sequencer's worst path took 17.9 ns against the 8 ns word clock (-10.1 ns, 427 failing endpoints at slow with a 5% derate, ideal clocks, on the stock flow's synthesis), through 110 cells, 60 of them logic | Each sweep end ran serial eight-stage minimum and maximum chains, a saturating add and a multiply in one cycle, the final step chained a priority pick and three maximum chains into starve and all 48 deskew bits, the coarse step summed 16 terms and scaled them by 24, and the fail override sat in front of every code register | One module a step. Each reduction has its own state and reads registered values through a tree, the sweep start and the second partial sweep's start code are registered, and a failure reaches the codes a word clock after the step decided it. The worst word-clock path is then 6.1 ns through 37 cells, 20 of them logic. Every trained code of the 33 bench cases is unchanged, and training takes 1 to 40 word clocks longer |
| A two-flop reset synchroniser on rck would hold the first burst after reset in reset | rck ticks only during bursts, two rising edges a BL16 burst, so such a synchroniser releases only on the second edge | `rst_ni` is synchronised on `wclk` only and joins the `gate_en`-derived write reset of the rck domain, which releases while the gate is closed. The bench case `first_burst` sees both words of that burst, and it fails with a synchroniser on rck |
| Each `q_i` bit drove nine loads against the kit's fanout limit of eight | The first word of a pair had its own register beside the eight memory entries | Each word is written into the upper half of its entry, and the second rck of a pair moves the first word down, so each `q_i` bit drives one register an entry |
| The stock flow's default front end stopped on `rd_pkg.sv` with "syntax error, unexpected TOK_CONSTVAL" | Yosys's own reader does not parse the `unique case` of the package function `bit_seed` | The flow reads the RTL with the slang front end (`SYNTH_HDL_FRONTEND = slang`), as `make synth` does |
| Icarus 13 stopped on the split sequencer with "Array index expressions must be constant here", "This assignment requires an explicit cast" and "inside expressions not supported yet" | A variable index followed by a second index into a multi-dimensional packed array, a conditional operator between two enum values, and the `inside` operator | Bit and parity share one index (2 * bit + parity), a bit of a packed row is changed through a local copy, enum states are chosen by `if`, and `inside` is spelt out. Verilator and Yosys took every form |
| With the toggling mode's falling-edge gate enable the flow missed setup at slow by 0.130 ns, on the path from that register through the output multiplexer to `gate_en_o` (`make flow`'s command on commit fb26faa, 6_finish.rpt) | The 2.0 ns output delay is taken from the rising edge of `wclk`, so a falling-edge launch had 2 ns, of which the clock tree took 1.45 ns, and the register, multiplexer and output buffer 0.68 ns | `gate_en_o` is latched by the strobe, not by `wclk`, so its bound now comes from the gate rule: 1.0 ns from the clock pins of both gate-enable registers, inside the static mode's 1.72 ns opening margin at slow, with its output delay at 0. This is tighter than before for the rising-edge register, which had the 6 ns left by the output delay. OpenSTA on that run's routed design at the slow library then gave 0.24 ns on the new bound and 0.20 ns worst over the word clock, and the flow on commit 601172a met every figure, with 0.185 ns of setup slack at slow on the new bound |
| Pin access took more than ten CPU minutes before global routing and again before detailed routing, more than the whole flow's budget | At its default the pin access of 33k instances looks for several access points a pin | One access point a pin, through a wrapper around the stock script's `pin_access` and through `DETAILED_ROUTE_ARGS`. Pin access then took about a CPU minute |
| The flow took 58.8 CPU minutes in the CI run of commit 9ca639a, against 20, and its detailed routing on two threads was the last run of the sign-off spec check to end (46.2 minutes of wall time, against the plan's 45 for the whole run) | 80% of the CPU was detailed routing (3,218 of 4,014 CPU s in the flow bench of the sign-off run on commit 1623f11). Its first pass left 15,347 violations, most of them Metal2 shorts and spacing at the pins, and the stock schedule then rips up and reroutes every net twice more whatever the count, at about ten CPU minutes a pass, before it repairs only the regions that hold violations. Pin access ran twice, before global and before detailed routing, and an antenna repair after routing added a second routing run of eight CPU minutes | Global routing leaves Metal2 mostly to pin access (adjustment 0.9, 0.5, 0 and 0 on Metal2 to Metal5). Detailed routing runs in targeted passes (`flow/detail_route.tcl`): the stock first pass, then repair passes in 5 by 5 windows over the regions with violations only, then the stock repair rows, stopping at no violation. It reuses the access points of global routing, and a rerun after an antenna repair starts with an incremental pass. The trials are listed in section 10.1. Four threads were tried before: detailed routing alone took 56 CPU minutes in 15 minutes of wall time and was stopped, and one thread saved nothing on a first pass (303 against 283 CPU s), so the flow stays on two |
| The flow bench of the CI run of commit 25b33ae missed setup at slow by 0.026 ns (SIGNOFF FAIL), where commit 385ede9 had 0.056 ns of slack | The trainer's placement change moved synthesis and placement, and the combinational register read from `reg_addr_i[0]` to `reg_rdata_o[3]` took 4.03 ns against the 4 ns left by its 2 ns input and output delays. Repair aimed only at 0.05 ns of margin | `SETUP_SLACK_MARGIN` is 0.15 ns. `flow/run.py` on commit 25b33ae with it gave 0.199 and 0.226 ns at slow and 0.440 and 0.088 ns at fast, no violation, 45,159 cells, 1,773 CPU s |

### 10.1 Flow CPU Trials

The first trials routed the placed and globally routed logic of the flow bench of the sign-off run on commit 1623f11 again, detailed routing only, with two threads, each once on this machine while other runs shared it. The global routing adjustment is given for Metal2, Metal3, Metal4 and Metal5.

| Trial | Settings | Detailed routing | Violations after each pass |
|---|---|---|---|
| R0 | stock, adjustment 0.3 on every layer | first pass 577 CPU s, 4.9 min | 15,347 |
| R1 | adjustment 0.6, 0.4, 0.3, 0.3 | first pass 391 CPU s | 8,626 |
| R2 | stock, cells padded by one site each side and legalised again | stopped at 80% of the first pass, no gain | 7,935 at 80% (8,930 in R0) |
| R3 | adjustment 0.8, 0.6, 0.4, 0.3 | first pass 283 CPU s, stock second pass (full rip-up) 339 CPU s | 6,345, 383 |
| R4 | R3 on one thread | first pass 303 CPU s | 6,345 |
| R5 | R3 with the targeted passes | passes of 294, 225, 20 and 0 CPU s, 633 CPU s for the whole run with global routing and pin access | 6,345, 126, 4, 0 |
| R6 | adjustment 0.9, 0.5, 0, 0 with the targeted passes | passes of 218, 164 and 7 CPU s, then four violations held through five passes of under a second and went in one of 97 CPU s, 560 CPU s for the whole run | 5,814, 99, 5, 4, 0 |
| R7 | R6 reusing the access points of global routing (`-no_pin_access`) | the same passes, 494 CPU s for the whole run | the same |
| R8 | R5's routed logic after an antenna repair (11 diodes), rerun from an incremental pass | 144 and 10 CPU s; with the access points reused, the router stopped on an assertion, because the diodes have none | 70, 0 |
| R9 | the globally routed logic of F3's repeat, first pass with two maze iterations in place of three | passes of 195, 143, 15, 0 and 0 CPU s against 197, 144, 15, 0 and 0, so not taken | 5,950, 106, 3, 1, 0 |

The global routes alone were timed at slow with the platform's layer estimates (`estimate_parasitics -global_routing`, worst setup slack with the 5% derate). The stock adjustment gave +0.046 ns, R1's -0.025 ns and R3's -0.174 ns, because with Metal2 and Metal4 both cut the vertical routes took long detours. With Metal4 at its whole capacity, 0.7, 0.3, 0, 0 gave +0.040 ns, 0.8, 0.5, 0, 0 gave +0.043 ns and R6's 0.9, 0.5, 0, 0 gave +0.055 ns.

The whole flow was then run from the RTL with `flow/run.py`, outside sign-off. The table gives the flow trials with their CPU (`flow_cpu_seconds`, or the sum of the step logs where a run was continued) and wall time.

| Trial | Commit | Settings | CPU | Wall | Setup slow | Hold slow | Setup fast | Hold fast | Route | Antenna |
|---|---|---|---|---|---|---|---|---|---|---|
| Before | 70060c2 | stock schedule, adjustment 0.3 | 62.8 min | 34.5 min | 0.083 ns | 0.241 ns | 0.371 ns | 0.105 ns | 0 | 0 |
| F1 | 4b4b702 | R5, antenna repair with a 20% margin | stopped at detailed routing | | | | | | | |
| F1 continued | 2fb394e | as F1 | 23.6 min | 14.7 min | -0.258 ns | 0.251 ns | 0.410 ns | 0.102 ns | 0 | 0 |
| F2 | d63e407 | targeted passes, adjustment 0.3, antenna margin | stopped in its third routing run | | | | | | | |
| F3 | a8eba20 | R7, incremental rerun | 15.1 min | 9.1 min | 0.139 ns | 0.243 ns | 0.394 ns | 0.100 ns | 0 | 0 |
| F3 again | 3a2853f | as F3, `make flow`'s command | 14.9 min | 8.9 min | 0.139 ns | 0.243 ns | 0.394 ns | 0.100 ns | 0 | 0 |

F1 stopped with "can't read ::route_passes", because the flow sources its hooks inside a procedure and the pass list was local to it. With the list made global it was continued from detailed routing in the same run folder, so its CPU is the sum of the step logs, without the 88 CPU s of the stopped routing step. Its detailed routing took 789 CPU s (pin access 60, track assignment 33, passes of 349, 243, 23 and 0 s), and no antenna violation was left. It failed setup at slow. The worst path runs from `u_train.u_sweep.apply_index_o[5]` to `u_train.deskew_o[44]` through two nets of 112 and 96 fF (1.67 ns in a nand4_1 and 1.07 ns in a nor2_1) that were 43 and 36 fF before. The global route of the first leaves its column on Metal4 and runs about 700 µm through Metal5, Metal4 and Metal3 for a 257 µm span, because Metal2 and Metal4 were both cut.

F2 took the targeted passes with the stock adjustment. Its first routing run took passes of 392, 266, 116 and 32 CPU s (15,347, 1,695, 173, 2 and 0 violations), and then two nets broke the antenna rule. The stock flow repairs them and routes again, and the full first pass over the routed logic left 28,929 violations. The second run ended clean after 14 minutes of CPU, one more net broke the rule, and the third run was stopped. The 20% antenna margin of F1 and F2 had no effect, since the repair after global routing found the same violations with a margin of 0, 20 or 50%, so it was dropped. A rerun now starts with an incremental pass (R8).

F3 and its repeat print their CPU as `flow_cpu_seconds` (908 and 896 s). Their detailed routing took 437 and 425 CPU s: track assignment 20 s and passes of 203, 147, 16, 0 and 0 s in F3 (5,821, 109, 3, 1 and 0 violations), with the access points of global routing reused and no antenna violation after routing. The steps before routing took 1.1 to 1.5 times as long in F1 as in F3 (synthesis 53 against 35 CPU s, global placement 136 against 95), because F1 shared the machine with more runs, so a whole sign-off run may measure the flow above these figures.
