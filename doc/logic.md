# Read Logic

## 1 Design

The read logic serves one byte (eight DQ bits and their DQS) on the 125 MHz word clock `wclk`. It takes the demux words on `rck`, widens them to 16 bits a bit in an asynchronous FIFO, checks training bursts against PRBS7, and trains the strobe gate, the strobe delay (starve and dcd) and the eight deskew codes. A small register block holds control, status, trained and override codes, and per-bit error counters. Both read preambles of the DRAM, static and toggling, are served, selected by a register bit that also sets the divider's count and the gate timing (section 4.3). The RTL is synthesisable SystemVerilog in `rtl/`, one module a file, in the lowRISC style.

The modules are listed below.

| Module | Function |
|---|---|
| `rd_logic` | Top level of the byte |
| `reset_sync` | Reset synchroniser on `wclk`, asserted at once and released on the clock |
| `rd_fifo` | 8:16 asynchronous FIFO, eight entries of 16 bits a bit, one write pointer for the byte |
| `sync_2ff` | Two-flop synchroniser of the Gray write pointer and the rck-seen flag |
| `rd_burst` | Read command pipe, `gate_en`, burst windows, PRBS7 checker and read-gap flag |
| `rd_train` | Training sequencer: steps, time-outs, status and the code registers |
| `rd_train_gate` | Gate step |
| `rd_train_coarse` | Coarse centring step |
| `rd_train_deskew` | Per-bit deskew step with its partial sweeps |
| `rd_train_final` | Final choice of the deskew codes and the starve move |
| `rd_sweep` | Burst pacing of a training sweep: one burst every five word clocks, probe and result counts, end of sweep |
| `rd_regs` | Register block and error counters |
| `rd_pkg` | Byte width, PRBS7 seed of each bit, code defaults, status, error and track codes, PRBS7 and Gray helpers |

Each step is one state machine in its own module, started by `rd_train` and reporting done or fail with an error code. The code registers (`starve_o`, `dcd_o`, `deskew_o`, `dsk_step_o`) have one writer in `rd_train`: mid codes at the start and after a failure, the active step's probe codes as the gate opens for a sweep's burst, and the final choice. Every reduction over the eight bits (the minimum and maximum of the bit centres, the duty sum, the smallest strobe shift, the narrowest coarse window, the common window width, the spreads and fits of the final choice) has its own state and reads registered values through a tree of depth three. A sweep's start is registered, so a sweep begins one word clock after its request, and a step's failure reaches the code registers a word clock after the step decided it.

Training bursts are BL32, so each bit delivers two 16-bit words a burst. Every bit sends PRBS7 (x^7 + x^6 + 1) restarted for each burst from its own seed, the register state 16 × bit steps after 7'h7F (7'h7F, 7'h0C, 7'h72, 7'h6A, 7'h0E, 7'h5A, 7'h46, 7'h73). The nth word read in a burst is compared with the nth word sent, so a capture one UI off fails, and a word that moves by a word clock with the strobe phase is still matched.

## 2 Ports

The ports of `rd_logic` are listed below. Buses of the byte hold bit b at `[w*b +: w]`.

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk_i` | in | 1 | Word clock, 125 MHz |
| `rst_ni` | in | 1 | Reset, active low, asserted at once and released on the second rising edge of `clk_i` |
| `rck_i` | in | 1 | Demux word strobe, 250 MHz during a burst, idle low between bursts |
| `q_i` | in | 64 | Demux words, bit b at `[8b +: 8]`, q0 first in time, 0.5 ns setup and 3.5 ns hold to `rck_i` |
| `read_i` | in | 1 | Read request from the controller, one word clock a burst, ignored while training |
| `reg_addr_i` | in | 5 | Register address |
| `reg_wdata_i` | in | 16 | Register write data |
| `reg_we_i` | in | 1 | Register write enable |
| `reg_rdata_o` | out | 16 | Register read data, combinational from `reg_addr_i` |
| `rd_cmd_o` | out | 1 | Read command to the DRAM, sampled on the next rising edge of `clk_i` |
| `gate_en_o` | out | 1 | Strobe gate enable, registered on the rising edge of `clk_i` in the static mode and on the falling edge in the toggling mode |
| `preamble_o` | out | 1 | Read preamble mode to the divider's `tgl` input, 1 for the toggling preamble (CTRL[5]) |
| `starve_o` | out | 4 | dqs_delay starve code |
| `dcd_o` | out | 3 | dqs_delay duty-cycle trim |
| `deskew_o` | out | 48 | Deskew code of each bit, bit b at `[6b +: 6]` |
| `dsk_step_o` | out | 2 | Deskew step setting of the byte (`step1 step0`), 0 to 3 for 0.41, 0.59, 0.77 and 1.0 of the full step |
| `busy_o`, `done_o`, `fail_o` | out | 1 each | Training in progress, ended, ended with a failure |
| `error_o` | out | 4 | Error code of a failed training (section 5.4) |
| `gap_o` | out | 1 | Sticky read-gap flag |

## 3 Registers

The register map is given below. Writes take effect on the next rising edge of `clk_i`.

| Address | Name | Access | Fields |
|---|---|---|---|
| 0x00 | CTRL | RW | [0] start training (pulse, reads 0), [1] override, [2] PRBS check of controller reads, [3] clear error counters (pulse), [4] clear gap flag (pulse), [5] read preamble (0 static, 1 toggling), reset 0 |
| 0x01 | STATUS | RO | [0] busy, [1] done, [2] fail, [4:3] step, [8:5] error code, [9] gap flag, [10] split pass region |
| 0x02 | TRAINED | RO | [3:0] starve, [6:4] dcd, [12:8] gate slot, [14:13] deskew step setting |
| 0x03 to 0x0A | DESKEW0 to DESKEW7 | RO | [5:0] trained deskew code of bit 0 to 7 |
| 0x0B | OVR_STROBE | RW | [3:0] starve, [6:4] dcd, [12:8] gate slot 1 to 31 (0 reads as 1), [14:13] deskew step setting (reset 3) |
| 0x0C to 0x13 | OVR_DESKEW0 to 7 | RW | [5:0] override deskew code |
| 0x14 to 0x1B | ERRORS0 to 7 | RO | Bit errors of each bit in checked controller reads, saturating at 65535; a missing word counts 16 |
| 0x1C | WORD_CLOCKS | RO | [11:0] word clocks of the last training |

The preamble bit must match the DRAM's read preamble and is written only while no read or training runs, because the divider's count and the gate timing change with it. Every write of CTRL sets it, so each later write of CTRL, the one that starts training included, carries the same value.

The step field is 0 for idle, 1 for gate, 2 for coarse centring and 3 for deskew. Every bit of a burst, the first strobe cycles included, is compared, in training and in checked controller reads alike. While training runs, its own codes drive the outputs; afterwards the override bit selects the override codes in place of the trained ones. A failed training leaves starve 8, dcd 4, deskew 32 and step setting 3.

## 4 Read Bursts

### 4.1 8:16 FIFO

Each rck writes the 8-bit demux word of every bit into the upper half of the entry at the write pointer, and the second rck of a pair moves the first word to the lower half as it writes the second. The first word of a burst therefore always lands in bits 7:0, and each `q_i` bit drives one register an entry, eight loads in all, within the kit's fanout limit of eight. The pair phase is held in reset while `gate_en_o` is low, as the divider is, because rck stops between bursts and the write side has no clock to realign itself. The Gray write pointer crosses to `wclk` through `sync_2ff`, and the read side pops one entry a word clock. The read side drains at the rate the write side fills, so the FIFO has no full flag.

`rst_ni` is synchronised on `wclk` and resets both domains. In the rck domain it joins the `gate_en`-derived write reset. Both release only while the gate is closed, when rck cannot tick, so the rck domain has no synchroniser of its own. One there would release only after the second rck of the first burst after reset, and both words of that burst would be lost.

### 4.2 Gate and Windows

A read command issued in word clock c opens the gate from word clock c + g + 1 for four word clocks (the burst's two data slots, the postamble and one slot of margin), where g is the gate slot. In the toggling mode `gate_en_o` opens and closes half a word clock earlier, and codes change one word clock earlier (section 4.3). Training places the gate at slots 1 to 24, and an override can use every slot from 1 to 31. Codes for a training burst change on the same edge that opens its gate in the static mode, and in both modes they change in the idle time between bursts. The burst's entries are expected in word clocks c + g + 3 to c + g + 7 in both modes. The nth entry read in that window is compared with the nth PRBS word, and a burst whose window closes short of two entries fails. Entries outside every window are dropped.

### 4.3 Read Preamble Modes

In the static mode DQS_t is held low for 2 tCK ahead of the first data edge at t_d. The divider loads the demux on rising strobe edge 4k+1 counted from the gate opening (k ≥ 1) and raises rck after falling edge 4k+1. In the toggling mode DQS_t is driven high 2 tCK ahead of t_d and toggles every UI, so four strobe edges come ahead of the first data edge, and the divider (`tgl` high) loads on rising edge 4k+3 and raises rck after falling edge 4k+3. Both rules load on the same strobe edges, so the words, the first rck at t_d + 4.5 ns + d and the burst windows are the same in both modes, and the gate step finds the same slot. Here d is the strobe path from the pad to the clock pins plus the divider, 1.70, 1.95 and 1.30 ns at mid codes in the tt, slow and fast timing files of section 6.1.

The gate (`dqs_gate`) latches `gate_en_o` while the strobe is low. It must therefore be high 80 ps (the latch's sizing) before the first rising edge reaches the gate, 0.25 ns after the pad, and it must stay high until the postamble's rising edge (t_d + 16 ns at the pad) has reached it. The FIFO's write side is held in reset by the word-clock gate enable, which must span every rck of the burst. With the first rck at S + φ, where S is the start of its word clock and φ runs from 0 to 8 ns, t_d = S + φ − 4.5 ns − d. The timing of each mode and its margins are listed below.

| Item | Static | Toggling |
|---|---|---|
| First rising edge at the gate | t_d + 0.25 ns | t_d − 1.75 ns |
| `gate_en_o` high | S − 8 to S + 24 ns (rising edge of `clk_i`) | S − 12 to S + 20 ns (falling edge) |
| FIFO write enable | S − 8 to S + 24 ns | S − 8 to S + 24 ns |
| Codes change | S − 8 ns | S − 16 ns |
| Opening margin | 3.67 ns + φ − d, at least 1.72 ns | 5.67 ns + φ − d, at least 3.72 ns |
| Closing margin | 12.25 ns + d − φ, over 5.55 ns | 8.25 ns + d − φ, over 1.55 ns |

The worst margins take d at slow for opening and at fast for closing, and `gate_en_o` at the clock edge of its register. Its path to the port is held to 1.0 ns by the constraints (section 7.1), which comes off the opening margins and adds to the closing ones. Whole-slot placement does not hold in the toggling mode. A gate at S − 8 ns leaves 1.67 ns + φ − d, which is negative for an rck less than d − 1.67 ns into its slot, and a gate at S − 16 ns leaves 4.25 ns + d − φ at closing, which is negative for an rck more than 4.25 ns + d into its slot. The falling-edge register takes the next value of the rising-edge gate enable, so the gate length and the slot field are unchanged. The FIFO keeps the rising-edge enable, because a toggling-mode gate that closes at S + 20 ns can meet the last rck (S + φ + 12 ns) when φ is near 8 ns.

The codes change one word clock ahead of the gate opening in the toggling mode, because the first preamble edge reaches the gate up to 8.2 ns ahead of S at slow, before the rising edge at S − 8 ns. The previous burst of a sweep, five word clocks earlier, delivers its last rck more than 3 ns before S − 16 ns, so the change still falls between bursts.

### 4.4 Read Gap

Reads that are not seamless need at least three idle word clocks between bursts, so that the gate closes for one word clock, in both modes, and the divider resets (2.8 ns at slow). A read that follows the previous one by 1, 3 or 4 word clocks sets the gap flag (2 is seamless). Two reads 4 word clocks apart keep the gate open, and the second burst's words shift by two bits.

## 5 Training

### 5.1 Steps and Budgets

The sequencer runs the steps below in order. Each step has its own word-clock time-out, and every loop in it is bounded by a count, so training never hangs. Within a sweep, `rd_sweep` issues a training burst every five word clocks (the burst and the three-word-clock gap), and results return in order while later bursts are in flight. A sweep ends on the word clock that returns the last burst it issued.

| Step | Method | Time-out (wclk) |
|---|---|---|
| Gate | One burst with the gate open wide; the first rck is seen two word clocks after its own slot, and the gate is placed to open one slot ahead of that slot (12 ns ahead in the toggling mode); two bursts verify the word count | 160 |
| Coarse centring | Starve 0 to 15 at dcd 4 and deskew 32, one burst each, even and odd bits recorded apart; window edges beyond the starve range are found by stepping that bit's deskew towards 0 at starve 15 and towards 63 at starve 0, one burst a step; starve is set at the midpoint of the earliest and latest bit centres, dcd from the even and odd centres, and the deskew step setting from the narrowest window | 520 |
| Per-bit deskew | In the chosen step setting, deskew 0 to 63 on all bits at once, led by code 63 in a finer setting, and again in the full step when a window spans the finer setting's range; each window edge confirmed; a window cut at code 0 or 63 measured by a partial sweep one starve code away, and further out when no window of the byte is whole; a window that no measured shift can place set with its cut edge at the range end; each bit set at its window centre | 1,360 |

The whole training must end within 2,048 word clocks, which the sum of the time-outs (2,040) guarantees. The coarse step needs at most about 440 word clocks (16 bursts, 32 and 31 extension bursts, the pipeline, and five word clocks for its reductions). The deskew step pays a word clock for each registered sweep start, three for each sweep end that takes the smallest strobe shift, and seven for the final choice, up to about 45 word clocks in all, so 40 word clocks of the coarse step's time-out moved to the deskew step. Most of the budget goes to the deskew step, whose partial sweeps grow where a window spans most of the deskew range. The step pick is made in the coarse step's existing reduction states and costs no word clock. In a finer setting the main sweep's lead burst at code 63 costs five word clocks, and a move to the full step costs the bursts in flight when the sweep stops, about 20 word clocks, before the main sweep starts again (section 5.3). A move found only at the end of the full sweep costs about 330 word clocks more. On a variant of that kind, which was not committed, the logic bench ended the two mixed skew sets of the fast trial file with DeskewTimeout (error 11) at 1,531 word clocks, so the sweep leads with code 63. The time-outs are unchanged. On the logic bench (section 6.1) the worst training takes 1,480 word clocks and the deskew step at most 1,254 (slow trial file, toggling mode, read with display statements added to the RTL of commit 790382f), within the 2,040 of the time-outs and the deskew step's 1,360.

### 5.2 Coarse Centring

A bit's window is combined from the sweep and the extension in a coordinate of deskew codes, with one starve code taken as four deskew codes (the ratio of the first lane at typical, 42.6 ps to 11.06 ps). A bit that passes at no starve code is stepped towards 0 at starve 15 first, then towards 63 at starve 0, until both of its edges are seen. dcd moves by 1.5 codes for each deskew-code unit by which the even window centre lies later than the odd one, averaged over the byte, because dcd moves the falling edge about 7 ps a code. A bit whose edge is not found in the extension fails the step.

The deskew's step spreads 2.6 times over the corners, and training by pass or fail codes places a bit only to within about a step, so the coarse step also picks the deskew step setting. Every setting gives the same delay at code 32, so the pick does not disturb the coarse windows, which are all measured at code 32 or, in the extension, in the full step (setting 3), where the coarse coordinate counts. The setting follows from the narrowest window of the byte, the smallest width over the 16 bit and parity windows in the coordinate above, which is in quarter starve codes. The starve and deskew steps are both CMOS delays that follow the corner, so a narrow window in starve codes marks a slow corner and a coarse deskew step. The limits are given in the table below.

| Narrowest window (quarter starve codes) | Setting | Step against setting 3 |
|---|---|---|
| 18 or less | 0 | 0.41 |
| 19 to 26 | 1 | 0.59 |
| 27 to 34 | 2 | 0.77 |
| 35 or more | 3 | 1.0 |

A window seen whole at both ends of the starve sweep spans a multiple of four, so each limit lies midway between two such widths (16 and 20, 24 and 28, 32 and 36), and every setting is reached by a whole window. With the tt file's ratio of strobe step to deskew step (42.6 to 11.06 ps), the widths at which one setting stops holding a largest step of 10 ps and a range of 440 ps fall at about 18, 24 to 26 and 31 to 34. The committed timing files give 4 and 8 at slow (static and toggling preamble, setting 0), 28 and 32 at tt (setting 2) and 36 on the fast block runs' file (setting 3). Where the starve steps are uneven the width in starve codes misleads the pick. The fast trial file's steps grow from 15 to 122 ps, so its windows span only 12 to 16 and the pick takes setting 0, whose range a 370 ps window exceeds. The deskew step then moves the byte to the full step (section 5.3). The limits are constants in `rtl/rd_pkg.sv` (`DskStepWidth0` to `DskStepWidth2`). They assume that the strobe and deskew steps scale together over the corners, which the block runs do not bear out. The ratio of the starve step to the full deskew step is 3.86 at tt, 2.88 at slow and 5.28 at fast (model bench block runs on the circuits of commit b5b6fc2), so at slow the toggling preamble's windows of 20 and 24 quarter starve codes pick setting 1, whose largest step is 11.5 ps there, where setting 0 holds 8.0 ps and 489 ps of range. A second main sweep one setting finer whenever a whole window spans fewer than 36 codes was tried and not kept, because at slow it ran 104 of the training sweep's 250 sets out of the deskew step's time-out (design notes, section 6).

### 5.3 Per-Bit Deskew

The sweep records the longest pass run of each bit (both even and odd bits passing). Runs shorter than four codes do not count towards the split flag. Each visible edge is then probed five more times at its four innermost codes, and the edge moves in past the last code that failed, because a burst whose only bits outside the eye are the first strobe cycles reads right by chance about half the time.

In a setting finer than the full step the sweep is led by one burst at code 63 before codes 0 to 63. A bit that passes at code 63 and then at code 0 has a window wider than the setting's range, so the sweep stops, and the byte is swept again in the full step (setting 3) and trains there. A window found cut at both ends at the end of a finer sweep, where the lead burst missed it by chance, is treated the same way. Setting 3 is taken at once, not the next coarser setting, because the pick's figure has already proved wrong and only the full step's range is sized for the widest eye.

A window cut at code 63 is swept again at one starve code earlier. The shift of its visible edge gives the strobe shift in deskew codes, and the hidden edge found there, moved back by that shift, completes the window. A window cut at code 0 is treated the same way one starve code later. In a setting finer than the full step the hidden edge is sought walking out from the code where code 63 (or 0) of the trained strobe now lies (63 less the shift, or the shift) to the first failing code. A search walking in from code 63 stops at the first chance pass, at the far end of the ragged edge, which with the static preamble at slow spans about 12 codes in setting 0, three times the four codes that the probes below correct. In the full step, and where no bit measured a shift, the search walks in from code 63 (or 0) to the first pass. Walking out pays a burst for every code of the shift where a window stays cut, and in the full step it raised the fast block runs' worst training from 1,498 to 1,598 word clocks, 1,321 of them in the deskew step (`benches/logic/sweep.py --preamble toggle` on `tests/cases/timing_fast_blocks.json`, commit faed69c), while the ragged edge there spans only about two codes. Every bit of a partial sweep sees the same strobe shift, so each takes the smallest shift any of them measured, since chance passes past a ragged edge only lengthen a count. Both edges found at the shifted strobe are probed five more times at their four innermost codes, as the main sweep's edges are, and the shift is taken again as the smallest over the bits. A hidden edge not found needs no probing, and the sweep goes on at once. A window still cut after that is placed from its visible edge and the width of another window, since every bit's window has the same width at one strobe setting. A whole window lends its width, and a window resolved by a partial sweep only where no window of the byte is whole, because its carried edge adds the error of the shift to the width. A width in codes holds only near the codes it was measured on, because the step grows along the range (below), so a window cut at code 63 takes the lending window with the latest low edge, and one cut at code 0 the lending window with the earliest high edge. Where no window of the byte is whole, as at fast where a window spans about 58 of the 64 deskew codes and skews of ±150 ps cut every window, the side is swept again further out. It goes as many starve codes as keep a visible edge in range at the measured one-code shift, at most four (about 150 ps at fast), and at least two where the starve range allows. It starts one measured shift short of that edge's new place so that it does not pay a burst for every code of the shift.

A placement uses only a strobe shift measured between the two starve codes it spans. The shift of a partial sweep is read on the visible edges of the open windows. Where all of them leave the range, it is read on the visible edges of the windows cut at the other end, which move away from their cut (the high edge of a window cut at code 0 on the late side, the low edge of one cut at code 63 on the early side). Such an edge is walked from one measured shift short of its new place, from outside the window, to the first pass. A byte of two groups near the ends of the deskew range needs this. With bit 0 at +140 ps and the other seven at -146 ps on the fast block runs' file, the -146 ps windows are cut at code 63 at starve 5 and show their hidden edge only four codes earlier, where their low edge has left the range, and bit 0's high edge moves 23 codes over those four steps.

A byte whose windows all lie close together can leave no edge in range on both sides of a starve step. At fast a 402 ps window over 431 ps of deskew is cut at code 0 at one starve code and at code 63 at the next for a few ps of common offset in every starve step. No shift across that step can be measured, but the window is cut before the step by at most the step less the slack of the range around the window, a code or two at fast. When no window of the byte can be placed after both sides, such a window is therefore placed with its cut edge at the range end before the step, at the trained code or one code out by the shift measured there.


When the byte's centres do not all fit codes 0 to 63, starve moves one code to the side where they fit, and every deskew code moves by that side's strobe shift as the confirming probes left it. A byte that fits keeps its starve code, because the shift is a whole number of codes and its error reaches every bit. On the fast block runs' file with the capture window 7 ps earlier, `draw19` fitted at starve 4, and the move to starve 5 by a shift of 5 codes, against about 5.7, left every bit a code early and bit 0 10.3 ps off.

Each bit is set at its window centre, taken as twice the centre in codes and halved. The stepped deskew's step grows along the range, from 7.2 ps over codes 0 to 15 to 7.8 ps over codes 48 to 63 in the full step of `tests/cases/timing_fast_steps.json` (schematic block runs at fast, named in the file's `source`). For a window W codes wide on a step s that grows by k a code, the centre in codes of a whole window lies early of its centre in time by about kW²/8s codes. A hidden edge carried N codes, by a strobe shift measured on the visible edge or by the width of a window on other codes, lands on codes whose step differs from the one it was measured on, and puts the centre late by about kWN/2s codes. The two cancel where N is a quarter of W, so a window cut at code 63 whose carry, the strobe shift less one, exceeds a quarter of its width rounds a half code down. The strobe shift is the smallest any bit measured, a whole number of codes at or below the true shift, so a low edge carried back by it lies late by up to a code, and every window cut at code 0 rounds a half code down. A window placed by width rounds down too, because its lent width comes from codes of a smaller step, which makes it late on both sides. Every whole window, and a window cut at code 63 and carried less, rounds a half code up. On the tt block runs' file (`tests/cases/timing_tt_blocks.json`, setting 2, steps of 8.8 to 9.6 ps) a window of `random3` cut 0.55 codes below code 0 was carried back by a shift of 4 codes, against about 5, and rounded up, which left it 10.2 ps off.

On the fast file with the toggling preamble, the four ±150 ps skew sets carried their hidden edges 17 to 22 codes from three or four starve codes away, and `draw18` took the width of a window whose low edge lay 19 codes lower. With the width of the lowest resolved bit and every half code rounded up, these five sets ended 11.1 to 11.4 ps from their window centres. The table below gives the sweep over the 142 skew sets (`benches/logic/sweep.py --timing tests/cases/timing_fast_steps.json --preamble toggle` or `static`, `--jobs 3`, eye shift 0, capture model) before and after, on commits df0bb2b and 3a55676.

| Figure | Toggling, df0bb2b | Toggling, 3a55676 | Static, df0bb2b | Static, 3a55676 |
|---|---|---|---|---|
| Sets more than 10 ps off | 5 | 0 | 3 | 1 |
| Worst centring error (ps) | 11.36 | 9.90 | 10.78 | 10.38 |
| Worst training (word clocks) | 1,523 | 1,523 | 1,628 | 1,628 |

The set left in the static mode, `draw2`, ends 10.4 ps off on a window cut at code 0 and placed by width before and after. The same sweep in the toggling mode on the committed fast block file (`timing_fast_blocks.json`, earlier deskew) gives no failed set before or after, and on the fast and slow trial files 13 and 1 failed sets before against 11 and 1 after. The model bench (`benches/lane.py`) was not run again with this rule.

### 5.4 Error Codes

The error codes of a failed training are listed below. The fail flag and the code are set together with done.

| Code | Name | Cause |
|---|---|---|
| 1 | GateNoStrobe | No rck within 40 word clocks of the read with the gate open wide |
| 2 | GateSlot | The first rck seen fewer than 5 or more than 28 word clocks after the read |
| 3 | GateVerify | A verify burst returned fewer than two words |
| 4 | GateTimeout | Gate step over its time-out |
| 5 | CoarseEdge | A window edge of a bit not found within the extension |
| 6 | CoarseTimeout | Coarse step over its time-out |
| 7 | DeskewNone | A bit passes at no deskew code |
| 8 | DeskewWide | A window cut at both code 0 and code 63 in the full step |
| 9 | DeskewShift | A cut window that no partial sweep and no whole window of the byte can place |
| 10 | DeskewRange | A window centre outside codes 0 to 63 at every starve code tried |
| 11 | DeskewTimeout | Deskew step over its time-out |

## 6 Verification

### 6.1 Logic Bench

The logic bench (`benches/logic/run.py`, `make logic`) runs the RTL in Icarus under cocotb 2.1, closing its loops through the capture rule of `model/capture.py`. It trains on three timing files in `tests/cases/`. The tt file, `timing_first_lane_tt.json`, is written by hand from the first lane's figures at typical, and its eye opening of 390 ps is an assumption. The trial files `timing_trial_slow.json` and `timing_trial_fast.json` carry the first lane's slow and fast deskew steps (18.4 and 7.2 ps) and strobe-step spreads. They are not corner runs. Every case runs in both preamble modes, with CTRL[5] written before training starts. The bench DRAM sends each read 16 ns after the command plus the case's phase, with the mode's preamble and the 1.5 tCK postamble, so a toggling burst carries four strobe edges ahead of its first data edge. The lane model passes a rising strobe edge if `gate_en_o` was high 80 ps before the edge reached the gate, and a falling edge only after a rising edge that passed, as the gate's latch does. It counts the edges in the divider from the gate opening with the load edge that `preamble_o` selects (reset after 2.8 ns closed), samples every bit and drives q and rck as the demux does. A gate opened late therefore loses whole strobe cycles, and the divider loads the wrong bits. The first four data-carrying strobe cycles take the timing file's first-edge table of the mode (`strobe_first_ps` or `strobe_first_toggle_ps`), the toggling preamble's own two cycles take the static table's first two, and preamble edges read random bits, since the DQ line is not driven then. In the three timing files the toggling table is the static table's cycles 3 and 4 followed by two zeros.

A timing file holds `data_rise_ps` and `data_fall_ps` as four tables of 64 delays, one for each step setting, setting 0 first, and the capture rule reads the table of `dsk_step_o`. A file with a single table of 64 is refused. `benches/logic/step_tables.py` writes the committed files' tables: setting 3 is the table of the full step, and settings 0 to 2 are that table scaled about code 32 by 0.41, 0.59 and 0.77. It also writes six trial files for the limits of the step pick, `timing_step_width16.json` to `timing_step_width36.json`, from the tt file with an even strobe step chosen so that the zero-skew byte's narrowest window in the static preamble spans 16, 20, 24, 28, 32 or 36 quarter starve codes, and the full deskew step scaled by the same ratio, since both steps follow the corner.

A trained bit is centred if its data-path delay lies within 10 ps of the centre of its whole-burst window, the span of data delay over which every bit of a burst, the first strobe cycles included, is read right (`benches/logic/checks.py`). Each trained case also checks that no code changed during a burst, preamble edges included, that CTRL[5] and `preamble_o` read back the mode, and that training ended within 2,048 word clocks. A training that ends without the fail flag must also report the same step setting in TRAINED and on `dsk_step_o`, and that setting must hold a largest step of at most 10 ps and a range of at least 440 ps in the file's tables (or, where no setting does, be the setting of most range within 10 ps). This is setting 2 on the tt file, 0 on the slow trial file and 3 on the fast trial file. The skew sets run on all three timing files, and the other cases on the tt file only. The cases are listed below.

| Case | Skews (ps, bit 0 first) | Expected |
|---|---|---|
| zero | all 0 | trains, centred |
| late_one | +150, 7 × -150 | trains, centred |
| early_one | -150, 7 × +150 | trains, centred |
| four_four | 4 × +150, 4 × -150 | trains, centred |
| alternating | ±150 | trains, centred |
| mixed_a | -120, 120, -150, -30, 0, -75, -30, 75 | trains, centred |
| mixed_b | 30, -75, 75, -150, -120, 150, -120, 30 | trains, centred |
| beyond_range | +400, -400, 6 × 0 | fail flag and error code |
| no_strobe | no DQS at all | fail flag, GateNoStrobe |
| full_ui_late | +500, 7 × 0 | fail flag and error code |
| phase_0 to phase_7000 | DRAM phase 0 to 7 ns in 1 ns steps, and 1.79 and 1.81 ns, where the first rck at mid codes falls 10 ps before and after a word-clock edge; all 0 at 0, 2, 4 and 6 ns, four_four at the others | trains, centred; a read pair at 3 idle word clocks unflagged, error-free and compared whole, at 2 flagged |
| top_slot | all 0 | after training, one checked read with override gate slot 31 and the DRAM 30 word clocks later compares one whole burst without error |
| late_gate | all 0, phase 2 ns (first rck 0.2 ns into its slot) | after training, a checked read at the trained codes is error-free and compares one whole burst, and one with the override gate slot one later reads errors |
| first_burst | all 0 | the gate step's burst, the first after reset, delivers both its words and training ends centred; after a second reset the first read at the trained codes compares one whole burst without error |
| step_override | all 0 | after training, an override step setting other than the trained one reaches `dsk_step_o` and OVR_STROBE, TRAINED keeps the trained one, and a checked read at the trained codes through the override is error-free |
| step_width16 to step_width36 | all 0, on the six trial files of the limits, static mode only | trains, centred, narrowest window as designed and setting 0, 1, 1, 2, 2 and 3 picked |

The bench results below come from `benches/logic/run.py --dir` (the command of `make logic`) on commit 790382f, on the capture model. The whole bench, with the reset test, took 71.3 CPU seconds and ran 82 cases with no failed check of 634. On commit 3a55676, with the lent width and the centre rounding of section 5.3, the same command again found no failed check of 634 (66.8 CPU seconds), and the worst centring error stayed 7.8 ps. On commit 385ede9, before the placement changes of commit fa71cd6, the same command found no failure in 82 cases (74.0 CPU seconds, worst training 1,480 word clocks, worst centring 7.8 ps), and with the deskew step of section 5.3 as it stands it again found none (a copy of the RTL of commit fa71cd6 that differs in comments only, 86.6 CPU seconds, worst training 1,480 word clocks, worst centring 8.2 ps). The cut windows of the tt file's ±150 ps sets moved one code, from 2.1 to 2.5 ps late to 6.0 to 6.5 ps early, because that file's step is even. On commit f8622dc, with the step pick but before the lead burst and the hidden-edge search of section 5.3, the same command found 34 failed checks of 634 (56.3 CPU seconds), and on its parent a344a96, before the pick, 8 of 506 in 74 cases (48.1 CPU seconds). The dcd and step ranges cover the trainings that ended without the fail flag.

| Figure | tt, static | tt, toggling | Slow trial, static | Slow trial, toggling | Fast trial, static | Fast trial, toggling |
|---|---|---|---|---|---|---|
| Cases | 30 | 24 | 7 | 7 | 7 | 7 |
| Failed checks | 0 | 0 | 0 | 0 | 0 | 0 |
| Failed checks on f8622dc | 0 | 0 | 6 | 0 | 14 | 14 |
| Failed checks before the pick | 1 | 0 | 1 | 6 | 0 | 0 |
| Narrowest window (quarter starve codes) | 27 to 30 | 31 to 33 | 4 to 8 | 8 to 10 | 12 to 16 | 12 to 16 |
| Step setting | 2 | 2 | 0 | 0 | 3 (picked 0) | 3 (picked 0) |
| Worst training (word clocks) | 1,403 | 1,425 | 1,455 | 1,480 | 1,393 | 1,388 |
| Worst centring error | 7.8 ps | 4.0 ps | 2.3 ps | 5.8 ps | 3.2 ps | 6.3 ps |
| dcd codes trained | 4 to 7 | 5 to 7 | 5 to 7 | 4 to 5 | 6 to 7 | 4 to 6 |

The six cases on the limits each picked their designed setting (widths 16, 20, 24, 28, 32 and 36). The tt windows in the toggling mode reach 33, one below the limit of setting 3.

On the slow trial file every case trains in setting 0 (7.5 ps step, 475 ps range). In the static mode the six skewed sets ended 16.3 to 31.9 ps off on commit f8622dc, with bits of equal skew 2 and 4 codes apart (late_one bits 1 to 7 at codes 49, 51 and 53). Their windows span about 28 fine codes, so with 300 ps of skew every window is cut at code 0 or 63, and the first falling edge, 91 ps early, makes the late edge ragged over about 12 fine codes. With the hidden edge sought walking out (section 5.3), bits of equal skew end on the same code (late_one bits 1 to 7 at 49), and every set is centred within 2.3 ps.

On the fast trial file the pick still takes setting 0 for every case. That file keeps the first lane's fast strobe table, whose steps grow from 15 to 122 ps, so the windows near mid starve span only 12 to 16 quarter starve codes, and a 370 ps window covers setting 0's 186 ps of range. The main sweep's lead burst finds that window at both ends, and every case trains in setting 3, where on commit f8622dc every case ended with DeskewWide (error 8) after 476 to 498 word clocks. The fast block runs' file (`tests/cases/timing_fast_blocks.json`, even 38 to 41 ps strobe steps) gives 36 and picks setting 3 directly. Every move to the full step came from the lead burst (read with display statements added to the RTL of commit 790382f, not committed).

The training sweep (`benches/logic/sweep.py`, `make train-sweep`) trains 250 skew sets on one timing file with the toggling preamble: every bit at one common offset from -150 to +150 ps in 3 ps steps, the model bench's other sets, 30 fixed-seed random sets, and 108 bytes of two groups. The two-group bytes take the patterns one_late, one_early, four_four and alternating, with 286, 292 and 298 ps between the groups and every common offset in 1 ps steps that keeps both groups within 150 ps. The sweep ran on three fast files. `timing_fast_blocks.json` and `timing_fast_steps.json` are made from model bench block runs. `timing_fast_edges.json` is written by `benches/logic/edge_tables.py` from a strobe code block run at fast (`.venv/bin/python -m model.blocks --corner fast --only strobe_codes --extracted build/extracted/rx_preamp.spice`, extracted preamp). Its strobe tables follow the rising edge of `clk` for the rising strobe edge (`xslice_r`) and of `clkb` for the falling one (`xslice_f`), at half the supply, and keep the blocks file's delay at mid codes and its other tables. Its starve steps at dcd 4 alternate with the code's parity between 34.7 and 43.5 ps, where the crossings of the blocks file step 38.1 to 40.9 ps.

The results with the placement of section 5.3 as it stands are given below (commit fa71cd6, run on a copy of its RTL that differs in comments only, `--jobs 1` to `3`, capture model). A set misses if it ends with the fail flag, not done, or more than 10 ps from the centre of its whole-burst window. No set ended with the fail flag, and every training ended within 2,048 word clocks. The tt, slow and fast block files are the timing files of the model bench's block runs on the circuits of commit b5b6fc2 (`benches/lane.py --mode model --preamble toggle --corner C --no-check`, extracted preamp), of which the tt file is committed as `tests/cases/timing_tt_blocks.json`.

| File | Eye shift (ps) | Missed sets of 250 | Worst centring (ps) | Worst training (word clocks) |
|---|---|---|---|---|
| tt block file | 0, +7, -7, +15, -15 | 0, 0, 0, 0, 0 | 9.6, 9.3, 9.5, 9.6, 9.2 | 1,356 to 1,473 |
| slow block file | 0, +7, -7, +15, -15 | 12, 17, 13, 21, 9 | 10.9, 10.8, 10.9, 10.8, 10.7 | 704 to 984 |
| fast block file | 0, +7, -7, +15, -15 | 0, 0, 0, 0, 0 | 8.6, 8.8, 8.5, 8.2, 9.0 | 1,401 to 1,518 |
| `timing_fast_blocks.json` | 0, +7, -7, +15, -15 | 0, 0, 0, 0, 0 | 8.2, 8.4, 8.1, 8.3, 8.2 | 1,523 to 1,558 |
| `timing_fast_steps.json` | 0, +7, -7, +15, -15 | 2, 4, 3, 6, 0 | 10.1, 11.0, 10.1, 11.4, 10.0 | 1,411 to 1,553 |
| `timing_fast_edges.json` | 0, +7, -7, +15, -15 | 0, 0, 0, 0, 0 | 8.6, 8.7, 8.5, 8.3, 8.3 | 1,538 to 1,563 |

Every set at slow trains in setting 1, whose largest step there is 11.5 ps (section 5.2), and its 72 misses end 10.0 to 10.9 ps off. The misses on `timing_fast_steps.json`, the first stepped deskew, whose full step jumps to 8.4 to 9.2 ps at five codes between steps of 7.0 to 8.0 ps, end 10.1 to 11.4 ps off. Of them, `draw23` at +7 ps (read on the RTL before whole windows lent first, which ended it at the same 11.0 ps) and `drawn_a` and `draw19` at +15 ps were read code by code: each is a window cut at code 0 whose visible high edge lies 0.96 to 0.99 codes inside its true place, so that the half code rounded down leaves it more than a code early. The other twelve were not read. The present deskew's fast file steps evenly from 7.0 to 8.1 ps. Before the changes of section 5.3 to the starve move, the rounding of windows cut at code 0 and the lending of widths (commit b5b6fc2), the tt block file missed 2, 1, 1, 2 and 1 sets at eye shifts 0, +7, -7, +15 and -15 ps, 7 of 1,250 trainings 10.1 to 10.6 ps off, and the slow block file 12 at eye shift 0, as now, and the three committed fast files missed 7 of their 3,750 trainings, 10.1 to 10.8 ps off, on commit 385ede9 (`draw19` on the blocks file, four_four and alternating at 286 ps and -150 or -143 ps, `draw7` and `draw20` on the steps file). On commit 3bc8027, before the reach by the other end's edges and the placement at the range end (section 5.3), the 108 two-group sets at eye shift 0 ended with DeskewShift (error 9) in 18 sets on the blocks file, 24 on the edge file and none on the steps file.

### 6.2 Reset Test and Checks

The reset test (`benches/logic/tb_reset.sv`) holds reset for four word clocks, releases it, and reads every output and all 32 register addresses during and after reset. It found no unknown output, `preamble_o` and `dsk_step_o` included (logic bench on commit 790382f).

The checks in `tests/test_logic_rtl.py` run on the module list of `benches/logic/train.py`, which must name every file in `rtl/`. Verilator (`verilator --lint-only -Wall`) reports no warning. Yosys reads the RTL with `read_slang`, synthesises it and fails on any latch or logic loop, since `read_slang` turns an incomplete `always_comb` into a loop. It gives 33,766 generic cells and 4,003 flops, 1,024 of them the FIFO's storage and one on the falling edge of the word clock, and no latch (`make synth` on commit 790382f). On commit 385ede9 `make synth` gives 37,547 generic cells. Commit f8622dc gave 32,598 cells and 3,987 flops, and its parent a344a96 30,883 cells and 3,781 flops. Each step keeps its per-bit registers in packed arrays of its own, and where a row of such an array is changed bit by bit it goes through a local copy, because Icarus 13 takes no second variable index into a packed array. The trainer (`benches/logic/train.py`) trains a list of skew cases on any timing file, one Icarus run a case, in 1 to 2 CPU seconds a case.

### 6.3 Limits

The coarse step converts extension steps to starve codes with a fixed ratio of four deskew codes a starve code. Where starve steps are uneven or the deskew step differs (7.2 ps at fast, 18.4 ps at slow), the trained starve code can sit one code off, and the one-code move of section 5.3 corrects it only by a strobe shift measured at a window edge.

Training centres each bit on the window of the whole burst, because the first bits of a burst are data too. The first falling edge of the first lane comes 49 to 53 ps early at typical, so that window, and with it the trained point, lies about 25 ps from the centre of the settled eye. Measured against the settled eye (the worse of the rising and falling edge), the timing file that `model/timing.py` makes from the block test input `tests/cases/blocks_first_lane.json` gave 22 to 30 ps over seven skew sets, from the model, in a run made before the final starve move took the confirmed strobe shift.

Each edge code is probed five more times. An edge code whose only failing sample is the first falling edge reads right about half the time, so it passes the sweep and all five probes about one time in 64, and its bit ends one code from bits of equal skew. In setting 0 at slow a code is 7.5 ps, so a bit whose centre lies between two codes can then end just over 10 ps off. Commit c9d3606, which looked for a wide window with a separate sweep of two bursts ahead of the main sweep, ran the same bench with one failed check for this reason (slow trial file, toggling mode, early_one, bit 3 one code late at 11.8 ps). The bench draws its samples from a fixed seed, so a change that adds or removes a burst can move such a miss from one case to another.

No bench case reaches the move to the full step after a whole finer sweep, which only a chance failure of the lead burst leaves to that point.

## 7 Implementation

### 7.1 Constraints

The constraints (`flow/rd_logic.sdc`) are listed below. Both clocks are ideal until the clock tree is built and propagated after it, and every cell and net carries a 5% derate, early and late.

| Item | Constraint | Reason |
|---|---|---|
| `wclk` on `clk_i` | 8 ns, declared first | The platform takes its synthesis period from the first clock |
| `rck` on `rck_i` | 4 ns, a clock of its own | The demux divider that makes it lies outside the logic |
| `q_i` | 3.5 ns input delay, maximum and minimum, from `rck` at its port | 0.5 ns setup and 3.5 ns hold of the demux words |
| `read_i`, `reg_*_i` | 2.0 ns maximum and 0.5 ns minimum input delay from `wclk` | Controller side |
| Outputs | 2.0 ns maximum and 0 ns minimum output delay to `wclk`, 10 fF (`gate_en_o` 0 ns) | Controller and lane side |
| `gate_en_o` from its two registers | 1.0 ns maximum delay from their clock pins, clock latency ignored | The gate latches it on the strobe, so its bound comes from the static mode's 1.72 ns opening margin at slow (section 4.3), and the output delay would leave the falling-edge launch only 2 ns less the clock latency |
| `rst_ni` | 8 ns maximum delay, clock latency ignored, no hold check | Asserted at once, released through `reset_sync` |
| Gray write pointer into `sync_2ff` | 4 ns maximum delay from any `rck` register, clock latency ignored | One rck period; the pointer's top bit may merge with the binary count's |
| FIFO memory to `wclk` registers | 8 ns maximum delay, clock latency ignored | One wclk period; an entry is read two wclk edges after its pointer crossed |
| `wclk` to `rck` registers | 4 ns maximum delay, clock latency ignored | The write reset and the synchronised reset, released while the gate is closed |
| Toggling-mode gate enable (`u_burst.gate_early_q`) | Falling edge of `wclk`, no exception | Its input paths are half-cycle paths |
| Between the clocks | No hold check | Every crossing is bounded by a maximum delay |

### 7.2 Flow

`flow/run.py` (`make flow`, and the `flow` bench of the sign-off run) runs the stock OpenROAD flow under `$FLOW_HOME` on `rd_logic`, from synthesis through floorplan, placement, clock tree, global and detailed routing to the final report, with two threads. It reads the slack of each corner, the routing and antenna violations, and the layout's size from the flow's reports, and fails on any report that is missing or cannot be read. The settings that differ from the platform's are listed below (`flow/config.mk`).

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | Yosys's own reader stops on `rd_pkg.sv` |
| `ABC_AREA` | 1 | Synthesis in half the time, with timing met |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 55%, 0.65 | Global routing then leaves every layer without overflow |
| `CORNERS` | slow fast | Repair at both corners in one run |
| `HOLD_SLACK_MARGIN` | 0.05 ns | Repair leaves some hold slack at both corners |
| `SETUP_SLACK_MARGIN` | 0.15 ns | Repair leaves setup slack on the combinational register read (`reg_addr_i` to `reg_rdata_o`), which missed by 0.026 ns at slow with 0.05 ns |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 µm | The kit's fanout limit of eight binds the clock tree too |
| `MAKE_TRACKS` | 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5 | The platform's tracks miss the cells' grid |
| `FASTROUTE_TCL` | layer adjustment 0.9, 0.5, 0 and 0 on Metal2 to Metal5 | Metal2 is left to pin access, so the first detailed routing pass leaves about 5,800 violations against 15,300, and Metal4 keeps its whole capacity for the vertical routes, which took long detours and failed setup when it was cut too |
| Pin access | one access point a pin, before global routing, reused by detailed routing | At the default, pin access alone took over ten CPU minutes |
| `PRE_DETAIL_ROUTE_TCL` | the stock first pass, then repair passes over the regions with violations only, to no violation | The stock schedule rips up and reroutes every net three times, about ten CPU minutes a pass at the stock adjustment |
| `FILL_CELLS` | sg13g2_fill_1 and sg13g2_fill_2 | The kit's decap cells stay out of the fill |
| `PWR_NETS_VOLTAGES` | none | No IR-drop analysis |
| `POST_FINAL_REPORT_TCL` | worst slack of each path group at each corner | The flow's own reports give the worst over both corners only |

The flow's results are given below, from `.venv/bin/python flow/run.py` on commit 526cf82, with two threads, outside sign-off and without the plot. Slacks are after extraction, with propagated clocks and the 5% derate.

| Figure | Value |
|---|---|
| Setup slack, slow | 0.151 ns (the `gate_en_o` bound; 0.319 ns on the word clock) |
| Hold slack, slow | 0.251 ns |
| Setup slack, fast | 0.417 ns |
| Hold slack, fast | 0.094 ns |
| Routing violations | 0 |
| Antenna violations | 0 |
| Cells, fill excluded | 39,760 |
| Cell area | 0.535 mm² |
| Core area | 0.983 mm² |
| Utilisation | 54.4% |
| Clock skew, setup and hold | 0.251 and 0.454 ns |
| CPU | 40.2 CPU minutes (`flow_cpu_seconds` 2412), on a machine loaded by other simulations |

The same command on commit 25b33ae with the setup margin of 0.15 ns (run folder outside the build tree, no plot) gave setup and hold slack of 0.199 and 0.226 ns at slow and 0.440 and 0.088 ns at fast, no routing or antenna violation, and 45,159 cells in 1,773 CPU seconds (17 minutes of wall time beside other runs), with a core of 1.139 mm² at 52.5% utilisation. The flow bench of the CI run of commit 25b33ae, with the setup margin of 0.05 ns, missed setup at slow by 0.026 ns on the register read path from `reg_addr_i[0]` to `reg_rdata_o[3]` (4.03 ns against the 4 ns that the 2 ns input and output delays leave). The same command on commit 385ede9 (run folder outside the build tree, no plot) gave setup and hold slack of 0.056 and 0.252 ns at slow and 0.425 and 0.100 ns at fast, no routing or antenna violation, and 45,839 cells in 1,508 CPU seconds, with a core of 1.696 mm² at 36.0% utilisation. The same command on commit 601172a, before the deskew step's sweeps two starve codes away and with `--plot doc/plots/flow_layout.png`, gave 0.185, 0.259, 0.427 and 0.109 ns with 36,763 cells in 18.1 CPU minutes (10.6 minutes of wall time), and its routed logic is the plot. The first pass of detailed routing leaves 6,016 violations, and repair passes over those regions remove them in seven more passes. Three diodes inserted for antenna violations after routing then cost an incremental routing run, whose first pass leaves 29 violations and whose second none. The same command on commit fb26faa, with the falling-edge gate enable under the generic output delay, missed setup at slow by 0.130 ns on `gate_en_o` (section 7.1). The last run before the toggling mode, on commit 3a2853f, gave 0.139, 0.243, 0.394 and 0.100 ns in 896 CPU s. Before the present settings the flow took 62.8 CPU minutes (the flow bench of a sign-off run on commit 70060c2), against the plan's 20. The flow's `make lvs` fails as installed and is not used.
