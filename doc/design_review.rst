==========================
Design Review of the Lane
==========================

1 Findings
==========

The plan was broken by working concrete cases through it before any design work. Each finding below was shown with its failing case, and the plan carries its fix. The last column names the test or run that covers the finding now, or says plainly that the part which would cover it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A plain divide-by-4 writes a stale word on the first strobe edge of every burst (17 writes for 16 words), and the last word of a BL16 burst is complete only after falling edge 8, with no later edge to load it.
     - Blocks the design
     - Output registers load on edge 4k+1 with edge 1 masked, rck rises on the following falling edge, the 1.5 tCK postamble is required, and the gate closes between bursts that are not seamless.
     - ``benches/divider_demux.sp`` at typical (two bursts a word clock apart, two rck edges each, first word bits 0 to 7), and ``words_written`` of the lane run (16 words for 128 bits). The logic-bench case that the gate closes between bursts waits for the logic.
   * - R2
     - A binary starve current gives a delay of A/(k+n), so a 500 ps range with steps under 40 ps needs a 2.8 ns code-0 delay that drifts off its range at the corners. The step limit was also set at the wrong corner.
     - Blocks the design
     - Thermometer starve cells with equal steps, range of at least 550 ps and steps of at most 60 ps at every corner, step spread of at most 1.6, and code-0 delays matched so that strobe minus data is 250 ± 100 ps at mid codes.
     - ``benches/dqs_delay.sp`` at typical with the real gate and tree load (delay at all 16 codes, largest and smallest step). The slow and fast runs and the lane with trained codes wait for the model and logic.
   * - R3
     - With skews of +150 ps on one bit and -150 ps on seven, centring on the mean leaves 262.5 ps of correction against ±200 ps, a window cut at the deskew range is centred 95 ps off, and a self-synchronizing PRBS check passes a bit trained one UI off.
     - Costs binding rows
     - Starve at the midpoint of the earliest and latest bit centres, cut windows placed from the visible edge and the coarse width, and PRBS7 from a known seed compared word by word.
     - The logic bench trains every listed skew set on a timing file written from the first lane's figures, and one bit a full UI late ends with the fail flag (error 5). The model bench (``make model``) trains them on each corner's block runs; it is not in the sign-off run yet because of its CPU cost.
   * - R4
     - The model placed the sampling instant without the gate and tree (200 to 300 ps), so the lane with the model's codes samples 0.4 to 0.6 UI late, and eye height alone cannot see it.
     - Costs binding rows
     - Whole-path tables from block runs with the full byte load, and the locked row model_phase_agreement.
     - The lane bench measures the whole-path tables (pad to slicer clock pins against starve and dcd, pad to slicer input against deskew) and picks its codes from them. The model's side waits for the model.
   * - R5
     - The idle pull-up shifts DQS_c by 19 mV during a burst, the DQS receiver offset adds about 11 ps an edge, and the first edges after the static preamble come 9 to 17 ps late, beyond the 15 ps allotted.
     - Costs margin
     - A 3-bit dcd trim in dqs_delay, trained from the even and odd window centres, and a model strobe that includes pull-up and preamble.
     - The lane prints rise and fall crossing times at the slicer clock pins for the first and last four cycles, and the worst high-time error.
   * - R6
     - Code 32 of a binary deskew switches the whole MSB on one node (203 ps at fast, 400 to 490 ps at slow), so a lone PRBS7 bit reaches only 51 to 62% of the swing at slow and is lost.
     - Costs binding rows at slow
     - Loads spread over at least 14 stages, at most 70 ps of switched delay per node at slow, thermometer MSB groups, range of at least 440 ps at fast and DNL of at most 0.2 LSB on both edges.
     - ``benches/deskew_prbs.sp`` at typical with PRBS7 at codes 0, 31, 32 and 63, loaded by the slicer pair, and ``benches/deskew.sp`` (rows deskew_step, deskew_range and deskew_monotonic) at every corner in sign-off.
   * - R7
     - The timing budget left out offset, noise, crosstalk and centring error, and the first coupling (Cm/C 0.05, Lm/L 0.10) drove the pad outside the receiver's stated range.
     - Costs margin
     - Budget of 212 ps under the specification's assumptions plus 35 ps for a 3σ offset, coupling of Cm/C 0.04 and Lm/L 0.06, and a receiver range of -40 to 420 mV.
     - ``benches/preamp_dc.sp`` at typical (DC transfer from -40 to 420 mV against VREF, gain, output common mode, saturation margin). The item-by-item margin at slow waits for the model.
   * - R8
     - A square-law input pair compresses 11 to 20% at ±180 mV but only 1.5 to 3% at the ±70 mV inner eye, so a pulse response taken at full swing predicts the eye 8 to 17% low.
     - Costs a binding row
     - Pulse response at inner-eye amplitude with a static compression curve fitted in the same block run.
     - ``benches/preamp_pulse.sp`` at typical with pulses at two amplitudes. model_eye_agreement waits for the model.
   * - R9
     - The largest of 30 Gaussian samples is about 2.3σ, so all 30 pass with a probability of only 0.69 at σ = 10 mV, and a small rx_lc pair alone gives 7.6 mV at the pin.
     - Costs margin
     - Design target σ ≤ 7 mV at the pin, preamp gain of at least 3 and an rx_lc input pair of at least 0.5 µm².
     - Not built yet: the rx_offset bench with 30 samples. The rx_lc input pair is 0.78 µm².

2 Findings of the Second Review
===============================

A second review worked four more cases through the plan by reading only. Each one held for the plan. The parts that they concern are listed below with the rule that the part must keep. The one case whose part exists was simulated and fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Rule for the part
     - Status
   * - S1
     - At fast, with a 550 ps dqs_delay range, a bit 150 ps late with a 370 ps window hides its late edge in the coarse sweep, and a bit 150 ps early pulls starve to one end. Deskew can advance data by only 220 ps, so the late bit is placed from its visible edge and a false width, about 90 ps off centre.
     - Costs binding rows
     - The coarse sweep steps deskew towards 63 at starve 0 and towards 0 at starve 15 until both edges of every bit are seen, within the spare word clocks of the training budget.
     - Built in ``rtl/rd_train.sv`` with the rule for a bit that passes at no starve code (C2). The logic bench trains {+150, 7 × -150} and its mirror to the end without the fail flag. At fast every window of the four ±150 ps sets is cut (a window spans about 52 of 64 deskew codes), and they ended with DeskewShift until the second partial sweep of C4; with it they train on the model at fast, and in the model bench of the CI run of commit 52fb520 every one of the nine skew sets trained at fast with every bit within 5.0 ps of the centre of its whole-burst window.
   * - S2
     - ``open`` goes straight from the gate to the divider, while the strobe takes 0.7 ns or more through dqs_delay and the tree. If gate_en falls just after the ninth falling edge passes the gate, the divider is reset before the last load edge arrives, the final word is lost and the FIFO stays half a word out.
     - Blocks the design at some phases
     - The closing edge of ``open`` at the divider is delayed by more than the slowest gate-to-divider path, and gate_en falls only after the ninth rising edge at any phase. A bench closes the gate at several phases.
     - Fixed in the divider, whose reset now asserts only after ``open`` has been low for an RC delay of 2.15 ns at tt and 2.78 ns at slow, against a gate-to-divider path of 1.43 ns and 1.75 ns. ``benches/gate_close.sp`` closes the gate at 0.1, 0.3, 0.6 and 1.0 ns after the last falling edge at starve 15: before the fix each burst gave one rck edge, after it two, at tt and slow. The logic must keep the gate closed longer than that delay between bursts.
   * - S3
     - With reads one or two word clocks apart the gate never closes, the divider is not reset, the second burst's first edge counts as edge 10, and both of its words are shifted by two bits with the word count still right.
     - Costs data silently
     - Reads that are not seamless need at least three idle word clocks, the logic flags a shorter gap, and minimum-gap pairs are tested over the strobe phase.
     - Built in ``rtl/rd_burst.sv``. The logic bench reads pairs at two and three idle word clocks over eight rck phases; two are flagged and three are clean.
   * - S4
     - Training compares words at a fixed latency across an asynchronous FIFO whose latency moves by a word clock with the strobe phase, so every bit shows a false window edge between starve codes.
     - Costs binding rows
     - The nth word read from the FIFO in each burst is compared with the nth word sent, one write pointer serves the byte, and the logic bench sweeps the rck phase.
     - Built in ``rtl/rd_burst.sv`` and ``rtl/rd_fifo.sv``. The logic bench sweeps rck over eight phases against the word clock, and the planted fault ``logic_gray_pointer_lag`` is caught by it.

3 Review of the First Lane
==========================

The first all-transistor lane was read as netlists and waveforms. Each case below was shown with its failing figure. The status names the run that covers it now, and says plainly where the fix is not complete.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Status
   * - L1
     - At slow a lone one after six zeros is 428 ps wide at the pad, 396 ps at the preamp output, 307 ps at the rx_lc output and 290 ps at the slicer input, so the rising strobe samples it 67 ps before its fall (4 errors in 128 bits).
     - Costs a binding row
     - A converter that keeps a lone bit's width within about 30 ps at slow, balanced deskew edges, and codes from training on a model whose eye holds lone bits.
     - Open. ``benches/rx_lc_lone.sp`` shows the case. A resistive-load converter kept the lone one at 326 ps at the rx_lc output at slow, but the deskew at code 32 cut it to 130 ps and the converter starved the strobe path at slow, so it was withdrawn (design notes, section 2). The lane's codes now come from the logic trained on the model. The slow lane's own waves show the delay after the preamp rising with the bits ahead of each edge (a rise after six zeros 134 ps later than one after five, a fall after a lone one up to 100 ps early). The model now takes that delay against the run ahead of each edge from its data run, and the slow lane in CI (commit 2979822) read 2 errors in 128 at codes 10, 7 and 32, against 5 before. The longer memory was then found in the deskew: its open switches leave their plates floating, so at slow the first rise after an idle passes the deskew 84 ps late at code 32 while rx_lc adds 0.6 ps (``benches/data_memory.sp``), and in the slow lane of the CI run of commit 52fb520 the first rise takes 2095 ps from the preamp output to the slicer inputs against at most 1950 ps for every later rise, and the fall right after it 1817 ps against 1889 to 1907 ps for the falls after lone ones after bit 40. The model takes the first rise after the idle apart. Three deskews without floating plates were tried and dropped, because each lost either the block limits at fast and slow or lone bits at 2 Gb/s at slow (design notes, section 4).
   * - L2
     - After the static preamble the first strobe high times are 434 ps at tt and 392 ps at slow at the clock pins, against 483 ps settled at the pad.
     - Costs margin on the first bits
     - The model's strobe carries the preamble and pull-up, the block runs see cycles 1 to 4 apart, and the model gives the first four bits' margin apart.
     - Done at tt. ``benches/strobe_start.py`` traces the shortfall node by node: 34 ps at the pad, about 20 ps through the receiver, 29 ps at the tree, so the channel's tail dominates. The clock pins now see 467 to 491 ps for cycles 1 to 4 against 496 ps settled, and the lane bench prints the first four high times at the pad and the pins.
   * - L3
     - dqs_delay steps of 38 to 85 ps in the block bench and 15 to 122 ps in the lane's own tables over corners.
     - Costs centring error
     - Equal steps of at most 60 ps, range of at least 550 ps and a spread of at most 1.6 at every corner, in the block bench and the whole-path table.
     - Met at the three corners in ``benches/dqs_delay.sp`` (steps 32.3 to 47.9 ps, ranges 564 to 679 ps, spread 1.48). Missed at the crossed corner fast_hot_low (range 433 ps). The whole-path table of the CI run (commit 398d273) gives steps of 33.2 to 48.5, 41.3 to 52.1 and 35.4 to 41.6 ps and ranges of 630, 672 and 571 ps at tt, slow and fast, with the line driving the byte as capacitance in its code run.
   * - L4
     - Strobe minus data at starve 8 and deskew 32 is 38 ps at tt, -191 ps at slow and +165 ps at fast.
     - Risks training failures at slow
     - Fixed delays that track over corners, and the S1 extension for what remains.
     - Partly met. Six CMOS cells were added to dqs_delay, and ``benches/dqs_delay.sp`` gives 297, 194 and 326 ps at tt, slow and fast against the deskew at code 32 in the same deck. The lane bench's block runs in CI (commit 2979822), with receiver, channel and byte load, give 266, 102 and 315 ps, so the whole path at slow is still outside 250 ± 100 ps. At slow the data table's rise is the rise after six zeros, which comes about 130 ps later than the PRBS7 rises after shorter runs (L1).
   * - L5
     - The lane costs 3.4 CPU seconds a bit in CI and its whole-path tables about 30 CPU minutes a corner.
     - Risks CI
     - Code dependence from block runs, only the fixed delays from one whole-path run, shorter settling.
     - Done for the lane and model benches. The strobe table takes its code dependence from one run of gate, delay line and tree alone with the codes stepping every 4 ns, and its fixed delay and first cycles from one whole-path run at mid codes; every run uses KLU. In CI (commit 2979822) the block runs cost 794, 592 and 748 CPU s at tt, slow and fast and the lane deck 771, 739 and 820 CPU s, and the model bench is in the sign-off run. ``.ci/run`` took 29.3 minutes on eight cores and 149 CPU minutes, tests included. The planted fault on a model row stays out: it would add about 37 CPU minutes, and its rows already fail at slow and fast. Starting every run from the operating point at full supply was tried and cost more (design notes, section 7).
   * - L6
     - The bias start-up pull-up draws 0.2 µA and the lane waits 55 ns after the ramp.
     - Risks start-up
     - A start-up that settles within 20 ns at every corner, crossed ones included.
     - Met at the three corners (18.2, 13.9 and 16.7 ns from the start of a 5 ns ramp, ``benches/bias.sp``). Missed at slow_cold (20.7 ns) and for the delay line's bias at ss_bcs (20.8 ns). The block runs wait 30 ns.
   * - L7
     - The slicer does not resolve ±20 mV at slow, and clk to q is 239 ps.
     - Costs model fidelity
     - Aperture and offset from the slicer's block run into the model.
     - Met. The slicer resolves 7.9 mV at slow (``benches/slicer.sp``), and the block runs pass its aperture, offset and clk to q to the model.

4 Review of the Changed Plan
============================

The changed plan was read against the first lane's tables. Each case held, and the plan carries its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Status
   * - C1
     - Whole-path tables in both the model and the lane bench, and a model fault rerun at three corners, add up to about 335 CPU minutes.
     - Blocks CI
     - Code dependence from block runs, one whole-path run a corner for the fixed delays, and a CPU budget for every bench.
     - Open. Block runs still cost about 26 CPU minutes a corner. The model bench and its fault are built but left out of the sign-off run, which holds the lane, deskew, rx_offset and logic benches.
   * - C2
     - At slow a bit 150 ps late passes at no starve code, and the S1 extension has no rule for it.
     - Costs training rows at slow
     - Tracking paths (L4), and a blind bit stepped towards 0 at starve 15 first, then towards 63 at starve 0.
     - Built in ``rtl/rd_train.sv``; the model bench runs the mirror set at slow.
   * - C3
     - The model took its pulse response at the preamp only, so it missed the 106 ps a lone bit loses after the preamp at slow.
     - Costs margin and PRBS rows at slow
     - Converter and deskew modelled from lone-bit runs, and the model's slicer-input eye width compared with the lane's.
     - Built. The block runs measure the lone-bit loss, and the lane bench prints ``slicer_eye_width_ps`` beside ``model_slicer_eye_width_ps``.
   * - C4
     - At fast a coarse-to-deskew ratio over uneven starve steps places cut windows 43 to 68 ps off centre.
     - Costs margin rows at fast
     - A second partial sweep about 150 ps away, reading the strobe's shift from the visible edge.
     - Built in ``rtl/rd_train.sv``: a window still cut one starve code away is swept again four starve codes away when no window of the byte is whole, each bit takes the smallest strobe shift of its sweep, and both edges at the shifted strobe are confirmed; a one-code starve move by the measured shift remains. The model bench runs the R3 sets at fast.
   * - C5
     - The first strobe cycle is 49 ps short at tt and 91 ps at slow after a dcd taken from settled cycles.
     - Costs margin on the first bits
     - dcd from the even and odd windows over whole bursts, strobe tables in bursts with the preamble, and the first cycles a measured term of the budget.
     - Built. The logic takes dcd from whole bursts, and the model prints ``first_four_early_ui`` and ``first_four_late_ui``.
