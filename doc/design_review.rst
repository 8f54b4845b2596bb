==========================
Design Review of the Lane
==========================

1 Findings on the Plan
======================

The plan was broken by working concrete cases through it before any design work. Each finding below was shown with its failing case, and the plan carries its fix. The last column names the bench, test or row that covers the finding, and says plainly where the part is not built or the figure is missed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A plain divide-by-4 writes a stale word on the first strobe edge of every burst (17 writes for 16 words), and the last word of a BL16 burst is complete only after falling edge 8, with no later edge to load it.
     - Blocks the design
     - Output registers load on edge 4k+1 with edge 1 masked, rck rises on the following falling edge, the 1.5 tCK postamble is required, and the gate closes between bursts that are not seamless.
     - ``benches/divider_demux.sp`` (two bursts, two rck edges each, first word bits 0 to 7), and ``words_written`` of the lane bench.
   * - R2
     - A binary starve current gives a delay of A/(k+n), so a 500 ps range with steps under 40 ps needs a 2.8 ns code-0 delay that drifts off its range at the corners. The step limit was also set at the wrong corner.
     - Blocks the design
     - Thermometer starve cells with equal steps, range of at least 550 ps and steps of at most 60 ps at every corner, step spread of at most 1.6, and code-0 delays matched so that strobe minus data is 250 ± 100 ps at mid codes.
     - ``benches/dqs_delay.sp`` at three corners, and ``strobe_starve_step_min_ps``, ``strobe_starve_step_max_ps`` and ``strobe_starve_range_ps`` of the block runs.
   * - R3
     - With skews of +150 ps on one bit and -150 ps on seven, centring on the mean leaves 262.5 ps of correction against ±200 ps, a window cut at the deskew range is centred 95 ps off, and a self-synchronizing PRBS check passes a bit trained one UI off.
     - Costs binding rows
     - Starve at the midpoint of the earliest and latest bit centres, cut windows placed from the visible edge and a second partial sweep, and PRBS7 from a known seed compared word by word.
     - Row training_failures (model bench, nine skew sets at three corners), and the logic bench's ``full_ui_late`` case.
   * - R4
     - The model placed the sampling instant without the gate and tree (200 to 300 ps), so the lane with the model's codes samples 0.4 to 0.6 UI late, and eye height alone cannot see it.
     - Costs binding rows
     - Whole-path tables from block runs with the full byte load, and the locked row model_phase_agreement.
     - Row model_phase_agreement (lane bench).
   * - R5
     - The idle pull-up shifts DQS_c by 19 mV during a burst, the DQS receiver offset adds about 11 ps an edge, and the first edges after the static preamble come 9 to 17 ps late, beyond the 15 ps allotted.
     - Costs margin
     - A 3-bit dcd trim in dqs_delay, trained from the even and odd windows, and a model strobe that includes pull-up and preamble.
     - Lane bench figures ``strobe_high_error_ps``, ``strobe_pins_rise1_shift_ps`` to ``strobe_pins_fall4_shift_ps`` and the same at the pads.
   * - R6
     - Code 32 of a binary deskew switches the whole MSB on one node (203 ps at fast, 400 to 490 ps at slow), so a lone PRBS7 bit reaches only 51 to 62% of the swing at slow and is lost.
     - Costs binding rows at slow
     - Loads spread over at least 14 stages, at most 70 ps of switched delay per node at slow, thermometer MSB groups, range of at least 440 ps at fast and DNL of at most 0.2 LSB on both edges.
     - Rows deskew_step, deskew_range and deskew_monotonic (``benches/deskew.sp``), and ``benches/deskew_prbs.sp``.
   * - R7
     - The timing budget left out offset, noise, crosstalk and centring error, and the first coupling (Cm/C 0.05, Lm/L 0.10) drove the pad outside the receiver's stated range.
     - Costs margin
     - Budget of 212 ps under the specification's assumptions plus 35 ps for a 3σ offset, coupling of Cm/C 0.04 and Lm/L 0.06, and a receiver range of -40 to 420 mV.
     - Rows margin_early and margin_late with their assumptions printed, and ``benches/preamp_dc.sp``. The item-by-item budget is not written yet (``datasheet`` in ``signoff/pending``).
   * - R8
     - A square-law input pair compresses 11 to 20% at ±180 mV but only 1.5 to 3% at the ±70 mV inner eye, so a pulse response taken at full swing predicts the eye 8 to 17% low.
     - Costs a binding row
     - Pulse response at inner-eye amplitude with a static compression curve fitted in the same block run.
     - Row model_eye_agreement (lane bench).
   * - R9
     - The largest of 30 Gaussian samples is about 2.3σ, so all 30 pass with a probability of only 0.69 at σ = 10 mV, and a small rx_lc pair alone gives 7.6 mV at the pin.
     - Costs margin
     - Design target σ ≤ 7 mV at the pin, preamp gain of at least 3 and an rx_lc input pair of at least 0.5 µm².
     - Row rx_offset (``benches/rx_offset.sp``, 30 samples); σ is read from its sample logs.

2 Second Review of the Plan
===========================

A second review worked four more cases through the plan by reading only. Each one held, and the plan carries its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - At fast, with a 550 ps dqs_delay range, a bit 150 ps late with a 370 ps window hides its late edge in the coarse sweep, and a bit 150 ps early pulls starve to one end, so the late bit is placed from a false width about 90 ps off centre.
     - Costs binding rows
     - The coarse sweep steps deskew towards 63 at starve 0 and towards 0 at starve 15 until both edges of every bit are seen.
     - Row training_failures (model bench), and the logic bench's ``late_one`` and ``early_one`` cases on three timing files.
   * - S2
     - ``open`` goes straight from the gate to the divider, so a gate closing just after the ninth falling edge resets the divider before the last load edge arrives.
     - Blocks the design at some phases
     - The divider's reset asserts only after ``open`` has been low for an RC delay longer than the slowest gate-to-divider path.
     - ``benches/gate_close.sp`` at four closing phases.
   * - S3
     - With reads one or two word clocks apart the gate never closes, and the second burst's words shift by two bits with the word count still right.
     - Costs data silently
     - At least three idle word clocks between reads that are not seamless, and the logic flags a shorter gap.
     - Logic bench read pairs at two and three idle word clocks over eight rck phases.
   * - S4
     - Training compares words at a fixed latency across an asynchronous FIFO whose latency moves by a word clock with the strobe phase.
     - Costs binding rows
     - The nth word read in each burst is compared with the nth word sent, and one write pointer serves the byte.
     - Logic bench rck sweep over eight phases, and the planted fault ``logic_gray_pointer_lag``.

3 Review of the First Lane
==========================

The first all-transistor lane was read as netlists and waveforms. Each case below was shown with its failing figure.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - At slow a lone one after six zeros is 428 ps wide at the pad and 290 ps at the slicer input, so the rising strobe samples it 67 ps before its fall (4 errors in 128 bits).
     - Costs a binding row
     - A converter and deskew that keep a lone bit's width, and codes from training on a model whose eye holds lone bits.
     - Open. Row prbs7_errors at slow (``signoff/pending``), ``benches/rx_lc_lone.sp`` and ``benches/data_memory.sp``.
   * - L2
     - After the static preamble the first strobe high times are 434 ps at tt and 392 ps at slow at the clock pins, against 483 ps settled at the pad.
     - Costs margin on the first bits
     - The model's strobe carries the preamble and pull-up, the block runs see cycles 1 to 4 apart, and the margins count the first bits.
     - Lane bench first-four edge shifts and high times at pads and pins, and the margin rows over every bit. The cause is closed by the toggling preamble and a stiffer starve bias (T3).
   * - L3
     - dqs_delay steps of 38 to 85 ps in the block bench and 15 to 122 ps in the lane's own tables over corners.
     - Costs centring error
     - Equal steps of at most 60 ps, range of at least 550 ps and a spread of at most 1.6 at every corner.
     - ``benches/dqs_delay.sp`` at three corners and the block runs' starve steps. Missed at the crossed corner fast_hot_low (``crossed_corners`` in ``signoff/pending``).
   * - L4
     - Strobe minus data at starve 8 and deskew 32 is 38 ps at tt, -191 ps at slow and +165 ps at fast.
     - Risks training failures at slow
     - Fixed delays that track over corners, and the S1 extension for what remains.
     - Lane bench figure ``strobe_minus_data_mid_ps`` at three corners.
   * - L5
     - The lane costs 3.4 CPU seconds a bit in CI and its whole-path tables about 30 CPU minutes a corner.
     - Risks CI
     - Code dependence from block runs, only the fixed delays from one whole-path run, shorter settling.
     - ``bench_cpu_seconds``, ``block_cpu_seconds``, ``check_cpu_seconds`` and ``lane_cpu_seconds`` of the lane and model benches.
   * - L6
     - The bias start-up pull-up draws 0.2 µA and the lane waits 55 ns after the ramp.
     - Risks start-up
     - A start-up that settles within 20 ns at every corner, crossed ones included.
     - ``benches/bias.sp``. Missed at slow_cold and for the delay line's bias at ss_bcs (``crossed_corners`` in ``signoff/pending``).
   * - L7
     - The slicer does not resolve ±20 mV at slow, and clk to q is 239 ps.
     - Costs model fidelity
     - Aperture, offset and sampling offset from the slicer's block run into the model.
     - ``benches/slicer.sp`` and the block runs' ``slicer`` entry of the block file.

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
     - Test or run
   * - C1
     - Whole-path tables in both the model and the lane bench, and a model fault rerun at three corners, add up to about 335 CPU minutes.
     - Blocks CI
     - Code dependence from block runs, one whole-path run a corner for the fixed delays, and a CPU budget for every bench.
     - Open for the fault: ``fault_circuit_model_row`` in ``signoff/pending``. CPU figures as for L5.
   * - C2
     - At slow a bit 150 ps late passes at no starve code, and the S1 extension has no rule for it.
     - Costs training rows at slow
     - Tracking paths (L4), and a blind bit stepped towards 0 at starve 15 first, then towards 63 at starve 0.
     - Row training_failures at slow (model bench, mirror set ``one_early``).
   * - C3
     - The model took its pulse response at the preamp only, so it missed the 106 ps a lone bit loses after the preamp at slow.
     - Costs margin and PRBS rows at slow
     - Data-path memory terms from block runs, and the model's slicer-input eye width compared with the lane's.
     - Lane bench ``slicer_eye_width_ps`` beside ``model_slicer_eye_width_ps``.
   * - C4
     - At fast a coarse-to-deskew ratio over uneven starve steps places cut windows 43 to 68 ps off centre.
     - Costs margin rows at fast
     - A second partial sweep about 150 ps away, reading the strobe's shift from the visible edge.
     - Row training_failures at fast, and the logic bench on the fast trial timing file.
   * - C5
     - The first strobe cycle is 49 ps short at tt and 91 ps at slow after a dcd taken from settled cycles.
     - Costs margin on the first bits
     - dcd from the even and odd windows over whole bursts, and the first cycles a measured term of the model.
     - Model bench ``first_four_early_ui`` and ``first_four_late_ui``, and ``training_dcd_min`` and ``training_dcd_max``.

5 Review of the Trained Lane
============================

The lane after training, corners and model was read as netlists, logic and waveforms. Each case below was shown by a run or by working the code through with its numbers.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - At slow an open deskew unit on a node that idles high holds its plate at 0 V through the idle, and the node's first fall drives the plate to -0.60 V, so the first rise after the idle passes the deskew 84 ps late at code 32.
     - Costs binding rows at slow
     - No open unit's plate is driven past a rail by its node's swing from the idle level. Units on nodes that idle low switch their plates to vss through an NMOS, units on nodes that idle high to vdd through a PMOS of equal on-resistance and plate junction.
     - ``benches/data_memory.sp`` at slow: first rise and first fall after the idle within 0.52 ps of the settled ones at codes 0, 31, 32 and 63 (schematic, each copy of the path with a bias block of its own, commit d05504b). ``benches/deskew.sp`` rows at three corners, ``benches/deskew_prbs.sp`` at slow with no crossing lost. The slow lane's first rise after the idle is still late (``slicer_first_rise_ps``), from the path ahead of the deskew, which the block runs' ``first_rise_shift_code32_ps`` puts at 82 ps at slow with the new deskew (CI run of commit 1607fe5).
   * - T2
     - At slow the run shifts after the preamp reach -102 ps and the slow lane's slicer-input eye is 145 ps against 392 ps at tt.
     - Costs the margin rows at slow
     - An eye of at least 360 ps at the slicer inputs at every corner, with run shifts after the preamp within ±30 ps.
     - Converter with transimpedance inverters on its mirror nodes. Lane bench ``slicer_eye_width_ps`` 422, 364 and 433 ps at tt, slow and fast, and no error at any corner (CI run of commit 7c47551, extracted preamp). Block-run ``run1_fall_shift_code32_ps`` still reads -45 ps at slow, at a run control that carries 14 to 35 ps of time-step error there, so the run-shift target stays open.
   * - T3
     - The margin rows took the settled strobe cycles only, and the burst checker could leave bits 0 to 7 out.
     - Costs the margin rows at tt and slow
     - The rows take the worst bit of the whole burst and every check counts every bit. The first cycles are closed at their cause by a toggling read preamble, and the receiver's own share, found in the delay line's starved cells and starve bias, by a four times stiffer starve reference.
     - Rows margin_early and margin_late over every bit, judged with the toggling preamble, with ``settled_*_ui`` and ``first_four_*_ui`` beside them and the static preamble's margins printed as ``static_*``. With the sharper clock tree the model bench gives 0.311 and 0.326, 0.259 and 0.280, and 0.338 and 0.344 UI at tt, slow and fast, and the static preamble 0.290 and 0.311, 0.208 and 0.210, and 0.325 and 0.328 UI (CI run of commit 1ddb9f3). The checker's option is gone (logic bench).
   * - T4
     - The lane folded every crossing into one UI and took the widest gap, so at slow its 145 ps eye was the lateness of the first rise after the idle, and its centre lay across the eye from the model's.
     - Costs model_phase_agreement
     - Lane and model tie each crossing to its sent transition and take the eye as the envelope with one function, ``measure.eye_envelope``, and report the first rise after the idle apart.
     - ``test_a_late_crossing_sets_the_same_centre_through_lane_and_model`` in ``tests/test_measure.py``, and row model_phase_agreement.
   * - T5
     - The slicer's sampling offset was dropped and its slope typed in, the strobe table added shifts taken at other codes, data-path terms came from deskew 32, and the aggressors sat at two fixed phases.
     - Costs margin and model_phase_agreement
     - Sampling offset and slope from the block runs, a check run at the trained starve and dcd codes, data-path terms at the trained deskew code, and the worst aggressor alignment.
     - Block-run figures ``slicer_sampling_offset_ps`` and ``slicer_input_slope_mv_per_ps``, check-run figures ``strobe_check_error_ps`` and ``data_check_*``, and the tests of ``tests/test_eye.py`` and ``tests/test_blocks.py`` under Terms at the operating point and Check runs.
   * - T6
     - In the deskew step the confirm pass updated the strobe shift but not the delta of the final starve move, so on the fast trial file one set trained every bit two codes late and ended done.
     - Costs margin at fast
     - The confirm pass sets its side's delta from its final shift, and the logic bench trains on the slow and fast files too.
     - Logic bench cases ``mixed_a`` and ``mixed_b`` on the tt, slow trial and fast trial files under the 10 ps rule, and ``tests/test_logic_train.py``.
   * - T7
     - The whole sign-off run took 149 to 183 CPU minutes with the model-row fault left out, and the lane deck costs 3.2 to 3.9 CPU seconds a simulated bit.
     - Blocks CI on a two-core machine
     - A CPU budget for every bench, identical loads as one instance with a multiplier, and block runs of at most 5 CPU minutes a corner.
     - The seven other bits' clock loads are one instance with m=7, handed on by hand to its nested instances (design notes, section 8). Each block run, check run and lane deck prints its own CPU seconds (``*_cpu_seconds``). The block runs stay over their 5 CPU minutes a corner (README, section 1).
   * - T8
     - An override gate slot of 31 wrapped the checker's 5-bit window index to 0, so every checked read timed out.
     - Minor
     - The window index is one bit wider.
     - Logic bench case ``top_slot``.

6 Review of the Plan after the Trained Lane
===========================================

One reviewer read the plan with T1 to T8 and the measured figures. Each case held, and the plan carries its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - In power-down a deskew chain can sit at its non-idle level, and its open plates leak to their rail.
     - Costs margin on the first bursts after power-down
     - The deskew inputs are held at their idle level while pd is asserted.
     - rx_lc holds out low and outb high while pd is asserted. ``benches/data_memory.sp`` at slow starts one copy of the path in power-down and releases pd: first rise and first fall 1.31 and 1.20 ps early against the settled ones, the bias restarting (schematic, commit d05504b).
   * - D2
     - With NMOS and PMOS switches on alternate nodes, a closed unit's switch conducts in reverse on one kind of edge, which can skew rise against fall.
     - Costs margin, possibly deskew_range
     - The deskew bench prints rise minus fall at every code.
     - ``benches/deskew.sp`` prints ``rise_fall_max_ps``: 2.5, 3.9 and 2.0 ps at tt, slow and fast against the 10 ps target, with the fast range at 430 ps against the 440 ps design target (schematic).
   * - D3
     - The 320 ps eye target of T2 left out the slicer's aperture, crosstalk at its worst alignment and the first cycles.
     - Costs the margin rows
     - An eye of at least 360 ps at the slicer inputs, and the first four strobe edges within 15 ps of their settled positions.
     - Lane bench with the toggling preamble, CI run of commit 1ddb9f3: ``slicer_eye_width_ps`` 427, 381 and 437 ps at tt, slow and fast, and ``strobe_pins_*_shift_ps`` puts every one of the first four rising and falling edges at the clock pins within 1.7 ps of its settled position at the three corners. After the static preamble the first edges stay outside 15 ps (``benches/strobe_start.py``, README section 1.4), from the channel's tail at the pad.
   * - D4
     - With a toggling preamble a divider loading on rising edge 4k+1 loads four preamble samples with bits 0 to 3.
     - Blocks that mode
     - In the toggling mode the divider loads on rising edge 4k+3.
     - The divider's tgl input, set by CTRL bit 5 through ``preamble_o``, swaps the counter's outputs into its load and rck decoders. ``benches/divider_demux.sp`` runs two static and two toggling bursts: no word error and two rck edges a burst at tt, slow, fast, slow_cold and fast_hot_low, and a copy with tgl tied low reads words 208, 116, 96 and 153 in the toggling bursts, the preamble samples loaded with bits 0 to 3 (schematic, commit 5eac4dd). ``benches/gate_close.sp`` closes four bursts in each mode with no error at three corners. The logic bench runs every case in both modes (``make logic``, commit fb26faa).
   * - D5
     - The CPU table counted the block runs once a corner, where the benches make them three times.
     - Blocks CI on a two-core machine
     - Block runs of at most 5 CPU minutes a corner and a lane deck of at most 10.
     - CPU seconds of every block run, check run and lane deck printed by the lane and model benches, and the totals in the README. The block runs stay over 5 CPU minutes a corner.

7 Review after the Drawn Preamp and the Slow Eye
================================================

The lane with the drawn DQ preamp and the converter with transimpedance inverters was read as netlists, logic and waveforms, with three extra slow lane runs at the same trained codes, and the read logic was synthesised on the kit's cells and timed at slow with a 5% derate. Each case below was shown by a run or by working the netlist or the logic through with its numbers.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The sign-off transients were not converged. At slow the lane deck at gear, trtol 9 and a 100 ps step put the settled rising strobe edge at the clock pins 12.5 ps later than at trtol 1 and a 10 ps step, and the data path block run read run shifts 16 to 43 ps off.
     - Costs binding rows
     - Every timing deck states its largest step, and ``make converge`` runs it again at half that step, trtol 1 and reltol 1e-4. Every block deck, the lane deck and the data memory bench run at trapezoidal integration, trtol 1 and a 10 ps step, and the deskew bench and deskew code runs at 7 ps.
     - ``make converge`` at slow (README section 1.6).
   * - V2
     - The model's strobe position was early against the lane's at every corner, by up to 46 ps at slow.
     - Costs model_phase_agreement
     - Converged block runs, and crossing times printed node by node (pad, preamp output, converter output, slicer inputs, clock pins) by the lane and the block runs.
     - Row model_phase_agreement met at three corners, 7.0, 9.4 and 3.4 ps at tt, slow and fast (CI run of commit 9ca639a), with the strobe path within 1.1 ps and every data segment after the pad within 4.4 ps node by node (README section 1.7).
   * - V3
     - The slicer's sampling offset was measured with a clock edge about a third as long as the lane's.
     - Costs margin
     - The slicer block run clocks its slots from whole copies of the tree, each leg under the lane's leg load, and measures the falling-edge slicer on clkb. The model takes each edge's aperture and sampling offset.
     - The lane and the block runs print the clock pin's 20 to 80% times, within 0.6% of each other at three corners (``clock_pin_*_20_80_error_pct``). The sampling offset is 44.4, 57.0 and 31.6 ps at tt, slow and fast, and the aperture 59, 94 and 55 ps against 5.9, 18.8 and 2.4 ps with the ideal edge (CI run of commit 9ca639a). Open: the aperture costs the slow margins 47 ps each side, and a sharper clock at the slicer pins is the fix.
   * - V4
     - The bias start-up latch came out of power-down disarmed, so the outputs took 29 ns at tt to restart.
     - Costs margin on the first burst after power-down
     - A one-shot after pd falls pulls kick up through two series PMOS, which arms the latch and swamps the coupled pd edge.
     - ``benches/bias.sp``: restart 15.2, 17.1 and 13.4 ns at tt, slow and fast. ``benches/data_memory.sp`` restarts its power-down case on the bias block, 22 ns before the first edge.
   * - V5
     - Strobe and data drift apart with temperature after training (89 ps from 27 to 105 °C at tt).
     - Costs margin after training
     - A threshold-referenced starve current (the Vgs of a weak-inversion NMOS across rppd), which falls 21% from -20 to 105 °C and rises with the threshold, in place of the constant-gm copy. At constant current a starved cell's delay falls about 12% over that range and grows about 15% at ss and 1.14 V.
     - ``make drift`` on commit 36449c9 (block runs at tt and 1.2 V, extracted preamp): strobe minus data at starve 8 and deskew 32 is 338.7, 336.1 and 340.2 ps at -20, 27 and 105 °C, and at codes 6, 6 and 32 it is 250.9, 247.4 and 247.0 ps. ``benches/dqs_delay.sp`` at every locked and crossed corner for the range and steps (Crossed Corners, section 2).
   * - V6
     - The training sequencer does not fit the word clock. Its worst path took 20.7 ns against 8 ns (-12.9 ns, 1,501 failing endpoints), about 70 cells deep, through serial minimum and maximum chains, a multiply and a saturating add at a sweep's end, the final step's priority pick and three maximum chains into starve and all 48 deskew bits, the coarse step's 16-term sum times 24, and the fail override in front of every code register.
     - Blocks the flow rows
     - One module a step under a small sequencer. Each reduction has its own state and reads registered values through a tree, the sweep start is registered, and the fail override acts a word clock after its request.
     - On the stock flow's synthesis at slow with a 5% derate and ideal clocks, the worst path took 17.9 ns through 110 cells, 60 of them logic (-10.1 ns, 427 failing endpoints) before the split, and 6.1 ns through 37 cells, 20 of them logic (+1.7 ns) after it. Flow rows flow_setup_slow and flow_setup_fast met at 0.083 and 0.371 ns (flow bench, sign-off run on commit 70060c2). The logic bench keeps every trained code of its 33 earlier cases (``make logic`` on commit 21b96e3). training_time comes from the model bench and was not run with this change.
   * - V7
     - Without exceptions the timer treats rck and wclk as synchronous, so the FIFO memory into the wclk checker misses with ideal clocks, and hold repair would buffer asynchronous paths.
     - Costs the flow rows
     - rck is a clock of its own on its port. Maximum delays with clock latency ignored: one rck period on the Gray pointer into its synchroniser and on the write reset, one wclk period from the FIFO memory to wclk registers; no hold check between the clocks.
     - The constraints name each crossing (Read Logic, section 7.1), and the flow rows are met (flow bench, sign-off run on commit 70060c2).
   * - V8
     - rst_ni reached about 1,735 flops asynchronously and was released asynchronously, with no synchroniser.
     - Costs the flow's hold rows
     - rst_ni is synchronised on wclk and joins the gate_en-derived write reset of the rck domain (E3).
     - The Icarus reset test finds no unknown output, and the flow's hold slack is 0.241 ns at slow and 0.105 ns at fast after the clock tree (flow bench, sign-off run on commit 70060c2).
   * - V9
     - The flow's default front end stops on ``rd_pkg.sv``, the platform takes its synthesis period from the first clock in the constraints, and each q_i bit drove nine loads against the kit's fanout limit of eight.
     - Costs the flow rows
     - The slang front end, wclk declared first, and each q_i bit into one register an entry of the FIFO.
     - ``tests/test_flow.py`` checks the module list and that wclk is the first clock; the flow rows are met (flow bench, sign-off run on commit 70060c2).
   * - V10
     - ``make lane`` simulated the preamp's schematic while the sign-off run simulated the extracted preamp.
     - Minor
     - ``make lane`` and ``make model`` take the netlist of ``signoff extract`` (``make extract``), and the lane and block runs print which preamp they ran.
     - ``preamp_netlist`` of the lane bench.
   * - V11
     - The slow eye plot came from an older lane than the README's figures.
     - Minor
     - Plots are made from the run whose figures the README gives, and each caption names its run.
     - README section 1.4.

8 Review of the Plan after V1 to V11
====================================

One reviewer read the specification and the changed plan. Each case was worked through with the plan's own figures, and the plan carries the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - The converged slow lane deck was expected to cost 1,918 CPU s, and the block runs 8 to 11 CPU minutes a corner, against a table of 240 CPU minutes.
     - Blocks the CPU table
     - Every line of the table is priced from a measured converged run, the cheapest converged control is found per deck, and the lane deck's start is chosen by measured CPU.
     - The run-control study (README section 1.6) and the CPU of every bench in the sign-off run (README section 1.7).
   * - E2
     - A 2 ps tolerance on every figure stacks over the decks that make the model's strobe position and exceeds the headroom of the deskew step row at slow.
     - Costs binding rows
     - Each timing figure within 1 ps or 0.1%, whichever is larger, of the reference and within a fifth of its distance to its row, and the composed figures within 2 ps.
     - ``make converge`` judges every figure so (``model/converge.py``, ``tests/test_converge.py``).
   * - E3
     - A reset synchroniser in the rck domain would release only on the second rck of the first burst after reset, so both its words would be lost.
     - Costs data after reset
     - No synchroniser in the rck domain. The write reset releases only while the gate is closed, when rck cannot tick.
     - Logic bench case ``first_burst``: both words of the first burst after reset arrive, training ends centred, and after a second reset the first read is compared whole without error. With a reset synchroniser on rck the case fails.
   * - E4
     - About 86 ps of drift over 125 °C, 6.9 ps per 10 °C, leaves a byte trained at one temperature its 0.25 UI only within 2 to 28 °C of it.
     - Costs margin in use
     - The drift is run at -20, 27 and 105 °C at tt, and a starve reference that tracks the starved cells' delay is the design fix (V5).
     - ``make drift`` on commit 36449c9: at most 4.1 ps between any two of the three temperatures at mid codes and at codes 6, 6 and 32, and 6.6 ps at codes 5, 7 and 31 read from the same block files, 0.074 and 0.090 ps/°C at the steepest, so the 19 ps of tt margin above 0.25 UI then held lasts over 257 °C (250 °C for 22.5 ps at codes 5, 7 and 31 in the CI run of commit e48d3a0) and at tt drift alone never calls for training again within the range (README, section 1.9).
   * - E5
     - A state for each reduction lengthens training, against a table that totals 2,040 of 2,048 word clocks.
     - Minor
     - The step time-outs are 160, 520 and 1,360 word clocks (Read Logic, section 5.1), still 2,040 in all.
     - The logic bench's worst training takes 1,351 word clocks, on the fast trial file (``make logic`` on commit 21b96e3).

9 Faults Found in Later Runs
============================

Each fault below was found by a run after the reviews, and its fix and test are listed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - At fast a common byte offset of -24 ps cuts every window at code 0, and at 63 one starve code later, so training ends with DeskewShift.
     - Costs training_failures
     - A window that no measured shift can place is set with its cut edge at the range end.
     - Common-offset sets, ``test_windows_cut_at_both_ends_train_at_fast``.
   * - F2
     - At slow pass/fail centring with the 19 ps deskew step left bits up to 17 ps off centre and 0.240 UI of early margin.
     - Costs margin_early and training_failures
     - Four deskew step settings, picked from the narrowest coarse window.
     - Model bench sets drawn_a and drawn_b, ``test_step_pick_takes_the_narrowest_window``.
   * - F3
     - At tt cut windows ended 10.2 to 10.6 ps off, and at fast two-group bytes ended with DeskewShift.
     - Costs training_failures
     - Starve kept for a byte that fits. Carried and lent windows round down, and whole windows lend first.
     - Training sweep, ``test_cut_windows_centre_within_10_ps_at_tt``.
   * - F4
     - The datasheet's retraining rule took the tt drift slope at slow and fast, where the drift is steeper.
     - Costs margin in use
     - Step at tt only; slow and fast steps unmeasured.
     - ``make drift``, ``make drift-fast``; drift_slow pending.
