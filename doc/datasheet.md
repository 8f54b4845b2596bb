# DQ Read Lane Datasheet

## 1 Product

The DQ read lane is the read-path slice of an LPDDR4X-style DRAM interface on IHP SG13G2 sg13_lv devices. It receives each DQ bit at 2.0 Gb/s against VREF with a forwarded differential DQS at 1 GHz, samples half rate on both edges of the delayed strobe, and delivers 8-bit words at 250 MHz to the read logic, which widens them to 16 bits on the 125 MHz word clock. The DQ and DQS receivers are the same PMOS-input preamp with folded active-inductor loads and active negative feedback, followed by a level converter. The strobe passes a glitch-free gate, a current-starved delay line and a clock tree to the byte's sixteen slicers and its divider. Each bit has its own deskew delay ahead of a StrongARM slicer pair and a 2:8 demux of static latches. The read logic trains the gate, the strobe delay and every bit's deskew code on chip.

The figures of this datasheet come from the schematic, from the extracted DQ preamp in the schematic lane, or from the statistical model, and each names the run that made it. The sign-off verdicts and the full record of runs are in DQ Read Lane for IHP SG13G2, section 1.

### 1.1 Features

- 2.0 Gb/s per DQ, half-rate sampling on both edges of a forwarded 1 GHz DQS
- PMOS-input receivers with folded active-inductor loads and active negative feedback, the same cell on DQ and DQS
- 60 Ω rppd on-die termination to ground, and an idle pull-up on the DQS complement leg
- Strobe delay of current-starved inverters with a 4-bit starve code, a 3-bit duty-cycle trim and a threshold-referenced starve current that tracks the data path over temperature at tt
- Per-bit 6-bit deskew of cap_cmim switched loads with four step settings (0.41, 0.59, 0.77 and 1.0 of the full step)
- StrongARM slicer pair with SR latches and a 2:8 demux of static latches, 8-bit words at 250 MHz
- Static and toggling read preambles, selected by one register bit
- On-chip read training of gate, coarse centring and per-bit deskew within 2,048 word clocks, with a PRBS7 generator and checker and a register block

## 2 Operating Conditions

The lane is specified over the conditions below. The bench DRAM driver and the channel are part of the test conditions, not of the IP.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply (vdd_dq, vdd_dqs, vdd_bias) | 1.14 | 1.20 | 1.26 | V |
| Temperature | -20 | 27 | 105 | °C |
| Data rate per DQ |  | 2.0 |  | Gb/s |
| DQS frequency |  | 1.0 |  | GHz |
| Word clock (wclk) |  | 125 |  | MHz |
| VREF |  | 180 |  | mV |
| DRAM driver supply (VDDQ), 40 Ω to VDDQ or ground | 0.57 | 0.60 | 0.63 | V |
| On-die termination (rppd) | 54 | 60 | 66 | Ω |
| Channel insertion loss at 1 GHz (package and 50 mm of trace) |  | 5.0 |  | dB |

The three corners at which every figure is given are listed below. The passives take the kit's worst or best case with the process.

| Corner | MOS | Supply | Temperature | rppd, cmim, hbt |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 °C | typical |
| slow | ss | 1.14 V | 105 °C | wcs |
| fast | ff | 1.26 V | -20 °C | bcs |

## 3 Ports

### 3.1 Lane

The lane subcircuit (`lane` in `circuits/lane.sp`) holds one DQ bit with the strobe path of its byte, and its ports are listed below. The ports of each block and the nets that join them are given in Block Interfaces, sections 2 and 3.

| Port | Direction | Function |
|---|---|---|
| dq_pad | in | DQ pad, terminated by 60 Ω to vss |
| dqs_pad_t, dqs_pad_c | in | DQS pads, with an idle pull-up of about 1.5 kΩ on dqs_pad_c |
| vref | in | Reference of the DQ receiver, 180 mV |
| gate_en | in | Strobe gate enable from the read logic |
| tgl | in | Read preamble mode of the divider, high for the toggling preamble |
| starve3 to starve0 | in | Starve code of the strobe delay |
| dcd2 to dcd0 | in | Duty-cycle trim of the strobe delay |
| code5 to code0 | in | Deskew code of the bit |
| step1, step0 | in | Deskew step setting of the byte |
| pd | in | Power-down, high turns every bias output off |
| q7 to q0 | out | Demux word, q0 first in time |
| rck | out | Word strobe to the read logic, 250 MHz during a burst |
| vdd_dq | supply | DQ bit (pad, receiver, converter, deskew, slicers, demux) |
| vdd_dqs | supply | Strobe path of the byte (pads, receiver, converter, gate, delay, tree, divider) |
| vdd_bias | supply | Bias block |
| vdd_load | supply | Slicers and demux clock stages of the seven other bits of the byte |
| vss | ground | Common ground |

Codes, gate_en and tgl are CMOS levels from the read logic and change only between bursts. q7 to q0 hold 0.5 ns of setup and 3.5 ns of hold to rck at the logic.

### 3.2 Read Logic

The read logic `rd_logic` serves one byte on the word clock. Its ports are given in Read Logic, section 2, and its registers in Read Logic, section 3.

## 4 Characteristics

The specification's rows are listed below with the figure at each corner and the run that made it. The lane and model figures take the toggling read preamble. A row marked "not met" stands in the pending list of the sign-off configuration.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| PRBS7 bit errors, bits compared | 0 errors, at least 127 bits | 0 of 128 | 0 of 128 | 0 of 128 | Lane bench, extracted preamp, sign-off run in the CI run of commit 20f6128 |
| Differential eye at the DQ preamp output | at least 120 mV at slow | 545.7 mV | 412.2 mV | 566.8 mV | Lane bench, extracted preamp, sign-off run in the CI run of commit 20f6128 |
| Receiver offset, largest of 30 mismatch samples, untrimmed | at most 25 mV | 9.66 mV |  |  | `signoff sim signoff/lane.toml rx_offset --corner tt --samples 30`, extracted preamp, commit d05504b |
| Deskew largest step and range, step setting 3 | at most 20 ps, at least 400 ps, monotonic | 12.27 ps, 733 ps | 19.45 ps, 1173 ps | 7.84 ps, 463 ps | Deskew bench (`benches/deskew.sp`), schematic, sign-off run in the CI run of commit 20f6128 |
| Energy per bit, DQS path at one eighth | at most 4 pJ (3 pJ stretch) at tt | 1.771 pJ |  |  | Lane bench, sign-off run in the CI run of commit 20f6128 |
| Training time, worst of 32 skew sets | at most 2,048 word clocks | 1,341 | 984 | 1,381 | Model bench, extracted preamp, sign-off run in the CI run of commit 20f6128 |
| 1e-12 timing margin before and after the trained point, worst set | at least 0.25 UI each | 0.314, 0.317 UI | 0.253, 0.255 UI | 0.337, 0.335 UI | Model bench, sign-off run in the CI run of commit 20f6128 |
| Skew sets that did not train (not met) | 0 | 0 of 32 | 1 of 32 | 0 of 32 | Model bench, sign-off run in the CI run of commit 20f6128 |
| Preamp eye, model against transistors | at most 20% | 0.1% | 3.3% | 1.8% | Lane bench, sign-off run in the CI run of commit 20f6128 |
| Strobe position, model against transistors | at most 15 ps | 7.5 ps | 11.4 ps | 5.0 ps | Lane bench, sign-off run in the CI run of commit 20f6128 |

The margins assume 3 ps rms strobe jitter and 1 mV rms input noise, and they are estimates from the model. 128 bits of PRBS7 in transistors prove no low error rate. The run control of the block runs, the deskew bench and the lane deck was shown converged at slow and at tt (DQ Read Lane for IHP SG13G2, section 1.6; the tt run on the circuits of commit 7fd5124, outside sign-off), not at fast, so the timing figures at fast come from the same decks at a control not shown converged there. With the trainer of commit a90792e the set random3 ended 10.2 and 10.1 ps from the centre of its window at tt and slow, against a 10 ps rule. With the placement of commit fa71cd6 it trains at tt, and at slow it still ends 10.1 ps off, because the step pick takes setting 1 there (DQ Read Lane for IHP SG13G2, section 1.2). Training takes place before the check runs, so the training rows of a run without them are those of the whole bench on the same block files. The logic bench runs 82 cases with 0 failures and no unknown output after reset (`benches/logic/run.py`), and the routed logic meets setup and hold at slow with 0.199 and 0.226 ns of slack and at fast with 0.440 and 0.088 ns (`flow/run.py`, setup repair margin 0.15 ns), both in the sign-off run in the CI run of commit 0a32c01.

The deskew code runs of the model bench on commit b5b6fc2, whose tables the model reads, give 13.0 ps and 734 ps at tt, against the deskew bench's 12.27 ps and 733 ps. At slow those code runs give a largest rising step of 21.8 ps in setting 3 against the deskew bench's 19.45 ps. Their tables are composed from two runs, whose superposition error that bench printed as 3.6 ps, and the row rests on the deskew bench alone. In the setting that training picks at each corner, the largest step is 9.55 ps at tt (setting 2, 570 ps of range), 11.35 ps at slow (setting 1, 690 ps) and 7.84 ps at fast (setting 3, 463 ps).

## 5 Timing Budget

The 500 ps UI is closed by the terms below, taken from the model at the trained codes of the zero-skew byte. Each eye term is what it adds to the closure of the terms above it, so a small term can come out slightly negative where it offsets one above. What is left after the eye terms is shared between the placement of the sampling point and the two 1e-12 margins. The budget column is the closure budget of DQ Read Lane Architecture, section 4, for both sides together.

| Term, both sides | Budget | tt | slow | fast |
|---|---|---|---|---|
| Channel and preamp ISI | 70 ps | 33.2 ps | 59.9 ps | 29.2 ps |
| Data path after the preamp (rise against fall, run memory) | | 1.8 ps | 5.9 ps | 3.5 ps |
| First rise after the idle | | 0.0 ps | 5.7 ps | 0.0 ps |
| Slicer input offset | | 0.0 ps | 0.0 ps | 0.0 ps |
| Crosstalk at the worst alignment of both aggressors | 25 ps | 15.0 ps | 16.6 ps | 14.6 ps |
| Jitter (3 ps rms) and input noise (1 mV rms) at 1e-12 | 42 ps | 47.9 ps | 50.9 ps | 46.2 ps |
| Slicer aperture | 25 ps | 60.1 ps | 72.5 ps | 52.0 ps |
| First four strobe cycles | | 0.4 ps | 0.5 ps | 0.2 ps |
| Placement of the sampling point | 50 ps | 6.6 ps | 1.8 ps | 8.7 ps |
| Reserve | 38 ps | | | |
| Margin before and after the trained point | 250 ps | 160.2, 174.7 ps | 138.6, 147.6 ps | 176.0, 169.6 ps |
| Codes (starve, dcd, deskew, step setting) | | 6, 4, 32, 2 | 8, 4, 35, 1 | 6, 4, 33, 3 |

The columns are read by `.venv/bin/python -m model.budget BLOCKS --codes S,D,C,STEP` (commit 6e1662d) from the block files of the model bench on commit b5b6fc2 (`benches/lane.py --mode model --preamble toggle --corner C --extracted build/extracted/rx_preamp.spice --no-check`, outside sign-off), which makes no check runs, at the codes that the logic trained for the zero-skew byte in that run. The placement budget holds 10 ps of duty-cycle error, 20 ps of deskew quantization and 20 ps of centring error.

The slicer aperture is the term furthest over its budget, by 27 to 48 ps, and the jitter and noise term is 4 to 9 ps over, because the 1 mV of input noise adds 1.6 to 2.0 ps rms at tt and slow through the slope at the receiver input. The channel, the data path and the crosstalk together stay inside their 95 ps. The slicer's sampling offset (43.6, 53.8 and 32.7 ps after the clock crossing at tt, slow and fast) costs no closure, because training centres the sampling instant and not the clock edge.

The zero-skew byte is centred within a few picoseconds. The skew sets of the model bench are placed less well, and the table below sets the worst set's margins beside the zero-skew byte's together with the terms that place the sampling point.

| Figure | tt | slow | fast | Source |
|---|---|---|---|---|
| Margins of the zero-skew byte, before and after | 160.2, 174.7 ps | 138.6, 147.6 ps | 176.0, 169.6 ps | Table above |
| Margins of the worst of 32 skew sets | 157.0, 158.5 ps | 126.5, 127.5 ps | 168.0, 167.5 ps | Model bench, commit a90792e (section 4) |
| Worst centring error over the 32 sets | 8.0 ps | 10.1 ps | 8.1 ps | Model bench without check runs, trainer of commit fa71cd6 (section 4) |
| Largest deskew step in the setting picked | 9.6 ps | 11.5 ps | 7.8 ps | Block files, `model.budget`, and at fast the deskew bench (section 4) |
| Rising and falling strobe edge against their eye centres, zero-skew byte | -4.1, -10.7 ps | -3.8, -5.6 ps | 7.4, -1.3 ps | `model.budget` |
| Slicer aperture, wider edge | 60.1 ps | 72.5 ps | 52.0 ps | Slicer block run on whole tree copies, deck of commit 3fdd94f (DQ Read Lane for IHP SG13G2, section 1.1) |
| Strobe high-time error at the clock pins, lane | run failed | | | `make energy` run of section 7, transistors |
| Slicer-input eye without noise or aperture, model at the lane's aggressor phases and lane | 461.5 ps, run failed | 424.5 ps, not run | 468.2 ps, not run | `model.budget`, and the `make energy` run of section 7 |
| First rise after the idle against the other rises, lane | run failed | | | `make energy` run of section 7, transistors |

The rising and falling edges differ by 6.7 ps at tt and 1.8 ps at slow against their eye centres, which is the duty-cycle error left after the 3-bit trim is trained. Deskew quantization and centring are not separated from each other, since the logic centres by pass and fail codes and the centring error already carries the step. The first four strobe cycles after the toggling preamble cost under 0.5 ps. The drift after training is not part of the model's margins, and section 8 gives it at tt and fast against the margin above the row.

## 6 Voltage Budget

The DQ receiver compares the pad with VREF, and everything behind the level converter runs at CMOS levels. The voltage budget is therefore held at the pad and the preamp output, and the slicer input is given as a slope. The table gives each term at the three corners.

| Term | tt | slow | fast | Source |
|---|---|---|---|---|
| Settled pad levels, '1' and '0' | 355.7, 0 mV | 350.9, 0 mV | 357.4, 0 mV | Channel model |
| Inner eye at the pad, model | 198.9 mV | 201.0 mV | 194.5 mV | Channel model |
| Inner eye at the pad, lane | run failed | not run | not run | `make energy` run of section 7, transistors |
| Middle of the settled levels against VREF | -2.1 mV | -4.5 mV | -1.3 mV | Channel model |
| Middle of the inner eye against VREF, model | -9.7 mV | -11.6 mV | -9.4 mV | Channel model |
| Middle of the inner eye against VREF, lane | run failed | not run | not run | `make energy` run of section 7, transistors |
| Receiver offset, largest of 30 samples (mean, σ) | 9.66 mV (-1.48, 5.25 mV) | tt figure taken | tt figure taken | rx_offset bench, extracted preamp, commit d05504b |
| Smaller half of the inner eye, less VREF error and offset | 80.1 mV | 79.2 mV | 78.2 mV | From the rows above |
| Preamp DC gain, bandwidth | 3.27, 1.62 GHz | 2.90, 1.20 GHz | 3.12, 1.99 GHz | `benches/rx_preamp_ac.sp`, extracted preamp, commit d05504b |
| Differential eye at the preamp output | 545.7 mV | 412.2 mV | 566.8 mV | Lane bench, extracted preamp, CI run of commit 1ddb9f3 |
| Slope at the slicer inputs | 60.5 mV/ps | 40.6 mV/ps | not run | Slicer block run, block files of the timing budget |
| Slicer input offset and smallest resolved input, rising-edge slicer, no mismatch | -0.75, 1.0 mV | -0.75, 1.0 mV | not run | Slicer block run, block files of the timing budget |

The channel model's rows come from `.venv/bin/python -m model.budget --pad C` (commit 6e1662d) for the lane's 128-bit PRBS7 burst with both aggressors at the lane's phases. The pad idles low ahead of the burst, so the lowest '1' comes after the idle and the inner eye sits 9 to 12 mV below VREF, while the settled levels sit only 1.3 to 4.5 mV below it. The receiver keeps about 78 mV on the tighter side of VREF at every corner once the VREF error and the largest offset are taken off.

The inner eye at the pad is about 60 mV wider than the 140 mV that the design expected, because the lane's aggressor phases are not the worst alignment, which the timing budget takes instead. The middle of the settled levels is 4.5 mV from VREF at slow, against the 3 mV expected, because the 66 Ω termination and the 0.57 V driver supply together lower the '1' level. The extracted preamp's gain (2.90) and bandwidth (1.20 GHz) at slow fall short of the design targets of 3 and 1.4 GHz, and its output eye of 412.2 mV holds the specification's 120 mV row more than three times over. At the slicer inputs 1 mV moves a crossing by at most 0.025 ps, so neither the input noise nor a slicer offset of a few millivolts enters the timing budget there. The slicer's own mismatch offset was not run.

## 7 Energy

Energy is the supply charge of the lane's blocks over the 128-bit PRBS7 burst at tt, per bit. The strobe path, which serves the eight bits of a byte, counts one eighth, and the bias block counts in full. The VDDQ termination current, the word-clock logic and the clock loads of the seven other bits (vdd_load) are excluded, as the specification's row requires.

The lane bench gives 1.35 pJ per bit at tt with the extracted preamp (CI run of commit 1ddb9f3), and 1.771 pJ per bit in the CI run of commit 55f7fb5, against the specification's 4 pJ and its 3 pJ stretch. Between those commits the deskew gained its four step settings with its chain at four times the width. The design budget is given below beside the figures that block benches have printed.

| Block | Design budget | Measured | Source |
|---|---|---|---|
| rx_preamp and rx_lc (DQ) | 1.1 pJ | 0.686 pJ | `benches/rx_transient.sp` at tt, commit d05504b (Design Notes, section 1) |
| deskew | 0.4 pJ | 0.134 pJ at code 32 | `benches/deskew_prbs.sp` at slow, single-step deskew before the step settings (Design Notes, section 2) |
| slicer pair and demux | 0.4 pJ | not recorded | |
| bias | 0.1 pJ | not recorded | |
| DQS path at one eighth, clock buffers included | 0.5 pJ | not recorded | |
| Total | 2.5 pJ | 1.771 pJ | Lane bench, CI run of commit 55f7fb5 |

The breakdown block by block is meant to be measured by `make energy`, which runs the lane deck at tt with a 0 V source ahead of the supply pin of every block of the DQ bit and of the strobe path. Its run at codes 6, 7, 34 and step setting 2 (`benches/energy.py --corner tt --codes 6,7,34,2 --extracted build/extracted/rx_preamp.spice`, commit 7b4b974, 6,291 CPU s and 1 h 45 min of wall time) failed. ngspice stopped at 20.0 ns of the 104.5 ns deck, during the bias settling and before the burst, with a time step too small in the ESD diode (diodevdd_2kv) of the DQ pad, which sat behind its own 0 V source. The lane bench runs the same deck without those sources to its end, so the split is the likely cause. A second run at the codes the tt lane now trains to (6, 4, 32 and step setting 2, commit 35f2005) was stopped unfinished after 4,526 CPU s, where the lane deck without the 0 V sources takes about 1,600 CPU s. The rows marked not recorded therefore stay open, and the sum of the blocks could not be compared with the lane's total.

## 8 Drift and Retraining

The strobe delay's starve current is threshold-referenced, so that strobe minus data holds over temperature at tt. The drift runs hold a set of codes while block runs move the temperature: `make drift` at tt and 1.2 V at -20, 27 and 105 °C, and `make drift-fast` at the fast process, supply and passives at -20 and 105 °C. The table gives strobe minus data at the mid codes and at the codes the lane trained to in the CI run of commit 044a01d. The block runs at tt_cold, tt_hot and fast_hot were made outside sign-off on the circuits of that commit, and the figures at tt and fast are read from that CI run's model-bench block files, which the tt run outside sign-off gave again to 0.01 ps. The block runs' control was shown converged at slow and tt (DQ Read Lane for IHP SG13G2, section 1.6), not at tt_cold, tt_hot, fast and fast_hot.

| Corner | Codes (starve, dcd, deskew, step setting) | -20 °C | 27 °C | 105 °C | Drift | Steepest slope |
|---|---|---|---|---|---|---|
| tt | 8, 4, 32, 3 (mid) | 304.2 ps | 300.5 ps | 299.2 ps | -5.1 ps | 0.079 ps/°C |
| tt | 6, 4, 32, 2 (trained at tt) | 215.2 ps | 210.6 ps | 204.3 ps | -10.8 ps | 0.097 ps/°C |
| fast | 8, 4, 32, 3 (mid) | 318.1 ps | | 366.4 ps | +48.2 ps | 0.386 ps/°C |
| fast | 6, 4, 33, 3 (trained at fast) | 234.0 ps | | 263.7 ps | +29.7 ps | 0.238 ps/°C |

At tt the drift at the trained codes is 10.8 ps over the whole range, inside the 25 ps that the timing budget allows it at tt. The temperature step after which the byte must be trained again is the margin above 0.25 UI of the worst skew set, on the side that the drift closes, divided by the steepest slope at the trained codes. At tt that is 31.8 ps (0.314 UI, CI run of commit 044a01d) over 0.097 ps/°C, 327 °C, wider than the 125 °C range, so at tt a byte trained at any temperature keeps 0.25 UI over the whole range. The slope of 0.097 ps/°C and this step were measured at tt and hold at tt only, and they rest on block runs whose control was shown converged at tt but not at tt_cold and tt_hot (converge_fast on the pending list).

At fast the drift is steeper than at tt and takes up most of the margin above 0.25 UI over the range, and at slow it is not measured while the margin above 0.25 UI is nearly nil, so the tt slope does not give the retraining step at either corner, and that step is not measured there. At fast, strobe minus data at the trained codes moves by 29.7 ps from -20 to 105 °C (0.238 ps/°C, two and a half times the tt slope), 70% of the 42.3 ps that the worst set holds above 0.25 UI on the late side, which the strobe closes as it falls behind the data on heating, and by 48.2 ps at the mid codes. These figures are strobe minus data from block runs alone: no lane was run at the held codes, and the fast_hot block runs were not shown converged. At slow `make drift-slow` failed at -20 °C, because the slicer block run at slow_cold does not resolve 4.0 mV within half a clock period (the crossed-corner item of section 9), and the worst set there holds only 1.5 ps above 0.25 UI (0.253 UI). The datasheet therefore gives no temperature step within which a byte trained at slow or fast keeps 0.25 UI.

## 9 Limitations

The items below are not met or not yet built, and each stands in the pending list of the sign-off configuration with its reason.

- One of 32 skew sets at slow ends just over 10 ps from the centre of its window (section 4), because the step pick takes setting 1 there, and the training sweep of 250 sets misses 72 of 1,250 trainings at slow and 15 of 1,250 on the fast file of the first stepped deskew (DQ Read Lane for IHP SG13G2, section 1.2).
- The energy breakdown block by block is not measured, because its run failed (section 7).
- At slow and fast the retraining step is not measured, and the tt slope does not give it. At fast the drift is steeper than at tt and takes up most of the margin above 0.25 UI over the range (29.7 of 42.3 ps at the trained codes, from block runs alone); at slow the drift run failed at slow_cold, where the slicer block run does not resolve, while the worst set holds 1.5 ps above 0.25 UI (section 8). The drift runs at tt_cold, tt_hot and fast_hot were not shown converged at those temperatures.
- The strobe spine is a lumped 60 fF on each leg, not an RC ladder with a centre tap, so the far bit's clock edge is not in the margins.
- The phase margin of the threshold-referenced starve loop is not measured.
- The divider's preamble mode is changed only while the gate is closed, and no bench changes it within a burst.
- The model's termination, pull-up and pad capacitance are typed-in copies of the circuits, not read from a pads block run.
- At the crossed corners the preamp gain falls to 2.64 to 2.97, a lone one at ss_bcs loses 87 ps, and at slow_cold the slicer resolves no input under 107 mV within the clock's high phase (Crossed Corners, section 2).

The following were not run for this datasheet. The energy breakdown was attempted at tt only, as the specification's row requires, and that run failed. The voltage budget takes the receiver offset from its 30-sample run at tt at every corner.
