# Design Notes

Each entry records a design failure met while building the lane, with its cause and the fix. Figures name the deck and corner that made them and come from the schematic unless stated otherwise.

## 1 Bias

| Failure | Cause | Fix |
|---|---|---|
| Each output gave 21.1 µA where 20 µA was computed | The table estimate of the beta-multiplier resistor ignored the body effect of mn2 and the real drain voltages | The resistor was raised 5% (`RESISTOR_TRIM` in `sizing/bias.py`); `benches/bias.sp` at tt now gives 20.0 µA |
| An output pin read 0 V inside `.control` | A measure had created a vector with the same name as the node | Measures never reuse node names, and the pin is read on its load node |
| `tran` in `.control` rejected a `.param` stop time | ngspice does not evaluate parameters there | Stop times are written as numbers |

## 2 Receivers

| Failure | Cause | Fix |
|---|---|---|
| First preamp gain was 0.99 | The sinks sat at a 0.2 V drain, in triode, and the active-inductor gm was too high | Input pair at gm/ID 18, the output stage's common mode moved to 0.3 V by its own replica, feedback tail cut from 40 to 10 µA; gain 3.19 at tt (`benches/preamp_dc.sp`) |
| The active inductors gave no peaking | The gate zero of 4 kΩ and a small Cgs sat above 10 GHz | Inductor devices lengthened to 1 µm and the gate resistor raised to 8 kΩ; 1.2 dB of peaking and 1.77 GHz at tt (`benches/rx_preamp_ac.sp`) |
| At slow the preamp gives a gain of 2.92 and 1.30 GHz, against 3 and 1.4 GHz, with 5 mV of saturation margin | Pair-to-inductor gm ratio shrinks at slow and the peaking falls to 0.4 dB | Open. A larger gate resistor or input tail at slow, and an input-stage common mode near 0.2 V, are the next attempt |
| rx_lc takes about 310 ps from the preamp crossing to its output | Two mirror poles and rail-to-rail internal nodes | Open. Data and strobe pass the same converter, so the delay matches out, but a faster converter saves energy and jitter |

## 3 Channel

| Failure | Cause | Fix |
|---|---|---|
| The R-C dielectric ladder missed C by ±4.5% | A constant loss tangent with a constant C is not causal | A wideband Debye dielectric from 1 kHz to 1 THz; C now fits within 0.2% |
| A ladder 50 ps late still passed the pulse comparison | The rms error over a 10 ns window was diluted by the quiet tail | The rms is taken where the reference exceeds 5% of its peak, plus 0.5 ns each side |
| Far-end crosstalk is 3.4 mV per aggressor at the receiver pad, not the 8 mV of the plan | The plan's figure holds for a lossless line (9.7 mV); the 5 dB loss shrinks the far-end pulse | Coupling kept at Cm/C 0.04 and Lm/L 0.06 as specified; the figure is recorded, and the margin budget keeps its 25 ps for crosstalk |

## 4 Tools

| Failure | Cause | Fix |
|---|---|---|
| A device line with an inline `$` comment was read as an instance of a subcircuit named after the last word of the comment | The runner's instance parser did not strip inline comments | `model/spice.py` strips `$` and `;` comments before reading instances |
| Every run warned of redefined ESD diodes | The kit's diode corner section already includes `sg13g2_esd.lib` | The runner no longer includes it a second time |
| The behavioural lane carried 65 strobe edges to the slicer clock pins, but the stand-in divider never raised rck above 0.3 V | The stand-in T flip-flops race, because both smooth latch enables overlap around each clock edge | Left as found. The stand-ins served to close the bench around the lane, and the transistor divider replaced the stand-in |
