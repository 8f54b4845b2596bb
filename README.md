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

The CI run that made them (`.ci/run` on a clean clone of commit 52fb520, eight cores) took 33.6 minutes and 163 CPU minutes (user 9701 s, system 53 s), the tests (4.4 minutes) included. The run of commit 480cd21, which adds edge windows to `benches/data_memory.sp` (not in the sign-off run) and a floor on a confirmed strobe shift in the training logic, printed the same lane, model and logic figures in 30.7 minutes and 149 CPU minutes (user 8884 s, system 56 s). The run of commit 5fdd998 before it, with three probes of each edge code in training and otherwise the same design, took 39.6 minutes and 183 CPU minutes with the same lane figures, so the CPU time of identical work varies by about a tenth on this machine. `signoff run signoff/lane.toml` ended SIGNOFF OPEN: 13 of 24 rows met, every failure on the pending list, and both planted faults caught (`logic_gray_pointer_lag` by the logic bench, `rx_preamp_sink_width_typo`, a typed sink width in the DQ preamp, by rx_offset).

### 1.1 Lane

The lane figures below come from the lane bench (`benches/lane.py`) as `signoff run signoff/lane.toml` ran it in `.ci/run` on a clean clone of commit 52fb520. At each corner the bench runs the block runs, builds the model's timing file from them, trains the read logic (RTL in Icarus) on that model for a zero-skew byte, and runs the all-transistor lane at the codes the logic found. Each lane run carries 128 bits of PRBS7 with both aggressors, so it proves no low error rate.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| PRBS7 bit errors, bits compared (schematic) | 0 of 128 | 2 of 128 | 0 of 128 | 0 errors, at least 127 bits |
| Codes trained on the model (starve, dcd, deskew) | 7, 7, 31 | 10, 7, 31 | 6, 7, 31 | |
| Differential eye at the DQ preamp output (schematic) | 578 mV | 461 mV | 567 mV | at least 120 mV at slow, extracted (pending) |
| Preamp eye, model against schematic | 3.2% | 1.7% | 1.6% | at most 20% |
| Strobe position at the slicer pins, model against schematic | 17.7 ps | 142.0 ps | 8.6 ps | at most 15 ps (pending) |
| Eye width at the slicer inputs, schematic and model | 392, 421 ps | 145, 254 ps | 415, 448 ps | |
| Data path rise and fall delay after runs of six within the burst, pad to slicer inputs at deskew 32 (block runs) | 1594, 1586 ps | 2244, 2225 ps | 1165, 1154 ps | |
| Delay after the preamp of a rise and a fall after a run of one, against a run of six (block runs) | -29, -37 ps | -43, -102 ps | -34, -15 ps | |
| Delay after the preamp of the first rise after the idle, against a rise after six zeros (block runs) | -7.4 ps | 77.8 ps | -4.5 ps | |
| Strobe minus data at starve 8 and deskew 32 (block runs) | 267 ps | 125 ps | 316 ps | design target 250 ± 100 ps |
| Starve steps and range in the strobe table (block runs; the code run drives the byte as 185 fF a wire) | 33.2 to 48.5 ps, 630 ps | 41.3 to 52.1 ps, 672 ps | 35.4 to 41.6 ps, 571 ps | steps at most 60 ps, range at least 550 ps |
| First four strobe high times at the pads (ps) | 449, 470, 476, 479 | 451, 473, 477, 480 | 445, 466, 473, 476 | |
| First four strobe high times at the clock pins (ps) | 442, 479, 486, 488 | 390, 469, 481, 487 | 458, 481, 486, 488 | |
| Energy per bit, DQS path at one eighth (schematic) | 1.12 pJ | 1.00 pJ | 1.30 pJ | at most 4 pJ at tt (3 pJ stretch) |
| CPU seconds of the block runs and of the lane deck | 858, 899 | 645, 827 | 797, 984 | |

The model's 1e-12 timing margins at the zero-skew byte's trained codes, printed by the same runs with 3 ps rms strobe jitter and 1 mV rms input noise, are 0.296 and 0.319 UI at tt, 0.120 and 0.138 UI at slow and 0.333 and 0.335 UI at fast (early and late). The first four bits of a burst have 0.244 and 0.268 UI at tt and 0.038 and 0.028 UI at slow. These are estimates from the model.

At slow the slicer-input eye is 145 ps wide in transistors and the lane reads 2 of 128 bits wrong. The cause is the deskew. Its open switches leave their cap_cmim plates floating, and a floating plate's charge depends on how long its node has been still, so the first edges after an idle pass the deskew late or early. In `benches/data_memory.sp` at slow the first rise after the idle passes the deskew 84 ps late at code 32, while rx_lc adds 0.6 ps. In the slow lane of the CI run (read from its waves) the first rise of the burst (bit 6) takes 2095 ps from the preamp output to the slicer inputs against at most 1950 ps for every later rise. The fall right after it (bit 7) takes 1817 ps, the falls after lone ones at bits 19 to 35 take 1862 to 1894 ps, and those after bit 40 take 1889 to 1907 ps. The model now takes the first rise after the idle apart (77.8 ps from the data run at slow), but not the slower settling of the burst's first bits, so its eye at slow is 254 ps wide and its strobe position 142 ps off the lane's. Three deskews without floating plates were tried and dropped, because each missed the block limits at fast or slow or lost lone bits at 2 Gb/s at slow (design notes, section 4).

The block runs take the strobe table from two runs: the whole DQS half through the channel at mid codes (13 strobe cycles, the settled delay over cycles 9 to 12 and the first four apart), and the gate, delay line and tree alone with the codes stepping every 4 ns. The first edges of a burst kick the delay line's starve bias, and the delay settles over about seven strobe cycles (design notes, section 7).

### 1.2 Model Bench

The model bench (`benches/lane.py --mode model`, `make model`) runs the same block runs and the model, and trains the RTL over nine skew sets: +150 ps on one bit and -150 ps on seven, its mirror, four and four, alternating ±150 ps, all zero, and four fixed-seed random sets within ±150 ps. A case fails when the logic raises its fail flag, does not finish, or leaves a bit more than 10 ps from the centre of its whole-burst window (the span of data delay over which every bit of a burst, the first strobe cycles included, lies in the eye), the rule the logic centres on. In the same CI run:

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| 1e-12 margin before and after the trained point, worst case (model) | 0.292, 0.295 UI | 0.086, 0.133 UI | 0.327, 0.322 UI | at least 0.25 UI (pending for slow) |
| The same for the first four bits of a burst (model) | 0.239, 0.244 UI | 0.005, 0.023 UI | 0.285, 0.290 UI | |
| Training time, worst case | 731 | 710 | 1386 word clocks | at most 2048 |
| Cases that did not train, worst centring error | 0, 8.3 ps | 4, 13.5 ps | 0, 5.0 ps | 0 (pending for slow) |
| CPU seconds of the block runs | 850 | 647 | 779 | |

At fast a window spans about 52 of the 64 deskew codes, so the ±150 ps sets cut every window. They ended with the DeskewShift error until the logic was given a second partial sweep, four starve codes away, for a side with no whole window (`doc/logic.md`, section 5.3). Every case now trains at fast. With each edge code probed five times every case also trains at tt (two were one code off with three probes, CI run of commit 5fdd998). At slow four cases end 12.5 to 13.5 ps off, after a starve move that shifts every deskew code by a whole number of codes where a starve step is 2.3 to 2.9 deskew codes (18.7 ps each). At slow the model's slicer-input eye is 186 ps wide without noise (the first rise after the idle included), so the margins there are small for every case. The planted circuit fault that moves a model row (`tests/faults/preamp_replica_resistor.patch`) is written but stays out of the sign-off run (see `signoff/pending`).

### 1.3 Logic

The logic bench (`benches/logic/run.py`, cocotb in Icarus around the capture model, on a timing file written from the first lane's figures) ran 16 cases with no failed check, and the Icarus reset test found no unknown output, in the CI run of commit 52fb520. The cases are nominal, both skew extremes, four and four, alternating, skews beyond the deskew range and a lane with no strobe (both end with the fail flag and their error code), one bit a full UI late (fail flag), eight rck phases, and read pairs two and three word clocks apart (two are flagged). The worst training took 1,116 word clocks and the worst centring error was 14.7 ps. The RTL is lint-clean in Verilator and synthesises in Yosys with no latch. Its ports and registers are in `doc/logic.md`, and the training trace is `doc/plots/training_trace.png`.

### 1.4 Block Benches

The block benches below ran at the corners named, from the schematic.

| Block bench | Figures | Run |
|---|---|---|
| deskew (64 codes, slicer-pair load) | largest step 11.7 / 18.7 / 7.4 ps, range 695 / 1119 / 432 ps, monotonic, at tt / slow / fast | `signoff run signoff/lane.toml` in the CI run of commit 52fb520 |
| rx_offset (DQ preamp and rx_lc, untrimmed, 30 mismatch samples at tt, two-step DC sweep) | largest 8.9 mV (CI run of commit 52fb520); mean 0.9 mV and σ 3.9 mV of the signed offsets, read from the sample logs of the CI run of commit d37bc78, which ran the same circuits and seeds | `signoff run signoff/lane.toml` |
| dqs_delay (gate ahead, tree and byte load behind) | 788 to 1427 ps, steps 38.1 to 47.1 ps at tt; 1097 to 1775 ps, steps 41.6 to 47.9 ps at slow; 581 to 1149 ps, steps 32.3 to 43.7 ps at fast | `benches/dqs_delay.sp` |
| bias (5 ns supply ramp, real dqs_delay load) | outputs settle to 1% in 18.2, 13.9 and 16.7 ns at tt, slow and fast; the delay line's bias in 15.6 ns at tt and 21.3 ns at slow | `benches/bias.sp` |
| slicer | clk to q 161 / 225 / 121 ps, smallest resolved input 0.45 / 7.9 / 0.22 mV, aperture 5.9 / 18.8 / 2.4 ps at tt / slow / fast | `benches/slicer.sp` |
| gate closing at four phases after the postamble | two loads and two rck edges at every phase at tt, slow and fast | `benches/gate_close.sp` |
| divider and demux, two BL16 bursts | two rck edges a burst, first word bits 0 to 7, no word error at tt, slow and the six crossed corners | `benches/divider_demux.sp` |
| first strobe cycles, DQS half at tt | clock pins 467, 481, 488 and 491 ps against 496 ps settled | `benches/strobe_start.py` |
| data-path memory after an idle (preamp, rx_lc, deskew at code 32 and slicers from the operating point) | first rise after the idle 84.2 ps later through the deskew and 0.6 ps through rx_lc than a rise after six zeros; rise after a lone zero 24.7 ps early, fall after a lone one 28.9 ps early, at slow | `benches/data_memory.sp` (commit d95dcbf; the same figures after its edge windows were added) |

The dqs_delay, bias, slicer and first-cycle runs were made while the resistive-load converter was in the lane, and gate_close at slow with the mirror-load converter that is in it now. The lone-bit converter bench (`benches/rx_lc_lone.sp`) and the crossed-corner runs are in `doc/crossed_corners.md`, and each design failure met so far is in `doc/design_notes.md`.

The channel has 5.00 dB of insertion loss at 1 GHz in a 40 Ω reference and 2.85 mV of far-end crosstalk from each aggressor for a 0.36 V step with 40 Ω terminations (channel model, `insertion_loss` and `far_end_crosstalk` in `model/channel.py`). The plots in `doc/plots/` are the channel loss and crosstalk, the preamp output eye of the typical lane from the first lane's CI run, the model's eye and bathtub at tt (`model/plots.py` on a tt block file of the model bench), the training trace of the logic bench, and the slow eye at the slicer inputs beside the model's (`slow_eye.png`, drawn by `slow_eye` in `model/plots.py`, as `make slow-eye` does, from the waveforms and block file of the slow lane in the earlier CI run of commit 2f75b1e, at codes 12, 7 and 34). That plot folds the whole burst and reads a 107 ps eye, where that run's own measure gave 132 ps.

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
