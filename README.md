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

RESULTS_TABLE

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
