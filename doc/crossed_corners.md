# Crossed Corners

## 1 Corners

Each block's shortest bench was run once, outside CI, at the corners below, which cross supply, temperature and passives beyond the three locked corners. tt_cold and tt_hot hold the typical corner at the ends of the temperature range and are run by `make crossed-data` only. They are defined in `benches/crossed_corners.toml`, and `make crossed-strobe` and `make crossed-data` run them. The figures come from the schematic.

| Corner | MOS | Supply | Temperature | rppd, cmim, hbt |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -20 °C | wcs |
| fast_hot_low | ff | 1.14 V | 105 °C | bcs |
| tt_wcs | tt | 1.20 V | 27 °C | wcs |
| tt_bcs | tt | 1.20 V | 27 °C | bcs |
| ss_bcs | ss | 1.14 V | 105 °C | bcs |
| ff_wcs | ff | 1.26 V | -20 °C | wcs |
| tt_cold | tt | 1.20 V | -20 °C | typ |
| tt_hot | tt | 1.20 V | 105 °C | typ |

## 2 Results

The results are listed below against the limit or design target named in the last column. Every failure is also listed in `signoff/pending` under `crossed_corners`. The data-path rows (rx_preamp, rx_lc, deskew, slicer, rx_offset) come from one `make crossed-data` run on commit 921a543 at all eight corners, schematic preamp. That commit has the converter with a 3 µm pull-up on out's inverter and the deskew whose stage 16 is twice as wide, and its slicer bench searches up to the full swing. The strobe-path rows come from one `make crossed-strobe` run at all eight corners on commit 36449c9 (the dqs_delay runs on commit 2db4aa5, whose circuits are the same), with the threshold-referenced starve current and the dqs_delay bench started from a supply ramp.

The dqs_gate, rx_preamp, rx_lc and deskew, and rx_offset rows were run with ideal 20 µA sinks in place of the bias block. Their decks take the bias block as of commit d05504b and have not been run again at the crossed corners. The design notes (Bias) give what the change moved at tt and slow.

| Block | Bench | Corners passed | Failures | Against |
|---|---|---|---|---|
| bias | `benches/bias.sp` | receiver outputs within 20 ns at all eight (19.6 ns at slow_cold); the delay line's starve bias at fast_hot_low 18.5 ns, tt_wcs 19.1 ns, tt_bcs 17.5 ns, ff_wcs 16.4 ns, tt_cold 17.7 ns and tt_hot 19.7 ns; ib_delay 15.9 to 21.7 µA | none since the starve reference's diodes carry four times their current (commit 7a4b063): the delay line's starve bias settles in 15.6 ns at slow_cold and 14.6 ns at ss_bcs, and 12.8, 15.5 and 10.7 ns at tt, slow and fast (`python3 -m model.spice benches/bias.sp` at each corner), against 21.5, 20.7 and 22.8 ns at slow_cold, ss_bcs and slow before. The other six crossed corners were not run again with it | settling within 20 ns of the ramp |
| dqs_gate | `benches/dqs_gate.sp` | all eight (closed peak at most 15.0 mV at ss_bcs); the first pulse after a late opening is 421 ps at ss_bcs and 424 ps at slow_cold | none | no pulse passes a closed gate |
| divider and demux | `benches/divider_demux.sp` | all eight, no word error | none | two rck edges a burst, first word bits 0 to 7 |
| dqs_delay | `benches/dqs_delay.sp` | all eight: slow_cold steps 50.0 to 58.4 ps and range 803 ps, fast_hot_low 37.1 to 53.7 ps and 690 ps, tt_wcs 44.3 to 53.3 ps and 723 ps, tt_bcs 36.4 to 45.0 ps and 611 ps, ss_bcs 42.6 to 48.8 ps and 691 ps, ff_wcs 39.1 to 55.1 ps and 691 ps, tt_cold 41.4 to 47.9 ps and 660 ps, tt_hot 38.7 to 53.5 ps and 697 ps; strobe minus data at starve 8 and deskew 32 from 284 ps (slow_cold) to 400 ps (fast_hot_low) | none | range at least 550 ps, steps at most 60 ps |
| deskew | `benches/deskew.sp` | all eight (largest step 18.6 ps at slow_cold, smallest range 533 ps at ff_wcs, DNL at most 0.091 LSB at ff_wcs, rise minus fall at most 4.9 ps at slow_cold) | none | the locked deskew rows, DNL 0.2 LSB and rise minus fall 10 ps |
| rx_preamp | `benches/preamp_dc.sp` | slow_cold (gain 3.41), tt_wcs (3.24), tt_bcs (3.09), ff_wcs (3.01), tt_cold (3.19) | fast_hot_low gain 2.64 with the input device 93 mV out of saturation; ss_bcs gain 2.69; tt_hot gain 2.97 with the input device 54 mV out of saturation | gain of at least 3 |
| rx_lc and deskew | `benches/rx_lc_lone.sp` | ff_wcs (8 ps lost after the preamp), tt_cold (13 ps), tt_wcs (14 ps), slow_cold (17 ps), tt_bcs (17 ps), fast_hot_low (18 ps), tt_hot (24 ps) | ss_bcs: the lone one leaves the preamp 312 ps wide, the converter takes it to 288 ps and the deskew to 224 ps at the slicer input (87 ps lost) | about 30 ps of width lost |
| slicer | `benches/slicer.sp` | ±20 mV resolved at fast_hot_low, tt_wcs, tt_bcs, ss_bcs, ff_wcs, tt_cold and tt_hot (smallest input 8.2 mV, aperture 18.3 ps and clk to q 225 ps at ss_bcs) | slow_cold: the smallest input resolved within the clock's high phase is 107 mV, so the 20 mV aperture steps are left out; clk to q 229 ps | ±20 mV resolved |
| rx_preamp and rx_lc | `benches/rx_offset.sp` without mismatch | all eight, offset 0.8 to 2.4 mV (largest at fast_hot_low) | none | 25 mV |

The lone width is lost at ss_bcs in the deskew, which drops pulses under about 265 ps at slow and code 32, and the lone one at ss_bcs reaches it only 288 ps wide. Where the lone one passes, the lone zero now loses more width than the lone one. The raised threshold of out's inverter puts 0.8 to 2.4 mV of systematic offset into the rx_offset row, which read 0 mV with the earlier converter. The design notes (Receivers) give the attempts and their figures.

The divider and demux bench with two bursts in each preamble mode (deck and circuits of commit 5eac4dd) was run again at slow_cold and fast_hot_low only, by `.venv/bin/python -m model.spice benches/divider_demux.sp --corner slow_cold` and the same at fast_hot_low. Both read every word right with two rck edges a burst in each mode. The worst load setup was 100 ps (static) and 99 ps (toggling) at slow_cold and 233 and 232 ps at fast_hot_low, and the runs took 74 and 76 CPU s. The other six crossed corners were run with the earlier two-burst deck only.

The strobe-side benches run at gear with ngspice's default truncation limit (dqs_delay, dqs_gate and divider and demux with no largest step, bias with 0.1 ns), controls never compared with a reference run, so their timing figures, the 58.4 ps step at slow_cold among them, carry an unmeasured time-step error. With the constant-gm starve current the dqs_delay range was 433 ps at fast_hot_low, and the bench found no operating point at slow_cold (design notes, section 4). The threshold-referenced current spreads by 1.40 over the locked and crossed corners (15.9 µA at fast_hot_low to 22.2 µA at fast), where the constant-gm one spread by 2.2 (13.4 µA at slow_cold to 29.8 µA at fast_hot_low).

Every block run of the model (strobe path, strobe codes, both deskew code runs, data path, preamp and slicer) starts at all eight corners: `make crossed-starts` runs each to 40 ns, through the supply ramp, the bias settling and the first edges, and each got there (commit 211c31a, 335 to 393 CPU s a corner). The block runs at tt_cold ran whole in the drift run (README, section 1.9).

Not run: pad_dqs alone at any crossed corner.
