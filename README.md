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

## 1 Results

The figures below come from the schematic (no block is drawn yet) and name the run that made them. Only SIGNOFF PASS from `signoff run` is signed off; every row that is not met stands in `signoff/pending`.

The lane figures below come from the lane bench (`benches/lane.py`) on the all-transistor lane from the schematic, with codes picked from its own whole-path tables, as `signoff run signoff/lane.toml` ran it in CI on a clean clone (26.5 minutes for the whole of `.ci/run`). Each lane run carries 128 bits of PRBS7 with both aggressors, so it proves no low error rate.

| Figure | tt | fast | slow | Limit |
|---|---|---|---|---|
| PRBS7 bit errors, bits compared | 0 of 128 | 0 of 128 | 4 of 128 | 0 errors, at least 127 bits |
| Words written | 16 | 16 | 16 | 16 for 128 bits |
| Codes (starve, dcd, deskew) | 8, 5, 13 | 8, 3, 21 | 9, 5, 9 | |
| Differential eye at the DQ preamp output | 571 mV | 559 mV | 459 mV | at least 120 mV at slow, extracted (pending) |
| Energy per bit, DQS path at one eighth | 1.01 pJ | 1.19 pJ | 0.91 pJ | at most 4 pJ at tt (3 pJ stretch) |
| Worst strobe high-time error at the slicer clock pins | 66 ps | 60 ps | 108 ps | design target 10 ps (first cycle after the preamble) |
| CPU time per simulated bit | 2.6 s | 2.7 s | 2.4 s | |

The block benches below ran at the corners named, from the schematic. The receiver benches (`preamp_dc`, `rx_preamp_ac`, `preamp_pulse`) feed each ibias pin from a 20 µA bench sink in place of the bias block.

| Block bench | Figures | Run |
|---|---|---|
| deskew (64 codes, slicer-pair load) | step 11.4 / 18.4 / 7.2 ps, range 697 / 1122 / 433 ps, monotonic, at tt / slow / fast | `signoff run signoff/lane.toml` |
| dqs_delay (gate ahead, tree and byte load behind) | 568 ps at code 0 to 1207 ps at code 15, steps 38 to 85 ps | `benches/dqs_delay.sp` at tt |
| rx_preamp DC transfer and AC | gain 3.19, 1.77 GHz, output common mode 0.27 V at tt; gain 2.92, 1.30 GHz at slow | `benches/preamp_dc.sp`, `benches/rx_preamp_ac.sp` |
| rx_preamp pulses at two amplitudes | 446 mV for ±68 mV, 630 mV for ±178 mV at the pad | `benches/preamp_pulse.sp` at tt |
| slicer | clk to q 174 ps at tt, 239 ps at slow | `benches/slicer.sp` |
| divider and demux, two BL16 bursts | two rck edges a burst, first word bits 0 to 7, no word error at tt and slow | `benches/divider_demux.sp` |
| gate closing at four phases after the postamble | two loads and two rck edges at every phase at tt and slow | `benches/gate_close.sp` |
| bias | 20.0 µA an output, 120 µA in all at tt; 20.4 and 21.8 µA at slow and fast | `benches/bias.sp` |

The channel has 5.00 dB of insertion loss at 1 GHz in a 40 Ω reference and 2.85 mV of far-end crosstalk from each aggressor for a 0.36 V step with 40 Ω terminations (channel model, `insertion_loss` and `far_end_crosstalk` in `model/channel.py`). The plots are in `doc/plots/`: channel loss and crosstalk, and the preamp output eye of the typical lane.

Every row of the specification that is not met, and every part not built yet, is listed in `signoff/pending` with its reason, and CI prints that file. The design review with its failing cases is in `doc/design_review.rst`, and each design failure met so far is in `doc/design_notes.md`.

## 2 Set-up

Two commands do all the set-up on a fresh machine with the PDK under `$PDK_ROOT`, ngspice and `signoff` on the path.

| Command | What it does |
|---|---|
| `make lane` | The main job: the whole-path tables, code choice and the PRBS7 transistor lane at typical, printing its figures |
| `make check` | The tests, the pending list and `signoff run` on every configuration in `signoff/`, as CI runs them |

The project needs `signoff`, the sign-off command installed on this machine, which judges every bench figure against the specification's limits in `signoff/lane.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Other targets: `make lane-slow` and `make lane-fast` (the lane at the other corners), `make benches CORNER=tt` (every block bench), `make tables` (gm/ID and delay tables and first-cut sizes) and `make channel` (channel network, SPICE ladder and loss plot).

## 3 Layout of the Project

| Folder | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a block, and `lane.sp`, which joins them |
| `benches/` | Block benches as plain ngspice decks, the lane bench `lane.py`, the bench DRAM driver and behavioural stand-ins |
| `model/` | Channel model, stimulus, measurements and the ngspice runner, in Python |
| `sizing/` | gm/ID and delay tables swept from ngspice, and the first-cut sizes of each block |
| `signoff/` | The locked limits, the sign-off configuration and the pending list |
| `doc/` | Block interfaces, design notes, the design review and plots |
| `tests/` | pytest tests, with inputs written here in `tests/cases/` and outside files in `tests/fixtures/` |

The Python packages are pinned in `requirements.txt` and installed into `.venv` inside the clone.
