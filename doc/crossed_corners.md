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

The results are listed below against the limit or design target named in the last column. Every failure is also listed in `signoff/pending` under `crossed_corners`. The data-path rows (rx_preamp, rx_lc, deskew, slicer, rx_offset) come from one `make crossed-data` run on commit 921a543 at all eight corners, schematic preamp. That commit has the converter with a 3 µm pull-up on out's inverter and the deskew whose stage 16 is twice as wide, and its slicer bench searches up to the full swing. The strobe-path rows come from the earlier `make crossed-strobe` run at the first six corners.

| Block | Bench | Corners passed | Failures | Against |
|---|---|---|---|---|
| bias | `benches/bias.sp` | fast_hot_low 14.3 ns, tt_wcs 18.9 ns, tt_bcs 17.2 ns, ff_wcs 18.1 ns | slow_cold 20.7 ns at 13.4 µA; ss_bcs outputs 16.6 ns but the delay line's bias 20.8 ns | settling within 20 ns of the ramp |
| dqs_gate | `benches/dqs_gate.sp` | slow_cold, fast_hot_low, ff_wcs (closed peak at most 8.6 mV) | none; at slow_cold the first pulse after a late opening is 424 ps | no pulse passes a closed gate |
| divider and demux | `benches/divider_demux.sp` | all six, no word error | none | two rck edges a burst, first word bits 0 to 7 |
| dqs_delay | `benches/dqs_delay.sp` | ff_wcs (steps 39 to 55 ps, range 687 ps, strobe minus data 338 ps) | fast_hot_low range 433 ps with 24 to 30 ps steps; slow_cold finds no operating point | range at least 550 ps, steps at most 60 ps |
| deskew | `benches/deskew.sp` | all eight (largest step 18.6 ps at slow_cold, smallest range 533 ps at ff_wcs, DNL at most 0.091 LSB at ff_wcs, rise minus fall at most 4.9 ps at slow_cold) | none | the locked deskew rows, DNL 0.2 LSB and rise minus fall 10 ps |
| rx_preamp | `benches/preamp_dc.sp` | slow_cold (gain 3.41), tt_wcs (3.24), tt_bcs (3.09), ff_wcs (3.01), tt_cold (3.19) | fast_hot_low gain 2.64 with the input device 93 mV out of saturation; ss_bcs gain 2.69; tt_hot gain 2.97 with the input device 54 mV out of saturation | gain of at least 3 |
| rx_lc and deskew | `benches/rx_lc_lone.sp` | ff_wcs (8 ps lost after the preamp), tt_cold (13 ps), tt_wcs (14 ps), slow_cold (17 ps), tt_bcs (17 ps), fast_hot_low (18 ps), tt_hot (24 ps) | ss_bcs: the lone one leaves the preamp 312 ps wide, the converter takes it to 288 ps and the deskew to 224 ps at the slicer input (87 ps lost) | about 30 ps of width lost |
| slicer | `benches/slicer.sp` | ±20 mV resolved at fast_hot_low, tt_wcs, tt_bcs, ss_bcs, ff_wcs, tt_cold and tt_hot (smallest input 8.2 mV, aperture 18.3 ps and clk to q 225 ps at ss_bcs) | slow_cold: the smallest input resolved within the clock's high phase is 107 mV, so the 20 mV aperture steps are left out; clk to q 229 ps | ±20 mV resolved |
| rx_preamp and rx_lc | `benches/rx_offset.sp` without mismatch | all eight, offset 0.8 to 2.4 mV (largest at fast_hot_low) | none | 25 mV |

The lone width is lost at ss_bcs in the deskew, which drops pulses under about 265 ps at slow and code 32, and the lone one at ss_bcs reaches it only 288 ps wide. Where the lone one passes, the lone zero now loses more width than the lone one. The raised threshold of out's inverter puts 0.8 to 2.4 mV of systematic offset into the rx_offset row, which read 0 mV with the earlier converter. The design notes (Receivers) give the attempts and their figures.

Not run: dqs_delay and dqs_gate at tt_wcs, tt_bcs and ss_bcs, and pad_dqs alone at any crossed corner.
