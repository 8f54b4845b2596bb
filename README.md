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

The read logic (`rtl/`) trains the byte itself: it places the strobe gate on the preamble, centres the strobe by starve and dcd codes, and finds each bit's deskew code, checking PRBS7 bursts word by word. A statistical-eye model built from block runs at each corner stands in for the lane while the logic trains, and the transistor lane then runs at the codes the logic found.

## 1 Results

Every figure below comes from the schematic (no block is drawn yet) or from the model, and names the run that made it. Only SIGNOFF PASS from `signoff run` is signed off, and every row that is not met stands in `signoff/pending`.

The figures of sections 1.1 to 1.3 come from `.ci/run` on a clean clone of commit 50facd0, on eight cores: 24.3 minutes of wall time and 119 CPU minutes (user 7120 s, system 45 s), the tests (292 passed) included. The lane benches took 62 CPU minutes at the three corners, the model benches 32, the logic bench 0.7 and the tests about 4, and the deskew and rx_offset benches with the two faults the rest. The plan's budget of 180 CPU minutes for the whole run holds, but the lane and model benches are over their own shares (48 and 21). `signoff run signoff/lane.toml` ended SIGNOFF OPEN: 12 of 24 rows met, every failure on the pending list, and both planted faults caught (`logic_gray_pointer_lag` by the nominal training test, `rx_preamp_sink_width_typo` by rx_offset).

The lane and the model find the slicer-input eye with one function, `measure.eye_envelope()`. Each crossing is tied to the transition the driver sent, the eye is the envelope of those crossings over the whole burst, and the first rise after the idle is printed apart. Every margin is the worst over every bit of the burst, the first strobe cycles included, with the settled cycles and the first four printed beside it.

### 1.1 Lane

The lane bench (`benches/lane.py`) runs the block runs at each corner, builds the model's timing file from them, and trains the read logic (RTL in Icarus) on that model for a zero-skew byte. It then makes two check runs at the trained codes, the strobe path at the trained starve and dcd and the data path at the trained deskew code, folds them into the model, and runs the all-transistor lane at those codes with 128 bits of PRBS7 and both aggressors. 128 bits prove no low error rate. The table gives the lane's figures.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| PRBS7 bit errors, bits compared (schematic) | 0 of 128 | 1 of 128 | 0 of 128 | 0 errors, at least 127 bits |
| Codes trained on the model (starve, dcd, deskew) | 7, 7, 34 | 9, 7, 32 | 6, 7, 35 | |
| Differential eye at the DQ preamp output (schematic) | 578 mV | 461 mV | 567 mV | at least 120 mV at slow, extracted (pending) |
| Preamp eye, model against schematic | 3.1% | 1.7% | 1.6% | at most 20% |
| Rising-edge strobe position against the slicer-input eye centre, schematic and model | -17.2, -31.6 ps | -40.4, -59.9 ps | -18.2, -20.8 ps | |
| Strobe position, model against schematic (worse edge) | 20.6 ps | 29.3 ps | 5.1 ps | at most 15 ps (pending) |
| Slicer-input eye width over the whole burst, schematic and model | 393, 421 ps | 112, 254 ps | 414, 450 ps | |
| The same without the first rise after the idle, schematic and model | 393, 421 ps | 243, 314 ps | 414, 450 ps | |
| First rise after the idle against the mean of the other rises, schematic and model | 46, 29 ps | 193, 126 ps | 40, 22 ps | |
| First four rising edges at the clock pins against the settled ones | 27.5, 5.8, 3.5, 3.4 ps | 54.1, 8.9, 5.6, 3.4 ps | 16.4, 3.8, 2.6, 2.6 ps | design target within 15 ps |
| First four falling edges at the clock pins against the settled ones | -26.6, -10.3, -6.6, -4.3 ps | -51.9, -23.7, -13.8, -8.9 ps | -20.4, -10.9, -6.9, -4.0 ps | design target within 15 ps |
| First four rising and falling edges at the pads against the settled ones | 24.4, 8.3, 4.5, 3.2 and -11.9, -6.5, -3.9, -2.8 ps | 24.1, 7.7, 4.6, 2.8 and -11.7, -6.7, -4.8, -3.7 ps | 26.1, 10.0, 5.2, 3.5 and -11.1, -6.9, -4.5, -3.1 ps | |
| First four strobe high times at the pads, and settled | 449, 470, 476, 479 and 485 ps | 451, 473, 478, 481 and 487 ps | 446, 466, 473, 476 and 483 ps | |
| First four strobe high times at the clock pins, and settled | 442, 479, 486, 488 and 496 ps | 395, 469, 482, 489 and 501 ps | 458, 481, 486, 489 and 495 ps | |
| Slicer sampling offset and input slope (block runs) | 40.7 ps, 29.8 mV/ps | 44.8 ps, 18.4 mV/ps | 32.5 ps, 36.2 mV/ps | |
| Separable strobe table against the check run at the trained codes | 5.9 ps | 1.6 ps | 3.6 ps | |
| Data memory terms spread from code 32 against a run at the trained code (run shifts, first rise) | 7.3, 0.7 ps | (trained at 32) | 15.9, 3.3 ps | |
| Data path rise and fall delay after runs of six, pad to slicer inputs at deskew 32 (block runs) | 1594, 1586 ps | 2244, 2225 ps | 1165, 1154 ps | |
| Delay after the preamp of a rise and a fall after a run of one, against a run of six (block runs, deskew 32) | -29, -37 ps | -43, -102 ps | -34, -15 ps | |
| Strobe minus data at starve 8 and deskew 32 (block runs) | 266 ps | 125 ps | 315 ps | design target 250 ± 100 ps |
| Starve steps and range in the strobe table (block runs; the code run drives the byte as 185 fF a wire) | 33.2 to 48.5 ps, 630 ps | 41.3 to 52.1 ps, 672 ps | 35.4 to 41.6 ps, 571 ps | steps at most 60 ps, range at least 550 ps |
| 1e-12 margins of the zero-skew byte, early and late, every bit (model) | 0.256, 0.238 UI | -0.006, 0.049 UI | 0.289, 0.286 UI | |
| Energy per bit, DQS path at one eighth (schematic) | 1.12 pJ | 1.00 pJ | 1.30 pJ | at most 4 pJ at tt (3 pJ stretch) |
| CPU seconds of the block runs, the check runs, the lane deck and the whole bench | 603, 84, 599, 1295 | 469, 25, 573, 1075 | 566, 81, 688, 1344 | |

The strobe positions are negative because training now centres the slicer's sampling instant, which comes 32 to 45 ps after the clock crossing, where it centred the crossing before. At slow the whole-burst eye at the slicer inputs is 112 ps wide in transistors and the lane reads 1 of 128 bits wrong. The first rise after the idle comes 193 ps after the mean of the other rises there, because the deskew's open switches leave their cap_cmim plates floating, so the first edges after an idle pass the deskew late (design notes, section 4). The model takes the first rise's lateness from its data run (126 ps) but not the slower settling of the burst's first bits, so its strobe position is 29.3 ps off the lane's at slow. At tt the model's eye is 28 ps wider than the lane's and its strobe position 20.6 ps off, not yet traced. The first edges at the clock pins come up to 54 ps from their settled positions at slow, against the 15 ps design target.

### 1.2 Model Bench

The model bench (`benches/lane.py --mode model`, `make model`) runs the same block runs and the model, trains the RTL over nine skew sets, makes the strobe check run at every trained pair of starve and dcd codes and the data check run at the zero-skew byte's deskew code, and gives the margins at each case's trained codes. The sets are +150 ps on one bit and -150 ps on seven, its mirror, four and four, alternating ±150 ps, all zero, and four fixed-seed random sets within ±150 ps. A case fails when the logic raises its fail flag, does not finish, or leaves a bit more than 10 ps from the centre of its whole-burst window (the span of data delay over which every bit of a burst, the first strobe cycles included, lies in the eye). The margins take crosstalk at the worst alignment of both aggressors over the PRBS7 period, 3 ps rms strobe jitter and 1 mV rms input noise. The table gives the worst case over the nine sets.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| 1e-12 margin before and after the trained point, every bit of the burst (model) | 0.232, 0.244 UI | -0.011, -0.059 UI | 0.277, 0.284 UI | at least 0.25 UI (pending for tt and slow) |
| The same over the settled cycles (model) | 0.284, 0.295 UI | 0.071, 0.051 UI | 0.319, 0.315 UI | |
| The same over the first four cycles (model) | 0.232, 0.244 UI | -0.011, -0.059 UI | 0.277, 0.284 UI | |
| Training time, worst case | 1016 | 695 | 1391 word clocks | at most 2048 |
| Cases that did not train, worst centring error | 0, 5.8 ps | 8, 39.3 ps | 0, 8.3 ps | 0 (pending for slow) |
| dcd codes trained (smallest, largest) | 7, 7 | 7, 7 | 7, 7 | |
| CPU seconds of the block runs, the check runs and the whole bench | 586, 97, 702 | 456, 81, 556 | 512, 117, 657 | |

The data check run is made at the zero-skew byte's trained deskew code, so the memory terms of bits trained at other codes are spread linearly between that code and code 32, and held at the nearer one beyond them. The first four strobe cycles set the margins at every corner, because the first edges at the clock pins come early and late after the static preamble. At slow the model's whole-burst eye is 174 ps wide without noise in the capture frame, so the margins and the centring fail for most sets. dcd ends at its top code in every case, because whole-burst windows fold the early first falling edges into the dcd estimate. The 3 bits are therefore not enough while the first cycles are this short, and more range would move the settled falling edges late to serve the first ones, so the first cycles are to be closed at their cause. The planted circuit fault that moves a model row (`tests/faults/preamp_replica_resistor.patch`) is written but stays out of the sign-off run (see `signoff/pending`).

### 1.3 Logic

The logic bench (`benches/logic/run.py`, cocotb in Icarus around the capture model) trains on three timing files: one written from the first lane's figures at tt, and trial files with the first lane's slow and fast deskew steps and strobe-step spreads. It ran 33 cases with 2 failed checks, and the Icarus reset test found no unknown output. On each file the cases are nominal, both skew extremes, four and four, alternating and two mixed sets. The tt file also runs skews beyond the deskew range and a lane with no strobe (both end with the fail flag and their error code), one bit a full UI late (fail flag), eight rck phases with read pairs two and three word clocks apart (two are flagged), and a checked read at the top override gate slot. The rule is every bit within 10 ps of the centre of its whole-burst window. The table gives the bench's figures by timing file.

| Timing file | Cases | Failed checks | Worst training | Worst centring | dcd |
|---|---|---|---|---|---|
| tt | 19 | 1 | 1,116 word clocks | 14.7 ps | 6 to 7 |
| slow trial | 7 | 1 | 750 word clocks | 10.7 ps | 5 to 7 |
| fast trial | 7 | 0 | 1,311 word clocks | 6.0 ps | 6 to 7 |

The two misses stay in the bench and on the pending list. At tt `phase_6000` ends one bit 14.7 ps off, because at its window's edge codes only the first falling edge of the burst lies outside the eye, so such a burst reads right about half the time and an edge code passes every probe. On the slow trial file `mixed_b` ends 10.7 ps off, because an 18.4 ps deskew step cannot place every bit within 10 ps. The RTL is lint-clean in Verilator and synthesises in Yosys with no latch (30,512 cells). Its ports and registers are in `doc/logic.md`, and the training trace is `doc/plots/training_trace.png`.

### 1.4 Block Benches

The block benches below ran at the corners named, from the schematic.

| Block bench | Figures | Run |
|---|---|---|
| deskew (64 codes, slicer-pair load) | largest step 11.7 / 18.7 / 7.4 ps, range 695 / 1119 / 432 ps, monotonic, at tt / slow / fast | `signoff run signoff/lane.toml` in the CI run of commit 50facd0 |
| rx_offset (DQ preamp and rx_lc, untrimmed, 30 mismatch samples at tt, two-step DC sweep) | largest 8.9 mV (CI run of commit 50facd0); mean 0.9 mV and σ 3.9 mV of the signed offsets, read from the sample logs of the CI run of commit d37bc78, which ran the same circuits and seeds | `signoff run signoff/lane.toml` |
| dqs_delay (gate ahead, tree and byte load behind) | 788 to 1427 ps, steps 38.1 to 47.1 ps at tt; 1097 to 1775 ps, steps 41.6 to 47.9 ps at slow; 581 to 1149 ps, steps 32.3 to 43.7 ps at fast | `benches/dqs_delay.sp` |
| bias (5 ns supply ramp, real dqs_delay load) | outputs settle to 1% in 18.2, 13.9 and 16.7 ns at tt, slow and fast; the delay line's bias in 15.6 ns at tt and 21.3 ns at slow | `benches/bias.sp` |
| slicer | clk to q 161 / 225 / 121 ps, smallest resolved input 0.45 / 7.9 / 0.22 mV, aperture 5.9 / 18.8 / 2.4 ps at tt / slow / fast | `benches/slicer.sp` |
| gate closing at four phases after the postamble | two loads and two rck edges at every phase at tt, slow and fast | `benches/gate_close.sp` |
| divider and demux, two BL16 bursts | two rck edges a burst, first word bits 0 to 7, no word error at tt, slow and the six crossed corners | `benches/divider_demux.sp` |
| first strobe cycles, DQS half at tt | clock pins 467, 481, 488 and 491 ps against 496 ps settled | `benches/strobe_start.py` |
| data-path memory after an idle (preamp, rx_lc, deskew and slicers from the operating point, five copies of the path) | first rise and first fall after the idle within 0.6 ps of a rise and a fall after six zeros, from the preamp output to the slicer inputs, at codes 0, 31, 32 and 63 and after a start in power-down (145, 86 and 85 ps late at codes 0, 31 and 32 with the floating plates of the earlier deskew); at code 32 a rise after a lone zero 23.8 ps early and a fall after a lone one 28.0 ps early, at slow | `benches/data_memory.sp` (commit dee8487) |
| deskew under PRBS7 at codes 0, 31, 32 and 63 | no crossing lost; spread of the crossings 5.9, 3.5, 4.1 and 12.7 ps at slow | `benches/deskew_prbs.sp` (commit dee8487) |

The dqs_delay, bias, slicer and first-cycle runs were made while the resistive-load converter was in the lane, and gate_close at slow with the mirror-load converter that is in it now. The lone-bit converter bench (`benches/rx_lc_lone.sp`) and the crossed-corner runs are in `doc/crossed_corners.md`, and each design failure met so far is in `doc/design_notes.md`.

The channel has 5.00 dB of insertion loss at 1 GHz in a 40 Ω reference and 2.85 mV of far-end crosstalk from each aggressor for a 0.36 V step with 40 Ω terminations (channel model, `insertion_loss` and `far_end_crosstalk` in `model/channel.py`). The plots in `doc/plots/` are the channel loss and crosstalk, the preamp output eye of the typical lane from the first lane's CI run, the model's eye and bathtub at tt (`model/plots.py` on a tt block file of the model bench of an earlier CI run), the training trace of the logic bench, and the slow eye at the slicer inputs beside the model's (`slow_eye.png`, from `make slow-eye` on commit 3515da4, at codes 9, 7 and 32). The slow eye is folded on the lane's own eye centre from `measure.eye_envelope()`, and reads 112 ps, as the lane bench does.

Every row of the specification that is not met, and every part not built yet, is listed in `signoff/pending` with its reason, and CI prints that file. The design review with its failing cases is in `doc/design_review.rst`.

## 2 Set-up

Two commands do all the set-up on a fresh machine with the PDK under `$PDK_ROOT`, and ngspice, Icarus Verilog (iverilog and vvp), Verilator, Yosys and `signoff` on the path.

| Command | What it does |
|---|---|
| `make lane` | The main job: the block runs, the model, the read logic trained on the model, and the PRBS7 transistor lane at typical at the trained codes, printing its figures |
| `make check` | The tests, the pending list and `signoff run` on every configuration in `signoff/`, as CI runs them |

The project needs `signoff`, the sign-off command installed on this machine, which judges every bench figure against the specification's limits in `signoff/lane.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Other targets: `make lane-slow` and `make lane-fast` (the lane at the other corners), `make model CORNER=tt` (the model bench), `make benches CORNER=tt` (every block bench), `make crossed-strobe` and `make crossed-data` (block benches at the crossed corners), `make lint`, `make synth` and `make logic` (the read logic), `make tables` (gm/ID and delay tables and first-cut sizes) and `make channel` (channel network, SPICE ladder and loss plot).

## 3 Layout of the Project

| Folder | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block, and `lane.sp`, which joins them |
| `benches/` | Block benches as plain ngspice decks, the lane and model bench `lane.py`, the logic bench in `benches/logic/`, the bench DRAM driver and behavioural stand-ins |
| `rtl/` | The read logic in SystemVerilog, one module a file |
| `model/` | Channel model, block runs, statistical eye, timing file, capture model, stimulus, measurements and the ngspice runner, in Python |
| `sizing/` | gm/ID and delay tables swept from ngspice, and the first-cut sizes of each block |
| `signoff/` | The locked limits, the sign-off configuration and the pending list |
| `doc/` | Block interfaces, design notes, the design review and plots |
| `tests/` | pytest tests, with the inputs written for them in `tests/cases/` and the planted faults in `tests/faults/` |

The Python packages are pinned in `requirements.txt` and installed into `.venv` inside the clone.
