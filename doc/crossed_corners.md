# Crossed Corners

## 1 Corners

Each block's shortest bench was run once, outside CI, at the corners below, which cross supply, temperature and passives beyond the three locked corners. They are defined in `benches/crossed_corners.toml`, and `make crossed-strobe` and `make crossed-data` run them. The figures come from the schematic.

| Corner | MOS | Supply | Temperature | rppd, cmim, hbt |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -20 °C | wcs |
| fast_hot_low | ff | 1.14 V | 105 °C | bcs |
| tt_wcs | tt | 1.20 V | 27 °C | wcs |
| tt_bcs | tt | 1.20 V | 27 °C | bcs |
| ss_bcs | ss | 1.14 V | 105 °C | bcs |
| ff_wcs | ff | 1.26 V | -20 °C | wcs |

## 2 Results

The results are listed below against the limit or design target named in the last column. Every failure is also listed in `signoff/pending` under `crossed_corners`. Note that the receiver rows (rx_preamp, rx_lc, slicer, rx_offset) were run with the resistive-load converter that was later withdrawn (design notes, section 2), so the converter's own figures must be run again with the mirror-load converter now in the lane.

| Block | Bench | Corners passed | Failures | Against |
|---|---|---|---|---|
| bias | `benches/bias.sp` | fast_hot_low 14.3 ns, tt_wcs 18.9 ns, tt_bcs 17.2 ns, ff_wcs 18.1 ns | slow_cold 20.7 ns at 13.4 µA; ss_bcs outputs 16.6 ns but the delay line's bias 20.8 ns | settling within 20 ns of the ramp |
| dqs_gate | `benches/dqs_gate.sp` | slow_cold, fast_hot_low, ff_wcs (closed peak at most 8.6 mV) | none; at slow_cold the first pulse after a late opening is 424 ps | no pulse passes a closed gate |
| divider and demux | `benches/divider_demux.sp` | all six, no word error | none | two rck edges a burst, first word bits 0 to 7 |
| dqs_delay | `benches/dqs_delay.sp` | ff_wcs (steps 39 to 55 ps, range 687 ps, strobe minus data 338 ps) | fast_hot_low range 433 ps with 24 to 30 ps steps; slow_cold finds no operating point | range at least 550 ps, steps at most 60 ps |
| deskew | `benches/deskew.sp` | all six (largest step 18.2 ps at slow_cold, smallest range 536 ps at ff_wcs) | none | the locked deskew rows |
| rx_preamp | `benches/preamp_dc.sp` | slow_cold (gain 3.41), tt_wcs, tt_bcs, ff_wcs | fast_hot_low gain 2.64 with the input device 93 mV out of saturation; ss_bcs gain 2.69 | gain of at least 3 |
| rx_lc and deskew | `benches/rx_lc_lone.sp` | tt_wcs (lone one 376 ps at the slicer input), ff_wcs (424 ps) | lone one 237, 70, 95 and 120 ps at slow_cold, fast_hot_low, tt_bcs and ss_bcs | about 30 ps of width lost |
| slicer | `benches/slicer.sp` | ±20 mV resolved at all six | at slow_cold the aperture search ended at its limit (a 20 mV step 459 ps after the clock still flips the decision) | ±20 mV resolved |
| rx_preamp and rx_lc | `benches/rx_offset.sp` without mismatch | all six, offset 0 mV | none | 25 mV |

Not run: dqs_delay and dqs_gate at tt_wcs, tt_bcs and ss_bcs, and pad_dqs alone at any crossed corner.
