# DQ Read Lane for IHP SG13G2

This is the read-path PHY slice of an LPDDR4X-style DRAM interface on IHP SG13G2 sg13_lv devices. It receives one DQ bit at 2.0 Gb/s against VREF and a forwarded differential DQS at 1 GHz, samples half-rate on both edges of the delayed strobe, and delivers 8-bit words at 250 MHz. It runs from 1.2 V ±5% over -20 to 105 °C. The DQ and DQS receivers are PMOS-input preamps with folded active-inductor loads and active negative feedback.

```
 DQ  - pad_dq - rx_preamp - rx_lc - deskew -+- slicer (clk)  -+
       ODT      vs VREF                     +- slicer (clkb) -+- demux -- q[7:0]
                                                  ^      ^        ^
 DQS - pad_dqs - rx_preamp - rx_lc - dqs_gate - dqs_delay - dqs_tree - divider -- rck
       pull-up                       gate_en    starve, dcd   byte load
 bias - tail, converter and starve currents
```

The read logic (`rtl/`) trains the byte itself: it places the strobe gate on the preamble, centres the strobe by starve and dcd codes, picks the deskew's step setting from the narrowest window, and finds each bit's deskew code, checking PRBS7 bursts word by word. A statistical-eye model built from block runs at each corner stands in for the lane while the logic trains, and the transistor lane then runs at the codes the logic found.

The lane takes either read preamble of the DRAM, selected by CTRL bit 5 of the logic, which drives the divider's `tgl` input. With the static preamble (DQS_t low for 2 tCK) the divider loads the demux on rising strobe edge 4k+1 counted from the gate opening, and with the toggling preamble (two strobe cycles ahead of the first data edge) on edge 4k+3, so the preamble's samples are never loaded. Both modes stay in the product. Every row of the lane and model benches is judged with the toggling preamble (`--preamble toggle` in `signoff/lane.toml`), because after the static preamble the channel's tail alone moves the first rising strobe edge at the pad 26 ps from its settled position, more than the 15 ps the timing budget allows the first cycles. The model bench prints the static preamble's margins and training beside them (figures prefixed `static_`), and the logic bench runs every case in both modes.

## 1 Results

Every figure below comes from the schematic, from the extracted DQ preamp (the one drawn block) in the schematic lane, or from the model, and names the run that made it. Only SIGNOFF PASS from `signoff run` is signed off, and every row that is not met stands in `signoff/pending`.

The figures of section 1.1 come from `.ci/run` on a clean clone of commit 1ddb9f3, on eight cores, and section 1.2 names its own runs, made after the model bench gained its common-offset sets. The CI run took 30.5 minutes of wall time and 159.4 CPU minutes, the tests included (user 9,472 s and system 94 s, `/usr/bin/time -v`). The spec check of `signoff run signoff/lane.toml` took 22.8 minutes of that and its faults 27 s. `signoff run signoff/lane.toml` ended SIGNOFF OPEN with 22 of 24 rows met and both failures on the pending list (training_failures at slow and logic_failures). Every bench of `signoff/lane.toml` simulates the extracted DQ preamp there, and the other blocks from their schematics, every timing deck runs at the converged control of section 1.6, and the lane and model benches run with the toggling read preamble. Both planted faults were caught (`logic_gray_pointer_lag` by the nominal training test, `rx_lc_mirror_width_decimal` by rx_offset), and `signoff run signoff/rx_preamp.toml` ended SIGNOFF PASS, its layout fault caught by LVS. Section 1.7 and the rows that name it come from the earlier CI run of commit 9ca639a, made with the constant-gm starve current, a delay-optimal clock tree and the static preamble.

The lane and the model find the slicer-input eye with one function, `measure.eye_envelope()`. Each crossing is tied to the transition the driver sent, the eye is the envelope of those crossings over the whole burst, and the first rise after the idle is printed apart. Every margin is the worst over every bit of the burst, the first strobe cycles included, with the settled cycles and the first four printed beside it.

### 1.1 Lane

The lane bench (`benches/lane.py`) runs the block runs at each corner, builds the model's timing file from them, and trains the read logic (RTL in Icarus) on that model for a zero-skew byte. It then makes two check runs at the trained codes, the strobe path at the trained starve and dcd and the data path at the trained deskew code (where that differs from 32), folds them into the model, and runs the all-transistor lane at those codes with 128 bits of PRBS7 and both aggressors. 128 bits prove no low error rate. The table gives the lane's figures.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| PRBS7 bit errors, bits compared (extracted preamp) | 0 of 128 | 0 of 128 | 0 of 128 | 0 errors, at least 127 bits |
| Codes trained on the model (starve, dcd, deskew) | 6, 7, 34 | 7, 4, 32 | 5, 7, 31 |  |
| Differential eye at the DQ preamp output (extracted preamp) | 545.7 mV | 412.2 mV | 566.8 mV | at least 120 mV at slow, extracted |
| Preamp eye, model against transistors | 0.1% | 3.4% | 1.8% | at most 20% |
| Rising-edge strobe position against the slicer-input eye centre, transistors and model | -64.5, -58.5 ps | -64.5, -54.1 ps | -38.9, -36.3 ps |  |
| Falling-edge strobe position, transistors and model | -45.8, -41.0 ps | -63.1, -56.0 ps | -29.1, -27.4 ps |  |
| Strobe position, model against transistors (worse edge) | 6.0 ps | 10.4 ps | 2.6 ps | at most 15 ps |
| Slicer-input eye width over the whole burst, transistors and model | 427, 458 ps | 381, 419 ps | 437, 468 ps | design target at least 360 ps |
| First rise after the idle against the mean of the other rises, transistors and model | 32, 11 ps | 50, 28 ps | 30, 6 ps |  |
| First four rising edges at the clock pins against the settled ones | 0.8, 1.2, 1.3, 1.3 ps | 1.0, 1.6, 1.7, 1.6 ps | -0.2, 0.5, 0.5, 0.5 ps | design target within 15 ps |
| First four falling edges at the clock pins against the settled ones | 0.4, 0.2, 0.0, -0.1 ps | -0.1, -0.3, -0.3, -0.4 ps | -0.9, -0.5, -0.3, -0.4 ps | design target within 15 ps |
| Clock-pin 20 to 80% time, rise and fall, lane | 42.9, 37.6 ps | 57.7, 51.7 ps | 32.8, 28.8 ps |  |
| The same in the slicer block run | 43.1, 37.8 ps | 58.0, 52.1 ps | 32.6, 29.0 ps | within 10% of the lane's |
| Slicer sampling offset, aperture and input slope (block runs) | 43.6 ps, 59.7 ps, 34.7 mV/ps | 53.8 ps, 71.3 ps, 21.6 mV/ps | 32.7 ps, 51.7 ps, 50.9 mV/ps |  |
| Separable strobe table against the check run at the trained codes | 0.4 ps | 1.5 ps | 0.2 ps |  |
| Data memory terms spread from code 32 against a run at the trained code (run shifts, first rise) | 0.1, 0.1 ps (code 34) | no run, code 32 | 0.7, 0.5 ps (code 31) |  |
| Strobe minus data at starve 8 and deskew 32 (block runs) | 318 ps | 246 ps | 338 ps | design target 250 ± 100 ps |
| Starve steps and range in the strobe table (block runs) | 44.0 to 47.3 ps, 677 ps | 52.2 to 57.2 ps, 806 ps | 38.1 to 40.9 ps, 585 ps | steps at most 60 ps, range at least 550 ps |
| 1e-12 margins of the zero-skew byte, early and late, every bit (model) | 0.311, 0.334 UI | 0.286, 0.286 UI | 0.347, 0.346 UI |  |
| Energy per bit, DQS path at one eighth (extracted preamp) | 1.35 pJ | 1.19 pJ | 1.60 pJ | at most 4 pJ at tt (3 pJ stretch) |
| CPU seconds of the block runs, the check runs, the lane deck and the whole bench | 698, 115, 652, 1474 | 674, 30, 626, 1339 | 723, 121, 669, 1522 |  |

The strobe positions are negative because training centres the slicer's sampling instant, which comes 33 to 54 ps after the clock crossing. In that run the slicer block run clocked its slicers through a unity-gain copy of the clk of one tree copy under the byte's clock load, and its clock-pin edge agreed with the lane's within 0.6%. The present slicer block run and its figures for both strobe edges follow the next paragraph. Every stage of the tree is twice the delay-optimal width, so the clock-pin edge at slow is 58 ps against 98 ps before and the slicer's aperture 71 ps against 94 ps, which gave the slow margins about 11 ps each side (design notes, section 4). With the toggling preamble every one of the first four rising and falling strobe edges at the clock pins lies within 1.7 ps of its settled position at the three corners, against +33.4 and -26.9 ps for the first rise and fall at slow after the static preamble in the CI run of commit 9ca639a. Strobe minus data at mid codes is 318, 246 and 338 ps, inside its 250 ± 100 ps design target, and the model's strobe position is at most 10.4 ps from the lane's, against its 15 ps limit.

The slicer block run (`benches/block_slicer.sp`) clocks its slots from nine whole copies of dqs_tree, each fed from the one clock source through its own 200 Ω. Each leg of a copy carries the load of a leg in the lane: eight slicers, eight demux clock stages with the flops' clock-pin wire, the divider and 60 fF of spine. Eight slots sit on each leg, and six bit loads fill the legs of the last copy. No ideal element stands between tree and slicer. Whole copies are used because added last stages on one tree would load its inner nodes. The rising-edge slicer (xslice_r, which takes the even bits of the burst) is measured on clk, and the falling-edge slicer (xslice_f, the odd bits) on clkb, each over the full aperture, offset and resolution grids. Each slot's sampling offset is referred to the differential crossing of its own tree copy. The block file carries the aperture and sampling offset of each edge, the model gives each edge's bits its own, and the timing file's single eye takes the wider aperture (`aperture_ps`).

The table sets the present run (deck of commit 3fdd94f, measured by the code of commit 03da7ea, `.venv/bin/python -m model.blocks --corner C --only slicer --extracted build/extracted/rx_preamp.spice --out FILE`, schematic slicer and tree, outside sign-off) beside the earlier deck, which measured the rising edge only and was run the same way on commit 3bc8027. clk to q leaves out the first decision, whose move of q depends on the latch's state at the start, and weighs q's rises and falls alike. The earlier deck's clk to q is read by that rule from its waves. Its own code, which counted the first decision, printed 153.7, 204.5 and 116.2 ps (design notes, section 7).

| Figure | tt | slow | fast |
|---|---|---|---|
| Aperture, earlier deck | 59.7 ps | 71.3 ps | 51.7 ps |
| Aperture, rising and falling edge | 60.1, 60.1 ps | 72.5, 72.5 ps | 52.0, 52.0 ps |
| Sampling offset from the clock crossing, earlier deck | 43.59 ps | 53.76 ps | 32.73 ps |
| Sampling offset, rising and falling edge | 43.58, 43.59 ps | 53.76, 53.76 ps | 32.71, 32.72 ps |
| clk to q, earlier deck | 147.4 ps | 204.4 ps | 111.4 ps |
| clk to q, rising and falling edge | 147.3, 147.3 ps | 204.2, 204.2 ps | 111.3, 111.3 ps |
| Clock-pin 20 to 80% time, rise and fall, earlier deck | 43.1, 37.8 ps | 58.0, 52.1 ps | 32.6, 29.0 ps |
| The same, present run | 43.8, 37.8 ps | 58.8, 52.2 ps | 33.1, 29.0 ps |
| CPU seconds, earlier deck and present run | 69, 346 | 60, 280 | 59, 238 |

The two edges agree within 0.05 ps in aperture and 0.003 ps in sampling offset at every corner, since the tree's two chains and the two legs' loads are matched. Against the earlier deck the wider aperture grew by 0.4, 1.1 and 0.3 ps at tt, slow and fast, and the sampling offset moved by at most 0.02 ps. The clock-pin edge is within 2.1% of the lane's of section 1.1. The model bench on this deck, with the trainer of section 1.3, is given in section 1.2. Before that bench was run, the model on the block file of every block run at slow (`.venv/bin/python -m model.blocks --corner slow --extracted build/extracted/rx_preamp.spice` on commit 03da7ea, 2,618 CPU s, the slicer run 275 s, its block file assembled again from the run folders by the code of commit 9bc9c9c) gives margins of 0.2385 and 0.3343 UI with the toggling preamble at starve 7, dcd 4, deskew 32 in step setting 1 and zero skew, and 0.2397 and 0.3354 UI with the slicer's figures set back to the earlier deck's. Each margin loses 0.0011 UI (0.6 ps), half the aperture's growth. These codes were not trained, so the two margins are not balanced. The run costs four to five times the earlier CPU, because it simulates 132 slots and nine trees in place of 66 slots and one tree, which adds about 680 CPU s to the block runs of the three corners in each of the model and lane benches.

### 1.2 Model Bench

The deskew has four step settings, which scale its step and range by 0.41, 0.59, 0.77 and 1.0 and give the same delay at code 32, and the logic picks one at the end of the coarse step, so that a slow corner trains with a step of about 8 to 11 ps where the single step was 19 ps. The block runs measure the deskew codes in every setting, and the model and the check runs take the setting that training picked. The table gives the model bench on the final deskew sizes, the slicer run on whole tree copies (section 1.1) and the trainer that reads no placement from equal starve steps (commit a90792e, `make model CORNER=C`, that is `.venv/bin/python benches/lane.py --mode model --preamble toggle --corner C --extracted build/extracted/rx_preamp.spice`, outside sign-off, three corners run side by side on eight cores). The model bench of the sign-off run in the CI run of commit 55f7fb5, whose circuits, model and logic are those of commit a90792e, printed the same margins, failed sets, centring and training times at every corner. The CPU figures are those of the runs outside sign-off.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Step setting picked, toggling | 2 | 1 | 3 |  |
| 1e-12 margins early and late, every set (model) | 0.314, 0.317 UI | 0.253, 0.255 UI | 0.336, 0.335 UI | at least 0.25 UI |
| Sets that did not train, toggling | 1 of 32 | 1 of 32 | 0 of 32 | 0 |
| Worst centring, toggling | 10.2 ps | 10.1 ps | 8.1 ps | 10 ps |
| Worst training, toggling | 1,341 word clocks | 984 word clocks | 1,381 word clocks | at most 2,048 |
| Static preamble: margins, sets that did not train | 0.287, 0.300 UI; 2 | 0.203, 0.211 UI; 1 | 0.312, -0.114 UI; 2 |  |
| Block runs, check runs and whole bench | 3,338, 1,479, 4,915 CPU s | 3,252, 1,416, 4,765 CPU s | 3,363, 1,502, 4,972 CPU s |  |

The set that missed at tt and slow in that table is random3, 10.2 ps and 10.1 ps from the centre of its whole-burst window in settings 2 and 1. With the placement of commit fa71cd6 (Read Logic, section 5.3: no starve move for a byte that fits, carried and lent windows rounded down, whole windows lending first), the model bench on the block files of runs made on the circuits of commit b5b6fc2, without the check runs (`benches/lane.py --mode model --preamble toggle --corner C --blocks RUN/blocks.json --no-check`, extracted preamp, outside sign-off), trains all 32 sets at tt and fast, with worst centring 8.0 and 8.1 ps and worst training 1,341 and 1,381 word clocks, and margins of 0.315 and 0.317 UI at tt and 0.337 and 0.334 UI at fast, within 0.001 UI of those before the change on the same block files. At slow random3 still ends 10.1 ps off, with margins of 0.254 and 0.255 UI, because the step pick takes setting 1, whose largest step there is 11.5 ps, where setting 0 holds 8.0 ps (Read Logic, section 5.2), so training_failures stays on the pending list. The training sweep of 250 sets at eye shifts 0, ±7 and ±15 ps misses no set on the tt and fast block files of those runs and on two of the three committed fast files, misses 15 of 1,250 on the first stepped deskew's fast file, and misses 72 of 1,250 at slow, all 10.0 to 11.4 ps off (Read Logic, section 6.1). On commit 3bc8027, before the slicer run and the trainer changed, `signoff run -j 8 signoff/lane.toml --only spec` on a clean clone gave the same miss at tt (random3, 10.19 ps) and none at fast, and its slow benches stopped on the model's check of code 32 (design notes, section 7). The static preamble is printed, not judged. At fast its late margin of -0.114 UI comes from the sets that did not train, and was not looked into further. The rest of this section gives the single-step deskew's runs.

The model bench (`benches/lane.py --mode model --preamble toggle`, `make model`) runs the same block runs, the strobe path once with each preamble, and the model, trains the RTL over 32 skew sets with each preamble, makes the strobe check run at every trained pair of starve and dcd codes and the data check run at the deskew code of bit 0 of the first set (one_late) in each preamble mode, which the bench's code names the zero-skew byte, and gives the margins at each case's trained codes. The sets are +150 ps on one bit and -150 ps on seven, its mirror, four and four, alternating ±150 ps, all zero, four fixed-seed random sets within ±150 ps, and 21 bytes with every bit at one common offset from -24 to -84 ps in 3 ps steps, which spans more than a starve step at every corner, so that some byte's windows fall at each place within a step against the ends of the deskew range, and two sets of an even draw within ±150 ps (drawn_a and drawn_b) whose windows fall worst against the deskew step at slow. A case fails when the logic raises its fail flag, does not finish, or leaves a bit more than 10 ps from the centre of its whole-burst window. The margins take crosstalk at the worst alignment of both aggressors over the PRBS7 period, 3 ps rms strobe jitter, 1 mV rms input noise and half the slicer's aperture each side. The rows are judged with the toggling preamble, and the static preamble's figures are printed beside them.

The table gives the worst case over the 32 sets from the model bench in the sign-off run of the CI run of commit 46e9497 (extracted preamp, block runs with the IP's own blocks). The first-edge rows are those of the CI run of commit 1ddb9f3 and were not read from the CI run of commit 46e9497, whose strobe path run differs only in the size of its bias output diodes, which moved its figures by at most 0.04 ps at slow (block runs on commit 2db0b11). Its CPU figures run about twice those of the CI run of commit 1ddb9f3 for the same block runs, because this machine runs ngspice at about half that speed (section 1.8).

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| 1e-12 margin before and after the trained point, every bit of the burst, toggling preamble (model) | 0.305, 0.324 UI | 0.240, 0.257 UI | 0.337, 0.342 UI | at least 0.25 UI |
| The same, settled cycles and first four cycles | 0.306, 0.327; 0.305, 0.324 UI | 0.242, 0.259; 0.240, 0.257 UI | 0.338, 0.345; 0.337, 0.342 UI |  |
| Training time, worst case | 1,046 word clocks | 699 word clocks | 1,416 word clocks | at most 2,048 |
| Cases that did not train, worst centring error | 0, 8.2 ps | 12, 16.2 ps | 0, 7.7 ps | 0 |
| dcd codes trained (smallest, largest) | 4, 7 | 4, 7 | 5, 7 |  |
| Static preamble: margins, every bit | 0.288, 0.307 UI | 0.181, 0.206 UI | 0.319, 0.322 UI |  |
| Static preamble: settled cycles | 0.306, 0.322 UI | 0.210, 0.271 UI | 0.337, 0.335 UI |  |
| Static preamble: training time, cases that did not train, worst centring | 1,051, 2, 15.7 ps | 699, 13, 22.3 ps | 1,426, 0, 8.9 ps |  |
| First four rising edges at the clock pins, toggling preamble (strobe path block run, mid codes) | 0.6, 1.0, 1.0, 0.9 ps | 0.3, 1.0, 1.1, 1.0 ps | 0.8, 1.2, 0.9, 0.8 ps | design target within 15 ps |
| First four falling edges, toggling preamble | 0.6, 0.5, 0.3, 0.2 ps | 0.3, 0.1, 0.0, -0.1 ps | 0.4, 0.2, 0.3, 0.1 ps | design target within 15 ps |
| First four rising edges, static preamble | 11.8, 9.6, 6.1, 3.9 ps | 46.1, 13.4, 8.7, 5.4 ps | 7.2, 9.5, 5.8, 3.6 ps |  |
| First four falling edges, static preamble | -16.2, -7.1, -3.4, -1.8 ps | -32.1, -12.9, -6.8, -3.9 ps | -14.1, -5.5, -2.7, -1.3 ps |  |
| Strobe check pairs, CPU seconds of the training, the check runs and the whole bench | 11, 140, 1,766, 3,883 | 9, 127, 965, 2,979 | 10, 172, 954, 3,337 |  |

The margins meet 0.25 UI at tt and fast with the toggling preamble, and at slow the late margin does. The early margin at slow is 0.240 UI for the common offset -60 ps, and drawn_a, whose bit 7 trained 17.1 ps from the centre of its whole-burst window with the earlier stand-ins, gives 0.243 UI, so margin_early stands on the pending list with training_failures. The centred byte at slow keeps about 18 ps above the row, and pass/fail centring with the 19 ps deskew step can cost up to a step. The CI run of commit e48d3a0 gave 0.295 and 0.307, 0.169 and 0.189, and 0.236 and -0.198 UI at tt, slow and fast with the static preamble and the delay-optimal tree. The toggling preamble took the first cycles' share (0.04 UI at slow) and the sharper clock tree about 0.02 UI of the aperture's at slow. The slicer's aperture still costs 36 ps each side at slow. With the single-step deskew every set trained at fast, the common offsets included, although two-group byte sets with 286 to 298 ps between the groups end with error 9 (DeskewShift) in a band of common offset a few ps wide, which the bench's sets do not hold. Before the deskew step sought hidden edges two starve codes away, the common offsets -24, -27, -63 and -66 ps ended there with error 9 (DeskewShift), because a 402 ps window over 431 ps of deskew is cut at code 0 at the trained starve code and at code 63 one code later (design notes, section 6). At slow 12 of the 32 sets (one_late, one_early, four_four, alternating, random0 to random3, the common offsets -24 and -42 ps, drawn_a and drawn_b) end 10.0 to 16.2 ps from their window centres with the 19 ps deskew step, so training_failures stays on the pending list. With the static preamble the margins meet 0.25 UI at tt and fast and miss at slow (0.184 and 0.209 UI), where its first cycles lose 0.03 to 0.06 UI against the settled ones, and two sets at tt and 13 at slow end off centre.

The model's rows are guarded by a planted circuit fault, `rx_lc_out_pullup_width_copied`, which gives the converter's out pull-up the 1 µm of the pull-down beside it in place of 3 µm. The data path's rise then lags its fall, and on a patched copy the model bench at slow gave margins of 0.167 and 0.178 UI with 6 of 32 sets off centre (`benches/lane.py --mode model --preamble toggle --corner slow`, extracted preamp, 1,560 CPU s), so margin_late, which passes at every corner, fails under it. Only the release run (`signoff run signoff/lane.toml --release`) takes it, at every corner, because it adds about 25 minutes of wall time after the spec check, which CI's 120 minutes cannot hold on this machine; it was not run at tt and fast.

The table below sets the model bench at slow with the block runs' stand-ins (commit 9c196e2) beside the same bench with the IP's own blocks in their place (commit 7721a67): the strobe code and check runs drive the byte's clock load, the data path run is clocked through the lane's DQS half, and every diode on a bias output is the input device of the block it stands for. Both come from `.venv/bin/python benches/lane.py --mode model --preamble toggle --corner slow --extracted build/extracted/rx_preamp.spice` on this machine, outside sign-off. tt and fast were not run again, and the transistor lane was not run.

| Figure, slow | Stand-ins | Own blocks | Limit |
|---|---|---|---|
| 1e-12 margin before and after the trained point, every bit, toggling preamble (model) | 0.253, 0.259 UI | 0.240, 0.257 UI | at least 0.25 UI |
| Zero-skew byte, early and late margin | 0.286, 0.286 UI | 0.282, 0.290 UI |  |
| Cases that did not train, worst centring error | 7, 13.5 ps | 10, 16.2 ps | 0 |
| Static preamble: margins, cases that did not train, worst centring | 0.184, 0.209 UI, 5, 20.4 ps | 0.181, 0.206 UI, 11, 22.3 ps |  |
| Data path at deskew 32, pad to slicer inputs, rise and fall (block run) | 2155.2, 2146.4 ps | 2157.8, 2150.5 ps |  |
| Run-1 shifts (rise, fall) and first rise after the idle, deskew 32 | -0.9, -3.6, +8.1 ps | -0.5, -5.8, +4.7 ps |  |
| Starve steps and range (strobe code run) | 52.2 to 57.2 ps, 805.5 ps | 52.2 to 57.0 ps, 805.6 ps | steps at most 60 ps, range at least 550 ps |
| Separable strobe table against the check run, data memory terms against the check run at deskew 24 | 2.6 ps, 0.7 ps | 2.7 ps, 1.4 ps |  |
| CPU seconds of the strobe code run, the data path run, all block runs, the check runs and the bench | 212, 152, 1,086, 367, 1,553 | 379, 659, 1,863, 817, 2,788 |  |

The slicers' kickback now arrives at the lane's clock phase, which moves the data path by 3 to 4 ps and costs the zero-skew byte 0.004 UI early. The rest of the early margin's loss is the 19 ps deskew step, which leaves the worst set (common offset -60 ps) 7.9 ps from its window centre, so margin_early misses at slow and stands in `signoff/pending` with training_failures. The CPU of the unchanged runs rose 0 to 47% in the second run against the first, because the machine carried other simulations.

### 1.3 Logic

With the deskew step pick the logic bench runs 82 cases, the pick's own among them (trial files whose narrowest window falls on each side of each limit, and an override), with 0 failed checks of 634, worst training 1,480 word clocks and worst centring 7.8 ps (`benches/logic/run.py` on commit 790382f, 71.3 CPU s). With the placement of commit fa71cd6 the same command finds no failure in the 82 cases, with worst training 1,480 word clocks and worst centring 8.2 ps (a copy of the RTL of commit fa71cd6 that differs in comments only, 86.6 CPU s). A window wider than the picked setting's range, met on the fast trial file's uneven starve steps, moves the byte to setting 3 after one lead burst, and in the finer settings a hidden edge is sought outward from the old end code, so a chance pass in the ragged band no longer stops the search (`doc/logic.md`, section 5.3). The logic synthesises to 33,766 cells and 4,003 flops with no latch (`make synth` on commit 790382f), and to 36,002 cells with the cut windows' placement of commit 3a55676, whose bench also gives 0 failed checks of 634 (`benches/logic/run.py` on commit a613a65). The flow (`.venv/bin/python flow/run.py` on commit a613a65, outside sign-off) met every flow row with 0.149 ns of setup and 0.200 ns of hold slack at slow, 0.399 and 0.082 ns at fast, no routing or antenna violation and 44,325 cells, in 1,284 CPU s. On commit 30bcd61, before the cut windows' placement, it gave 0.124, 0.126, 0.399 and 0.111 ns and 42,298 cells. The table and the paragraphs below give the bench before the pick.

The logic bench (`benches/logic/run.py`, cocotb in Icarus around the capture model) trains on three timing files: one written from the first lane's figures at tt, and trial files with the first lane's slow and fast deskew steps and strobe-step spreads. Every case runs with each read preamble, CTRL bit 5 written before training. The lane model passes a strobe edge only if the gate was open before it reached the gate, as the gate's latch does, and counts edges in the divider from the gate opening with the load edge of the mode, so a gate that opens on the toggling preamble loads the wrong bits. It ran 74 cases with 8 failed checks, and the Icarus reset test found no unknown output (`make logic` on commit fb26faa, 50.4 CPU s). On commit 526cf82, with the deskew step's sweeps two starve codes away, every case trained to the same codes in the same word clocks. On each file the cases are nominal, both skew extremes, four and four, alternating and two mixed sets. The tt file also runs skews beyond the deskew range and a lane with no strobe (both end with the fail flag and their error code), one bit a full UI late (fail flag), ten DRAM phases with read pairs two and three word clocks apart (two are flagged), two of them with the first rck 10 ps either side of a word-clock edge, a checked read at the top override gate slot, a read with the gate one slot late (it must read errors), and a training on the first burst after reset whose two words both arrive, followed by a read that is compared whole after a second reset. The rule is every bit within 10 ps of the centre of its whole-burst window. The table gives the bench's figures by timing file and preamble.

| Timing file, preamble | Cases | Failed checks | Worst training | Worst centring | dcd |
|---|---|---|---|---|---|
| tt, static | 23 | 1 | 1,146 word clocks | 14.7 ps | 6 to 7 |
| tt, toggling | 23 | 0 | 1,146 word clocks | 7.4 ps | 5 to 7 |
| slow trial, static | 7 | 1 | 770 word clocks | 10.7 ps | 5 to 7 |
| slow trial, toggling | 7 | 6 | 770 word clocks | 15.2 ps | 4 to 5 |
| fast trial, static | 7 | 0 | 1,351 word clocks | 6.0 ps | 6 to 7 |
| fast trial, toggling | 7 | 0 | 1,386 word clocks | 6.3 ps | 4 to 6 |

The misses stay in the bench and on the pending list. At tt with the static preamble `phase_6000` ends one bit 14.7 ps off, because at its window's edge codes only the first falling edge of the burst lies outside the eye, so such a burst reads right about half the time and an edge code passes every probe. On the slow trial file `mixed_b` ends 10.7 ps off with the static preamble, and six of seven sets end 11.2 to 15.2 ps off with the toggling one, because an 18.4 ps deskew step cannot place every bit within 10 ps: with the toggling preamble the whole-burst window there spans 16 codes, so its centre falls on a half code. With the toggling preamble the gate opens half a word clock earlier, from a register on the falling edge of the word clock, because the first strobe edge comes 2 ns ahead of the first data edge while the first rck comes at the same place as with the static preamble (`doc/logic.md`, section 4.3). `rst_ni` is synchronised on the word clock and joins the gate-derived write reset of the rck domain. The RTL is lint-clean in Verilator and synthesises in Yosys with no latch (28,782 cells, 3,701 flops, one of them on the falling edge, `make synth` on commit 601172a). Its ports, registers and constraints are in `doc/logic.md`, and the training trace is `doc/plots/training_trace.png`.

The stock OpenROAD flow (`flow/run.py`, `make flow`, and the `flow` bench of the sign-off run) takes the logic from the slang front end to detailed routing on the kit's cells, repairing and timing the slow and fast corners with a 5% derate. Global routing leaves Metal2 mostly to pin access, and detailed routing runs the stock first pass and then repair passes over the regions with violations only, in place of the stock schedule's two further passes over every net. Run with `.venv/bin/python flow/run.py` on commit 526cf82, with two threads and outside sign-off, it met every flow row: setup slack 0.151 ns at slow on the `gate_en_o` bound (0.319 ns on the word clock) and hold slack 0.251 ns, 0.417 and 0.094 ns at fast, no routing or antenna violation. `gate_en_o` is bounded at 1.0 ns from the clock pins of its two registers, inside the static preamble's 1.72 ns opening margin at slow, in place of the generic output delay, under which the falling-edge register missed setup by 0.130 ns (commit fb26faa). The layout holds 39,760 cells (fill excluded) with 0.535 mm² of cell area in a 0.983 mm² core, 54.4% utilisation, and the clock skew is 0.251 ns for setup and 0.454 ns for hold. The flow took 40.2 CPU minutes (`flow_cpu_seconds` 2412) on a machine loaded by other simulations, and 18.1 CPU minutes on commit 601172a, before the deskew step's sweeps two starve codes away, where it gave 0.185, 0.259, 0.427 and 0.109 ns and 36,763 cells. The CPU of the same steps varies with the machine's load (up to 1.5 times in the trials, and more here). Inside the sign-off run of the CI run of commit 1ddb9f3 the flow bench took 1063 CPU s (17.7 minutes). The routed logic in `doc/plots/flow_layout.png` is from the run of commit 601172a (`make flow`).

### 1.4 Block Benches

The block benches below ran at the corners named, from the schematic, except where a row names the extracted preamp.

| Block bench | Figures | Run |
|---|---|---|
| deskew with four step settings (64 codes, slicer-pair load, 7 ps largest step), the setting training picks and its neighbours | largest step 7.99 / 11.35 / 15.07 / 19.45 ps and range 489 / 690 / 913 / 1173 ps in settings 0 to 3 at slow, 7.13 and 9.55 ps with 431 and 570 ps in settings 1 and 2 at tt, 7.84 ps and 463 ps in setting 3 at fast, DNL at most 0.060 LSB, code 32 within 0.1 ps in every setting, monotonic; the sign-off run takes setting 3. Setting 1 misses 10 ps at slow and 440 ps at tt | `.venv/bin/python -m model.spice benches/deskew.sp --corner C` and copies at each setting, commits f2ac034 and cff226f, schematic; shown converged at slow in settings 3 and 0 (worst +0.62 of 1.00 ps) |
| single-step deskew, before the step settings (64 codes, slicer-pair load, 7 ps largest step) | largest step 11.8 / 19.0 / 7.4 ps, range 689 / 1111 / 429 ps, monotonic (smallest step 10.2 / 16.3 / 6.3 ps), DNL 0.075 / 0.074 / 0.081 LSB, rise minus fall at most 3.0 / 5.1 / 1.9 ps, at tt / slow / fast; the largest step at slow was 18.6 ps before stage 16 was widened | `signoff run signoff/lane.toml` in the CI run of commit 1cb43e8 |
| rx_offset (DQ preamp and rx_lc fed by the bias block, untrimmed, 30 mismatch samples at tt, two-step DC sweep) | largest 9.66 mV on the extracted preamp (sample 29), mean -1.48 mV and σ 5.25 mV of the signed offsets, 237 CPU s with the extraction. On the preamp's schematic the largest is 10.46 mV (sample 11), the mean -3.28 mV and σ 4.47 mV, 205 CPU s. The planted converter fault (`rx_lc_mirror_width_decimal`) reads 39.9 mV on the extracted preamp, 27 of its 30 samples over the row's 25 mV (231 CPU s) | `signoff sim signoff/lane.toml rx_offset --corner tt --samples 30` (and `--schematic`) on commit d05504b, the fault on a copy of that commit with the patch applied. Mean and σ are read from the sample logs |
| dqs_delay (gate ahead, tree and byte load behind, threshold-referenced starve current, reference diodes at 160 and 480 µA, 5 ns supply ramp) | 788 to 1461 ps, steps 40.6 to 49.0 ps at tt; 1099 to 1902 ps, steps 50.1 to 58.3 ps at slow; 581 to 1160 ps, steps 32.9 to 44.6 ps at fast; strobe minus data at starve 8 and deskew 32 328, 282 and 339 ps; 343 / 325 / 353 CPU s | `benches/dqs_delay.sp` on commit 7a4b063 |
| bias (5 ns supply ramp, real dqs_delay load, each receiver output into a diode of the receivers' own input device, pd asserted 200 to 300 ns) | receiver outputs 21.2, 21.6 and 23.2 µA, settling to 1% in 18.0, 19.7 and 16.2 ns from the start of the ramp, the delay line's starve bias in 12.8, 15.5 and 10.7 ns, and the outputs again 14.6, 16.5 and 12.9 ns after pd falls, at tt, slow and fast; ib_delay 19.4, 16.2 and 22.2 µA; 41, 38 and 42 CPU s. With the earlier 2 µm diodes the settling times were within 0.1 ns of these (commit 7a4b063), and 15.6 ns at slow_cold and 14.6 ns at ss_bcs for the starve bias | `.venv/bin/python -m model.spice benches/bias.sp --corner tt` (and slow, fast) on commit dd2035a |
| bias loads (operating point, one bias block into the DQ and DQS receivers and the delay line, one into diodes of their input devices) | every diode within 0.0001% of the current of the block it stands for: 21.25, 21.64 and 23.26 µA into the receivers, 19.40, 16.20 and 22.22 µA into the delay line, at tt, slow and fast; the 2 µm diodes of the earlier decks drew 20.4, 20.6 and 22.4 µA | `.venv/bin/python -m model.spice benches/bias_loads.sp --corner tt` (and slow, fast) on commit dd2035a, schematic preamp |
| slicer | clk to q 161 / 225 / 121 ps, smallest resolved input 0.45 / 7.9 / 0.22 mV, aperture 5.9 / 18.8 / 2.4 ps at tt / slow / fast | `benches/slicer.sp`, with an ideal clock edge; the block run's figures at the lane's clock edge are in section 1.1 |
| gate closing at four phases after the postamble, four bursts with the static preamble and four with the toggling one, starve 15 | every strobe edge of every burst passes the gate (9 static, 11 toggling), with two loads and two rck edges a burst; the gate opens 1.27 / 1.34 / 1.23 ns (static) and 1.23 / 1.27 / 1.20 ns (toggling) ahead of the first edge at dqs_cm; close phases 0.17 to 1.07 / 0.06 to 0.96 / 0.24 to 1.14 ns; the reset asserts 2.14 / 2.78 / 1.65 ns after open falls and 0.71 to 1.61 / 0.72 to 1.62 / 0.63 to 1.53 ns after the last falling edge at the divider, both modes within 4 ps of each other; at tt / slow / fast, 334 / 319 / 350 CPU s | `.venv/bin/python -m model.spice benches/gate_close.sp --corner tt` (and slow, fast), deck and circuits of commit 5eac4dd |
| divider and demux, two BL16 bursts with the static preamble and two with the toggling one | words 77, 71, 150 and 185 in each mode, two rck edges a burst, no word error at tt, slow, fast, slow_cold and fast_hot_low; worst of each mode's four loads, static and toggling: load setup 205, 204 / 91, 90 / 283, 282 ps, load hold 817, 818 / 942, 943 / 732, 733 ps, rck after its falling edge 279, 278 / 389, 388 / 206, 205 ps at tt / slow / fast, and setup 100, 99 ps at slow_cold and 233, 232 ps at fast_hot_low; 79 / 85 / 85 CPU s, 74 and 76 at the crossed corners | `.venv/bin/python -m model.spice benches/divider_demux.sp --corner tt` (and slow, fast, slow_cold, fast_hot_low), deck and circuits of commit 5eac4dd |
| first strobe cycles, DQS half through the channel at starve 8 and dcd 4, each node against its own settled edges | after the toggling preamble the first four rising and falling edges at the clock pins lie within 1.2 ps of their settled positions at tt, slow and fast (largest 1.04, 0.80 and 1.16 ps); after the static preamble rise 1 and fall 1 sit +11.6 and -16.0, +40.7 and -29.2, +8.4 and -13.7 ps off at tt, slow and fast, with the pad alone at +26.5, +26.3 and +26.6 ps on rise 1; 105 to 119 CPU s a run | `benches/strobe_start.py --preamble toggle` (and static) at each corner, commit 7a4b063, trap at trtol 1 and a 10 ps largest step as the strobe path block run |
| data-path memory after an idle (preamp, rx_lc, deskew and slicers, five copies of the path, each with a bias block of its own, every source ramped over 1 ns, the power-down case's bias block released from pd before the first edge) | every first edge after the idle within 0.52 ps of its settled one at codes 0, 31, 32 and 63, and after the power-down 1.31 and 1.20 ps early, the bias restarting, at slow (243 CPU s). At the reference control none of the 28 figures lies outside its allowance, the worst being the fall delay after six ones at +0.77 of 1.88 ps (469 CPU s) | `python -m model.converge --corner slow --decks data_memory` on commit d05504b, schematic preamp, the deck at its own control and at the reference |
| deskew under PRBS7 at codes 0, 31, 32 and 63 | no crossing lost; spread of the crossings 5.7, 4.7, 5.3 and 13.2 ps at slow (5.9, 3.5, 4.1 and 12.7 ps before stage 16 was widened, commit dee8487) | `benches/deskew_prbs.sp`, circuits of commit e259aac |

The dqs_delay and first-cycle rows were run before every clock-tree stage was doubled (commit 1ddb9f3), with the tree's earlier widths behind the line, and the divider and demux and gate-closing rows also before the starve reference's diodes were quadrupled (commit 7a4b063); none of these decks was run again on the present circuits, whose strobe path figures at the three corners are the block runs' of sections 1.1 and 1.2. The dqs_delay, slicer, dqs_gate, divider and demux, gate-closing and first-cycle benches were not part of the run-control study, so their timing figures carry the time-step error of their own controls (gear at its default truncation limit, and for the first-cycle bench the strobe path block run's control, which section 1.6 shows converged for that run but not for this deck). The slicer run was made while the resistive-load converter was in the lane.

Both benches change the divider's preamble mode (tgl) while the gate is closed, 3.5 ns after open falls in the divider and demux bench and 3.5 ns after gate_en falls in the gate-closing bench, where the reset asserts at most 2.78 ns after open falls (slow). The decode check was made at tt on two copies of the divider and demux deck, kept in the run folder and not in the project. With the divider's tgl tied low the toggling bursts read 208, 116, 96 and 153, their four preamble samples loaded with bits 0 to 3 (word_errors 4, 83 CPU s), and with tgl tied high each static burst made one load and one rck edge (word_errors 4, 81 CPU s). The divider and demux deck takes 79 CPU s at tt, more than a unit test may take (about 60 s), so no test runs it. The lone-bit converter bench (`benches/rx_lc_lone.sp`) and the crossed-corner runs are in `doc/crossed_corners.md`, and each design failure met so far is in `doc/design_notes.md`.

The channel has 5.00 dB of insertion loss at 1 GHz in a 40 Ω reference and 2.85 mV of far-end crosstalk from each aggressor for a 0.36 V step with 40 Ω terminations (channel model, `insertion_loss` and `far_end_crosstalk` in `model/channel.py`). The plots in `doc/plots/` are the channel loss and crosstalk, the training trace of the logic bench, the drawn preamp and the routed logic, and four made from the CI run of commit 9ca639a, each caption naming its run: the preamp output eye of the tt lane (`benches/plot_eye.py` on the lane bench's run folder), the slicer-input eye of the slow lane beside the model's (`slow_eye.png`, `benches/plot_eye.py --slicer`, codes 8, 7 and 32, folded on the lane's own eye centre from `measure.eye_envelope()`, 360 ps as the lane bench reads it), and the model's eye and bathtub at tt from that run's checked tt block file at deskew 32 (`model/plots.py`).

Every row of the specification that is not met, and every part not built yet, is listed in `signoff/pending` with its reason, and CI prints that file. The design review with its failing cases is in `doc/design_review.rst`.

### 1.5 Drawn DQ Preamp

The DQ preamp is drawn by `layout/rx_preamp.py`, which takes the kit's device cells and places, wires and labels them in gdstk (`make layout`, 1.7 CPU s). The input pair and the output pair are interdigitated in common centroid with dummies at both ends, the active inductors and their rppd gate resistors are mirrored about the centre line, the mirrors carry dummies, ptap and ntap guard rings surround the NMOS and the n-well, and the two bias hold capacitors are 8 µm cap_cmim squares over the resistor bank. Every device keeps the schematic's finger count. `signoff run signoff/rx_preamp.toml` passes DRC, LVS (32 devices, 7 ports), extraction and its one row at three corners, and catches its layout fault by LVS (SIGNOFF PASS, 57 s of wall time and 2.7 CPU minutes on eight cores, on the tree of commit 5723e51, and SIGNOFF PASS again in the CI run of commit 914f470). The cell is 1313.3 µm² and carries 134.4 fF of wiring, 14.5 and 14.7 fF of it on xn and xp and 11.5 and 11.1 fF on outn and outp. The lane configuration simulates the extracted netlist in every bench.

The table below sets the extracted preamp beside its schematic. Gain, bandwidth and peaking come from `benches/rx_preamp_ac.sp` (receiver pin to differential output, 10 fF loads, the preamp fed by the bias block), the extracted ones from a copy of that deck that includes `build/extracted/rx_preamp.spice`, each run by `python -m model.spice` at its corner on commit d05504b in under 2 CPU s. The eye is the preamp block bench (`benches/preamp_block.py`, PRBS7 of 128 bits through the channel with both aggressors, fed from pad_dq and loaded by rx_lc), and the offset is the rx_offset bench's largest magnitude over its 30 mismatch samples at tt (section 1.4).

| Figure | tt schematic | tt extracted | slow schematic | slow extracted | fast schematic | fast extracted |
|---|---|---|---|---|---|---|
| DC gain | 3.25 | 3.27 | 2.87 | 2.90 | 3.12 | 3.12 |
| −3 dB bandwidth | 1.83 GHz | 1.62 GHz | 1.34 GHz | 1.20 GHz | 2.23 GHz | 1.99 GHz |
| Peaking | 1.37 dB | 1.29 dB | 0.52 dB | 0.42 dB | 1.93 dB | 1.89 dB |
| Eye height at the output | 579.0 mV | 545.0 mV | 461.0 mV | 412.2 mV | 567.1 mV | 565.3 mV |
| Offset, 30 samples | 10.46 mV | 9.66 mV | | | | |

The wiring costs about 11% of the bandwidth and at slow 49 mV of eye height, against a row of 120 mV. The resistors are drawn as bars in series, whose contact heads put the extracted rppd values 1.8 to 3.8% above the schematic's and the output common mode about 7 mV higher. The bias block feeds the preamp 21.3, 21.6 and 23.3 µA at tt, slow and fast, against 20.4, 20.6 and 22.4 µA into the 2 µm diode loads of the benches, because the preamp's 4.45 µm bias diode holds the output's drain higher (0.60 V against 0.49 V at tt, operating point of `benches/preamp_dc.sp` with ammeters added, commit d05504b). With the earlier converter the lane on the extracted preamp read 3 errors in 128 bits at slow (CI run of commit 914f470), where the schematic preamp gave 1. With the present converter it reads none at any corner (CI run of commit 7c47551).

### 1.6 Run Control

Every transient that gives a timing figure runs at trapezoidal integration with trtol 1 and a 10 ps largest step, except the deskew bench and the deskew code runs, which take 7 ps. `make converge` runs each of these decks at slow at its own control and again at the reference (half its largest step, trtol 1 and reltol 1e-4), and judges every timing figure: within 1 ps or 0.1% of its value, whichever is larger, of the reference and within a fifth of its distance to its row, and the model's strobe position, eye width and margins within 2 ps. The table gives the worst figure of each deck, from the extracted preamp (the data memory bench from the schematic), at codes 9, 7 and 31. The runs were made with the decks of commit fb41ab7 by `make converge` and its parts one deck at a time (the lane deck at its own control given as `RUN_CONTROL=trtol=1,reltol=1e-3,step=10p,method=trap`), and judged together by `python -m model.converge --compare-only`. The study was made before the threshold-referenced starve current, the converter's wider pull-up, the deskew's wider stage 16 and the supply ramps of the deskew code runs and of `benches/data_memory.sp`. After those changes `python -m model.converge --corner slow --codes 7,7,35 --decks blocks,deskew,data_memory` (commit d7d753e, extracted preamp) again left no figure outside its allowance: worst strobe path +0.40 of 1.00 ps, strobe code run +0.47 of 1.00 ps, deskew code runs +0.65 of 1.03 ps, data path -0.71 of 1.00 ps, preamp -0.09 of 1.00 ps, slicer +0.31 of 1.00 ps, model early margin -1.06 of 2.00 ps, deskew bench +0.61 of 1.03 ps and data memory bench +0.75 of 1.88 ps, at 781 CPU s own and 1,389 reference. With the toggling preamble's strobe path run, the four times stiffer starve reference and the doubled clock tree, `python -m model.converge --corner slow --codes 7,4,32 --decks blocks,lane --extracted build/extracted/rx_preamp.spice` (circuits and decks of commit 1ddb9f3, the codes of the slow lane in its CI run) left none of 239 figures outside its allowance: worst strobe path +0.40 of 1.00 ps (second pad high time), toggling strobe path +0.25 of 1.00 ps, strobe code run +0.43 of 1.00 ps, deskew code runs +0.65 of 1.03 ps, data path -0.71 of 1.00 ps, preamp -0.09 of 1.00 ps, slicer +0.24 of 1.00 ps, model early margin -0.95 of 2.00 ps and lane deck +0.36 of 1.00 ps (strobe high-time error), at 1,158 CPU s own and 2,385 reference. The deskew bench, whose circuits these changes do not touch, rests on the run of commit d7d753e. The data memory bench, since given a bias block in each copy of the path, was shown converged again on commit d05504b (section 1.4). At tt, `python -m model.converge --corner tt --codes 6,4,32,2 --extracted build/extracted/rx_preamp.spice --jobs 4` (circuits and decks of commit 7fd5124, the codes of the tt lane, outside sign-off) printed converged = 1 with none of 498 figures outside its allowance: worst strobe path +1.00 of 1.81 ps (settled rise), toggling strobe path +1.02 of 1.81 ps, strobe code run -0.85 of 1.00 ps, deskew code runs +0.90 of 1.00 ps (setting 3), data path +0.51 of 1.51 ps, preamp -0.08 of 1.00 ps, slicer +0.16 of 1.00 ps, lane deck +1.13 of 2.17 ps (settled rise at the clock pins), model late margin -1.11 of 2.00 ps, deskew bench +0.90 of 1.00 ps and data memory bench +1.04 of 1.30 ps, in 60 minutes of wall time and 18,280 CPU s on eight cores. At fast the run control is not shown converged (converge_fast on the pending list).

| Deck | Figures | Outside | Worst figure, own against reference | CPU s, own and reference |
|---|---|---|---|---|
| strobe path block run | 26 | 0 | first-cycle high time at the pads, +0.40 of 1.00 ps | 195, 427 |
| strobe path block run after the toggling preamble (`python -m model.converge --corner slow --codes 7,7,35 --decks blocks`, extracted preamp, own control on commit be4b30c and reference on commit 820e276, whose block decks and circuits are the same) | 34 | 0 | DQS pad crossing of the settled falls, +0.26 of 1.00 ps, and the first-edge shifts within 0.07 ps (first fall at the clock pins, +0.31 against +0.39 ps) | 107, 222 |
| strobe code run with the byte's clock load (commit dd2035a, below) | 46 | 0 | starve 12 rise shift, -0.53 of 1.00 ps | 378, 736 |
| deskew code runs (two) | 32 | 0 | code 0 fall, +0.61 of 1.05 ps | 118, 234 |
| data path block run clocked through the DQS half (commit dd2035a, below) | 23 | 0 | settled rise, +0.42 of 2.16 ps | 583, 1,317 |
| preamp block run with the idle slicers and load line on the lane's DQS half (commit 5131c5c, below) | 3 | 0 | 10% time of the step response, -0.10 of 1.00 ps | 247, 546 |
| slicer block run on whole tree copies, both edges (below) | 8 | 0 | sampling offset of the falling edge, +0.25 of 1.00 ps | 280, 326 |
| model from the block runs (strobe position, eye width, margins) | 5 | 0 | early margin, -1.36 of 2.00 ps | |
| lane deck | 55 | 0 | second strobe high time at the pads, +0.34 of 1.00 ps | about 1,130 (20,828 time points), 2,443 (45,250) |
| deskew bench | 132 | 0 | code 0 fall, +0.56 of 1.05 ps | 254, 483 |
| data memory bench | 28 | 0 | fall delay after six ones, +0.52 of 1.90 ps | 247, 519 |

Every block run of the slow corner, with the deskew code runs in all four step settings and the model's figures at the codes the slow lane trains to (starve 8, dcd 4, deskew 35, step setting 1), was shown converged again on commit 55f7fb5, whose circuits, model and logic are those of commit 69e6e4f, with the extracted preamp (`.venv/bin/python -m model.converge --corner slow --codes 8,4,35,1 --decks blocks --jobs 2 --extracted build/extracted/rx_preamp.spice`, 8,753 CPU s, 39.6 minutes of wall time). None of its 283 figures lies outside its allowance. The worst are the deskew code runs' code 0 or 2 delays, +0.34 to +0.55 ps against allowances of 1.00 to 1.34 ps in every setting, the strobe code run's starve 12 rise shift, -0.53 of 1.00 ps, and the model's late margin, -0.81 of 2.00 ps. The lane deck was not run again at those codes, and its row above is that of the earlier codes.

The slicer block run on whole tree copies, with slots on both legs, was shown converged at slow on the deck of commit 3fdd94f with the extracted preamp. Its own control is the run of section 1.1 (`.venv/bin/python -m model.blocks --corner slow --only slicer --extracted build/extracted/rx_preamp.spice`), its reference the same command under `RUN_CONTROL=reference`, and both were judged by `python -m model.converge --corner slow --decks blocks --compare-only` with the measurement code of commit 03da7ea. None of its 8 figures (aperture, sampling offset and clk to q of each edge, clock-pin 20 to 80% times) lies outside its allowance, and the apertures moved by at most 0.06 ps. The earlier deck with one edge rested on the study of commit fb41ab7 (5 figures, worst aperture +0.31 of 1.00 ps, 131 and 110 CPU s) and that of commit 1ddb9f3 (worst +0.24 of 1.00 ps). The strobe code run and the data path run were shown converged again at slow once they took the IP's own blocks (the byte's clock load in the code run, the lane's DQS half clocking the data path's slicers), on commit dd2035a with the extracted preamp. Their own control ran under `python -m model.converge --corner slow --decks blocks --benches strobe_codes,data_path32,preamp,strobe_path,strobe_path_toggle --jobs 1 --extracted build/extracted/rx_preamp.spice`, the reference as `RUN_CONTROL=reference python -m model.blocks --corner slow --only strobe_codes,data_path32 --extracted build/extracted/rx_preamp.spice`, and both were judged by `python -m model.converge --compare-only`. The strobe path runs and the preamp run changed only in the size of their bias diodes, and at their own control every figure stayed within 0.04 ps of the same runs before the change, so the earlier study stands for them. The preamp run, once its idle slicers and load line were held by the lane's DQS half in place of logic sources, was shown converged again at slow on commit 5131c5c with the extracted preamp (`python -m model.converge --corner slow --decks blocks --benches preamp --jobs 2 --extracted build/extracted/rx_preamp.spice`), its own control being a copy of the model bench's run of the same deck. The other rows of the table are from the earlier runs named above.

The first candidate, gear at trtol 1 and a 20 ps step, left 217 of 438 block-run figures outside, the model's strobe position 8.3 ps and its early margin 15.5 ps from the reference, and gear at trtol 9 and a 100 ps step, the earlier control, was worse again (design notes, section 7). Gear stays accurate only at reltol 1e-4, at about twice the CPU, where trapezoidal integration reaches the same figures at the earlier cost. The lane deck keeps its supply ramp, because a start from the operating point saved only 6.4% of its time points. The lane deck's own CPU was not printed in its study run, so it is given from its time points against the reference's.

### 1.7 Strobe Position Node by Node

The lane bench prints the mean crossing of each node against its driver edge, and beside it the block runs' crossing taken to the lane's codes (the data path's slicer inputs by the deskew table, the clock pins by the strobe table). Data edges are those after runs of five or more equal bits, the first after the idle left out, and strobe edges the settled cycles. The table gives lane and block runs in ps, and the block runs' step error, the difference each segment adds between the node before and this one.

| Node | tt lane, blocks, step error | slow lane, blocks, step error | fast lane, blocks, step error |
|---|---|---|---|
| DQ pad, rise | 493.2, 468.4, -24.8 | 496.8, 472.3, -24.5 | 491.2, 465.8, -25.4 |
| DQ pad, fall | 463.5, 455.0, -8.5 | 461.6, 453.6, -8.0 | 464.4, 455.3, -9.1 |
| DQ preamp output, rise | 704.2, 679.7, +0.3 | 772.5, 746.1, -1.9 | 657.5, 633.9, +1.8 |
| DQ preamp output, fall | 669.9, 659.7, -1.6 | 721.8, 710.1, -3.7 | 631.5, 621.8, -0.6 |
| DQ converter output, rise | 914.4, 888.4, -1.4 | 1049.1, 1020.3, -2.4 | 824.3, 799.6, -1.1 |
| DQ converter output, fall | 876.9, 866.4, -0.4 | 991.9, 979.6, -0.6 | 796.1, 786.2, -0.3 |
| Slicer inputs, rise | 2011.5, 1985.7, +0.1 | 2691.3, 2661.1, -1.3 | 1560.1, 1534.4, -1.0 |
| Slicer inputs, fall | 1974.8, 1963.9, -0.4 | 2633.8, 2617.0, -4.4 | 1531.3, 1521.4, +0.1 |
| DQS pads, rise | 450.3, 451.2, +0.9 | 450.5, 451.4, +0.9 | 450.3, 451.2, +0.9 |
| DQS pads, fall | 434.5, 433.8, -0.8 | 436.1, 435.4, -0.7 | 432.7, 431.8, -0.9 |
| DQS preamp output, rise | 667.9, 669.1, +0.3 | 709.7, 711.1, +0.6 | 630.1, 631.2, +0.2 |
| DQS preamp output, fall | 649.2, 648.4, +0.0 | 687.9, 687.0, -0.2 | 611.6, 610.9, +0.2 |
| DQS converter output, rise | 885.4, 886.6, +0.0 | 991.3, 992.7, -0.0 | 802.9, 804.0, +0.0 |
| DQS converter output, fall | 867.9, 867.1, -0.0 | 971.2, 970.2, -0.1 | 785.2, 784.4, -0.0 |
| Clock pins, rise | 2174.3, 2176.6, +1.1 | 2793.9, 2795.9, +0.6 | 1747.0, 1748.1, +0.0 |
| Clock pins, fall | 2167.8, 2167.3, +0.3 | 2801.6, 2800.9, +0.2 | 1744.5, 1742.6, -1.1 |

The strobe path agrees within 1.1 ps at every node and corner. Every data segment after the pad agrees within 4.4 ps. The pad crossings differ by 8 to 25 ps because the few lane edges after long runs carry the PRBS history and both aggressors, which the block run's pattern does not, and the model does not take the pad from the block run but from its own channel model with ISI and crosstalk. What remains of the strobe position error (7.0, 9.4 and 3.4 ps) therefore lies in where the envelope of all crossings puts the eye centre, not in a fixed delay of either path.

### 1.8 CPU

The table sets each bench's CPU from the CI run of commit 1ddb9f3 beside the plan's table. The lane and model benches, the logic bench and the flow print their own CPU seconds, and the whole run was timed with `/usr/bin/time -v` (user 9,472 s and system 94 s, 30.5 minutes of wall time on eight cores). The deskew bench is a deck that signoff runs, and this ngspice build reports wall time for `rusage`, so its line is priced from the run-control study (254 CPU s at slow).

| Item | Measured, CPU minutes | Plan |
|---|---|---|
| lane, three corners (block runs 11.2 to 12.1, check runs 0.5 to 2.0, training under 0.3, lane deck 10.4 to 11.2 a corner) | 72.3 | 110 (block runs 10, check runs 2, lane deck 25 at slow, a corner) |
| model, three corners (block runs 11.1 to 11.5, check runs 2.1 to 3.7, training in both preambles under 0.4 a corner) | 42.9 | 42 |
| model under its circuit fault, release run only (three corners, priced from the slow run of 1,560 CPU s on this machine with the earlier block runs) | about 78 | 42 |
| deskew (priced at about 4 a corner), rx_offset and their fault | about 15 | 20 |
| logic bench, both preambles (56 s), and its fault | about 1 | 6 |
| flow | 17.7 | 20 |
| tests, the preamp's analog configuration and set-up (the remainder of the whole run) | about 10 | 16 |
| Whole `.ci/run` | 159.4 | 300 |

Since commit 3874b6c the model bench trains 30 skew sets in place of nine and checks 9 to 11 pairs of starve and dcd codes in place of about five. The CI run of commit 8a53e89 on a clean clone, on eight cores, took 57.5 minutes of wall time and 308.2 CPU minutes (user 18,322 s and system 171 s, `/usr/bin/time -v`), with the spec check at 41.6 minutes, and ended with the same verdicts as the run of commit 1ddb9f3 above. That machine ran the same unchanged decks at about half the speed: the lane deck at tt took 1,143 CPU s against 652, the model bench's block runs 1,234 to 1,251 CPU s a corner against 664 to 687, the flow 2,109 CPU s against 1,063, and `benches/divider_demux.sp` at tt alone on the idle machine 158 CPU s against 79. In that run the model bench trained for 96 CPU s a corner, against under 24 CPU s with nine sets on the faster machine, and its check runs took 270 to 520 CPU s a corner, against 126 to 219 CPU s with about five pairs there. On that machine the run overshoots the plan's 300 CPU minutes by 8 and its 45 minutes of wall time by 12.5, and it keeps to CI's 120 minutes. On the machine of the earlier runs the whole run kept to 300 CPU minutes and to 45 minutes of wall time on eight cores. The strobe path's run with the toggling preamble adds about 1.8 CPU minutes to the block runs of each corner in both benches, and the model bench now trains and checks in both preambles, which puts it 0.9 CPU minutes over its line of the plan. The CI run of commit 61a728b, with the last two tree stages doubled alone, took 30.0 minutes and 157.4 CPU minutes. The model under its circuit fault runs the model bench again at every corner, about 78 CPU minutes on this machine against the plan's 42, and only in the release run.

With the IP's own blocks in the strobe code, check and data path runs (commit 7721a67), the model bench's block runs at slow took 1,863 CPU s and its check runs 817 s on this machine, against 1,086 and 367 s with the stand-ins (section 1.2). The data path run alone costs about four times its earlier 152 s, because it now carries the DQS half through channel, receivers, gate, delay line, tree, divider and byte load, and the strobe code run about 1.8 times. Since the model and lane benches each make these runs at three corners, the whole run would grow by roughly 110 CPU minutes on this machine, which takes it further past the plan's 300. The whole run was not made again.

The CI run of commit 46e9497 on a clean clone, with the block runs on the IP's own blocks and the model bench's 32 sets, took 89.4 minutes of wall time and 475 CPU minutes (user 28,273 s and system 234 s, `/usr/bin/time -v`) on this machine, with the spec check at 67.6 minutes, and ended SIGNOFF OPEN with 21 of 24 rows met (margin_early and training_failures at slow and logic_failures, all on the pending list) and SIGNOFF PASS for the preamp. Its lane benches took 4,069, 3,379 and 4,301 CPU s and its model benches 3,883, 2,979 and 3,337 CPU s at tt, slow and fast, where the data check runs now run clocked through the DQS half at each trained deskew code. The model bench at slow gave margins of 0.240 and 0.257 UI with 12 of 32 sets off centre, and the lane's strobe position agreed with the model's within 5.3, 8.0 and 2.9 ps. The whole run is 175 CPU minutes over the plan's 300 and 44 minutes over its 45 minutes of wall time, and keeps to CI's 120 minutes only with the model's circuit fault left to the release run.

The CI run of commit 25b33ae on a clean clone took 89.5 minutes of wall time and 519 CPU minutes (user 30,936 s and system 186 s, `/usr/bin/time -v`), with its 507 tests in 939 s and the spec check in 4,155 s, and ended SIGNOFF FAIL for the lane. The margin rows and training_time were met at every corner (margins 0.314 and 0.317, 0.253 and 0.255, and 0.337 and 0.335 UI at tt, slow and fast), training_failures missed at slow only (1 set, on the pending list), and flow_setup_slow missed by 0.026 ns. The flow's setup margin was raised to 0.15 ns after that run (Read Logic, section 7.2). The run is 219 CPU minutes over the plan's 300 and 44.5 minutes over its 45 minutes of wall time. `.ci/run` on commit 421a27f, with that setting, passed in 6,401 s of wall time, as the CI record of that commit gives it; its figures were not kept.

The CI run of commit 044a01d on a clean clone with an empty HOME took 107.1 minutes of wall time and 627.6 CPU minutes (user 37,413 s and system 241 s, `/usr/bin/time -v`), with its 507 tests in 1,102 s and the spec check in 4,976 s, and ended SIGNOFF OPEN for the lane with 23 of 24 rows met and SIGNOFF PASS for the preamp. training_failures missed at slow only (1 set, on the pending list). The margins were 0.314 and 0.317, 0.253 and 0.255, and 0.337 and 0.335 UI at tt, slow and fast, training_time 1,341, 984 and 1,381 word clocks, flow setup and hold 0.199 and 0.226 ns at slow and 0.440 and 0.088 ns at fast, and the lanes trained to codes 6, 4, 32 and 2, 8, 4, 35 and 1, and 6, 4, 33 and 3 (starve, dcd, deskew, step setting). The run is 328 CPU minutes over the plan's 300 and 62 minutes over its 45 minutes of wall time; why it took 17.6 minutes longer than the run of commit 25b33ae on the same benches was not looked into.

The CI run of commit e46f6cc failed its spec check (CI exit code 2 after 6,951 s), and its record keeps only the last lines of the output, so the failing item is not known. `.ci/run` of the same commit on a clean clone here took 113.7 minutes and 659.5 CPU minutes (user 39,340 s and system 229 s), and there its lane bench at fast took 85.6 of its 90 minutes, so a bench past its limit is the likely cause (design notes, section 8). Since commit 35f2005 a deck that ngspice has already run with every file it reads unchanged is copied from the stored run (`model/spice.py`), so the lane and model benches make each of their 14 block runs once a corner between them, and since commit 07a7cf3 the lane deck runs beside the check runs. The CI run of commit 20f6128 on a clean clone with an empty HOME, which also carries the preamp block run on the lane's DQS half, took 86.5 minutes of wall time and 475.8 CPU minutes (user 28,346 s and system 204 s, `/usr/bin/time -v`), with its 517 tests in 1,192 s and the spec check in 3,506 s. Its lane benches took 56, 56 and 58 minutes and 3,561, 3,738 and 5,371 CPU s at tt, slow and fast, and its model benches 43, 43 and 34 minutes and 2,650, 2,918 and 1,631 CPU s. It ended SIGNOFF OPEN for the lane with 23 of 24 rows met (training_failures, 1 set at slow, on the pending list), every figure as in the run of commit 044a01d, and SIGNOFF PASS for the preamp, with the four faults caught in 406 s. The run is 176 CPU minutes over the plan's 300 and 41.5 minutes over its 45 minutes of wall time. The CI run of commit 0a32c01, whose changes to the run of commit 20f6128 are in documents, in the netlist rules' loop over decks and in how the run digest reads quoted OSDI paths, took 84.5 minutes of wall time and 475.8 CPU minutes on a clean clone with an empty HOME (user 28,374 s and system 176 s), with its 518 tests in 1,016 s and the spec check in 3,635 s, and ended with the same verdicts: SIGNOFF OPEN for the lane with 23 of 24 rows met (training_failures at slow), SIGNOFF PASS for the preamp, and the four faults caught in 313 s.

### 1.9 Drift after Training

The delay line's starve current is threshold-referenced, so that strobe minus data holds over temperature at tt. `make drift` runs the block runs at tt and 1.2 V at -20, 27 and 105 °C (corners tt_cold, tt and tt_hot) and reads strobe minus data from their block files at the mid codes and at the codes the tt lane trains to (`model/drift.py`); `make drift-fast` does the same at fast and fast_hot, and `make drift-slow` at slow_cold and slow, each at the codes its corner's lane trains to. On the circuits of commit 044a01d, outside sign-off, the drift at the trained codes is -10.8 ps at tt (0.097 ps/°C at the steepest) and +29.7 ps at fast (0.238 ps/°C), 70% of the fast worst set's 42.3 ps above 0.25 UI, so a byte trained at any temperature keeps 0.25 UI over the range at tt, while at fast the retraining step is not measured; `make drift-slow` failed at slow_cold, where the slicer block run does not resolve, so the drift at slow is not measured (drift_slow on the pending list). The block runs took 5,675, 5,706, 5,320 and 5,468 CPU s at tt, tt_cold, tt_hot and fast_hot, run together with slow_cold on eight cores, and their control was not shown converged at those temperatures. DQ Read Lane Datasheet, section 8, gives the figures and the retraining step at tt. With the constant-gm starve current the block runs gave 270 ps at 27 °C (CI run of commit a170338, extracted preamp) and 181 ps at 105 °C (run outside sign-off, schematic preamp), 89 ps, and `benches/dqs_delay.sp` 363, 291 and 214 ps at the three temperatures (design notes, section 4).

## 2 Set-up

Two commands do all the set-up on a fresh machine with the PDK under `$PDK_ROOT`, ngspice, Icarus Verilog (iverilog and vvp), Verilator, Yosys, Magic, netgen, KLayout and `signoff` on the path, and `$PYTHON_EXE` naming a Python with the klayout module (the preamp layout's device cells).

| Command | What it does |
|---|---|
| `make lane` | The main job: the block runs, the model, the read logic trained on the model, and the PRBS7 transistor lane at typical at the trained codes, on the extracted DQ preamp, printing its figures and the preamp netlist it ran |
| `make check` | The tests, the pending list and `signoff run` on every configuration in `signoff/`, as CI runs them |

The project needs `signoff`, the sign-off command installed on this machine, which judges every bench figure against the specification's limits in `signoff/lane.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Other targets: `make lane-slow` and `make lane-fast` (the lane at the other corners), `make model CORNER=tt` (the model bench), `make converge` (every timing deck at its own run control and at the reference, at slow), `make benches CORNER=tt` (every block bench), `make crossed-strobe`, `make crossed-data` and `make crossed-starts` (block benches at the crossed corners, and every block run to 40 ns there), `make drift` (block runs at tt at -20, 27 and 105 °C, and strobe minus data over temperature), `make energy` (the tt lane with a 0 V source on every block's supply, energy per bit block by block, whose first run failed as the datasheet's section 7 says), `make lint`, `make synth`, `make logic` and `make flow` (the read logic and its OpenROAD flow), `make train-sweep` (training over 140 skew sets on one timing file, with the capture window moved either way), `make tables` (gm/ID and delay tables and first-cut sizes), `make layout` and `make extract` (the drawn DQ preamp and its extracted netlist, which the lane and model targets simulate) and `make channel` (channel network, SPICE ladder and loss plot).

## 3 Layout of the Project

| Folder | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block, and `lane.sp`, which joins them |
| `benches/` | Block benches as plain ngspice decks, the lane and model bench `lane.py`, the logic bench in `benches/logic/`, the bench DRAM driver and behavioural stand-ins |
| `rtl/` | The read logic in SystemVerilog, one module a file |
| `flow/` | The logic's settings, constraints and script for the stock OpenROAD flow |
| `model/` | Channel model, block runs, statistical eye, timing file, capture model, stimulus, measurements and the ngspice runner, in Python |
| `layout/` | The DQ preamp's layout script, which builds `build/gds/rx_preamp.gds` |
| `sizing/` | gm/ID and delay tables swept from ngspice, and the first-cut sizes of each block |
| `signoff/` | The locked limits, the sign-off configuration and the pending list |
| `doc/` | The datasheet (`doc/datasheet.md`) with the timing, voltage and energy budgets, block interfaces, design notes, the design review and plots |
| `tests/` | pytest tests, with the inputs written for them in `tests/cases/` and the planted faults in `tests/faults/` |

The Python packages are pinned in `requirements.txt` and installed into `.venv` inside the clone.
