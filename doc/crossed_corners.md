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

The results are listed below against the limit or design target named in the last column. Every failure is also listed in `signoff/pending` under `crossed_corners`. The data-path rows (rx_preamp, rx_lc, deskew, slicer, rx_offset) come from one `make crossed-data` run with the mirror-load converter and its power-down hold, and with the deskew whose units switch their bottom plates to the rail that their node idles at. The strobe-path rows come from the earlier `make crossed-strobe` run.

| Block | Bench | Corners passed | Failures | Against |
|---|---|---|---|---|
| bias | `benches/bias.sp` | fast_hot_low 14.3 ns, tt_wcs 18.9 ns, tt_bcs 17.2 ns, ff_wcs 18.1 ns | slow_cold 20.7 ns at 13.4 µA; ss_bcs outputs 16.6 ns but the delay line's bias 20.8 ns | settling within 20 ns of the ramp |
| dqs_gate | `benches/dqs_gate.sp` | slow_cold, fast_hot_low, ff_wcs (closed peak at most 8.6 mV) | none; at slow_cold the first pulse after a late opening is 424 ps | no pulse passes a closed gate |
| divider and demux | `benches/divider_demux.sp` | all six, no word error | none | two rck edges a burst, first word bits 0 to 7 |
| dqs_delay | `benches/dqs_delay.sp` | ff_wcs (steps 39 to 55 ps, range 687 ps, strobe minus data 338 ps) | fast_hot_low range 433 ps with 24 to 30 ps steps; slow_cold finds no operating point | range at least 550 ps, steps at most 60 ps |
| deskew | `benches/deskew.sp` | all six (largest step 18.5 ps at slow_cold, smallest range 534 ps at ff_wcs, DNL at most 0.13 LSB at fast_hot_low, rise minus fall at most 3.8 ps at slow_cold) | none | the locked deskew rows, DNL 0.2 LSB and rise minus fall 10 ps |
| rx_preamp | `benches/preamp_dc.sp` | slow_cold (gain 3.41), tt_wcs (3.24), tt_bcs (3.09), ff_wcs (3.01) | fast_hot_low gain 2.64 with the input device 93 mV out of saturation; ss_bcs gain 2.69 | gain of at least 3 |
| rx_lc and deskew | `benches/rx_lc_lone.sp` | ff_wcs (lone one 474 ps at the slicer input, 2 ps lost after the preamp), tt_wcs (6 ps lost), slow_cold (8 ps), tt_bcs (12 ps), fast_hot_low (294 ps, 28 ps lost) | ss_bcs: the lone one leaves the preamp 312 ps wide, the converter takes it to 264 ps and the deskew, which drops pulses under about 300 ps at slow, loses it | about 30 ps of width lost |
| slicer | `benches/slicer.sp` | ±20 mV resolved at fast_hot_low, tt_wcs, tt_bcs, ss_bcs and ff_wcs (smallest input 7.9 mV and aperture 18.3 ps at ss_bcs) | at slow_cold the run stops because a search ended at its limit | ±20 mV resolved |
| rx_preamp and rx_lc | `benches/rx_offset.sp` without mismatch | all six, offset 0 mV | none | 25 mV |

The rx_lc and deskew row is from the converter with transimpedance inverters on its mirror nodes (commit 7c47551), run once at each crossed corner on the schematic preamp; the earlier converter lost 28 to 80 ps at the four corners where the bit reached the slicer and lost the bit at fast_hot_low and ss_bcs. The other rows are from the earlier converter. With full-swing edges the deskew adds under 1 ps of run memory at slow, but it drops pulses shorter than about 300 ps.

Not run: dqs_delay and dqs_gate at tt_wcs, tt_bcs and ss_bcs, and pad_dqs alone at any crossed corner.
