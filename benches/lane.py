#!/usr/bin/env python3
# ------------------------------------------------------------------------
# lane.py: model and transistor lane at one corner
# ------------------------------------------------------------------------

import argparse
import concurrent.futures
import json
import os
import random
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.logic import checks  # noqa: E402
from benches.logic import train as trainer  # noqa: E402
from model import blocks as runs  # noqa: E402
from model import capture, channel, drift, eye, measure, plots, spice, stimulus, timing  # noqa: E402

UI          = stimulus.UI
TCK         = stimulus.TCK
PS          = 1e-12
BITS        = 128
GATE_OPEN   = runs.BIAS_SETTLE + 0.5e-9
BURST_START = runs.BIAS_SETTLE + 3e-9
LOGIC_RES   = 1e3
SKEW_PS     = 150.0
SEED        = 7
RANDOM_SETS = 4
COMMON_PS   = [-24.0 - 3.0 * step for step in range(21)]
# Two sets of an even draw of 30 within 150 ps, which trained to 0.2434 and 0.2496 UI before the
# trained point at slow with the 19 ps deskew step (model bench at slow on commit fcff56e), bit 0 first
DRAWN_SETS  = [("drawn_a", [20.7, -101.8, 109.6, -97.4, 8.9, 42.0, 57.9, -125.2]),
               ("drawn_b", [-4.5, -17.8, 92.9, 67.1, -6.5, -99.9, 33.4, 123.2])]
CENTRE_PS   = 10.0
FIRST       = 4
ASSUMPTIONS = ("jitter_ps_rms", "noise_mv_rms", "ber")

STARVE_MID  = runs.STARVE_MID
DCD_MID     = runs.DCD_MID
DESKEW_MID  = runs.DESKEW_MID
STEP_MID    = runs.STEP_MID


class LaneError(RuntimeError):
    pass


# ------------------------------------------------------------------------
# Training cases
# ------------------------------------------------------------------------

def skew_cases():
    """The skew sets of the training review: one bit against seven both ways, four and four,
    alternating, all zero, fixed-seed random sets within 150 ps, bytes with every bit at one
    common offset in 3 ps steps over 60 ps, more than a starve step at every corner, so that some
    byte's windows fall at each place within a step against the ends of the deskew range, and two
    drawn sets whose windows fall badly against the deskew step at slow."""
    cases = [("one_late", [SKEW_PS] + [-SKEW_PS] * 7),
             ("one_early", [-SKEW_PS] + [SKEW_PS] * 7),
             ("four_four", [SKEW_PS] * 4 + [-SKEW_PS] * 4),
             ("alternating", [SKEW_PS if bit % 2 == 0 else -SKEW_PS for bit in range(8)]),
             ("zero", [0.0] * 8)]
    generator = random.Random(SEED)
    for number in range(RANDOM_SETS):
        cases.append((f"random{number}", [round(generator.uniform(-SKEW_PS, SKEW_PS), 1) for _ in range(8)]))
    cases += [(f"common_m{-offset:.0f}", [offset] * 8) for offset in COMMON_PS]
    cases += [(name, list(skews)) for name, skews in DRAWN_SETS]
    return cases


def centring_errors(timing_file, case, preamble):
    """Distance of each bit's trained data delay from the centre of its whole-burst window, the
    span of data delay over which every bit of a burst, first strobe cycles included, lies in the
    eye. This is the rule the logic centres on and the logic bench judges by."""
    errors = checks.centring_errors_ps(timing_file, case["skews_ps"], case["starve"], case["dcd"], case["deskew"], case["step"],
                                       preamble)
    return [abs(error) for error in errors]


def model_figures(blocks, timing_file, results, preamble):
    """Margins at every case's trained codes and the training rows in one read preamble mode, worst
    over the cases. The margins take every bit of the burst; the settled cycles and the first four
    come apart too."""
    figures = {}
    worst = {key: np.inf for key in ("margin_early_ui", "margin_late_ui", "settled_early_ui", "settled_late_ui",
                                     "first_four_early_ui", "first_four_late_ui")}
    failed, clocks, centring = 0, 0, 0.0
    assumptions = {}
    for case in results["cases"]:
        name = case["name"]
        clocks = max(clocks, case["word_clocks"])
        errors = centring_errors(timing_file, case, preamble)
        centring = max(centring, max(errors))
        bad = case["fail"] or not case["done"] or max(errors) > CENTRE_PS
        failed += bad
        found = eye.margins(blocks, case["skews_ps"], case["starve"], case["dcd"], case["deskew"], preamble,
                            step=case["step"])
        for key in worst:
            worst[key] = min(worst[key], found[key])
        assumptions = {key: found[key] for key in ASSUMPTIONS}
        figures[f"case_{name}_margin_early_ui"] = found["margin_early_ui"]
        figures[f"case_{name}_margin_late_ui"] = found["margin_late_ui"]
        figures[f"case_{name}_word_clocks"] = case["word_clocks"]
        figures[f"case_{name}_step"] = case["step"]
        figures[f"case_{name}_centring_error_ps"] = max(errors)
        figures[f"case_{name}_failed"] = int(bad)
    figures.update(worst)
    dcd = [case["dcd"] for case in results["cases"]]
    figures["training_dcd_min"] = min(dcd)
    figures["training_dcd_max"] = max(dcd)
    steps = [case["step"] for case in results["cases"]]
    figures["training_step_min"] = min(steps)
    figures["training_step_max"] = max(steps)
    figures["training_word_clocks"] = clocks
    figures["training_failed_cases"] = failed
    figures["training_centring_error_ps"] = centring
    figures.update(assumptions)
    return figures


def memory_check(spread, measured, code, step):
    """The memory terms spread between the block runs' data codes against a data run at the code."""
    before, after = eye.memory_at(eye.at_step(spread, step), code), eye.memory_at(eye.at_step(measured, step), code)
    runs_error = max(float(np.max(np.abs(before[index] - after[index]))) for index in (0, 1))
    return {"data_check_run_error_ps": runs_error, "data_check_first_rise_error_ps": abs(before[2] - after[2])}


# ------------------------------------------------------------------------
# Transistor lane
# ------------------------------------------------------------------------

# Run control
# Trapezoidal integration at trtol 1 and a 10 ps largest step, as the block runs (make converge).
# The seven other bits' clock loads are one instance with m=7, which at trtol 1 agrees with seven
# instances within 0.6 ps (lane bench at typical, schematic).
LANE_CONTROL = ("trap", 1, 10e-12)


def sources(values):
    """Supplies ramped from zero, VREF through its source resistance, power-down held low."""
    vdd = values["vdd"]
    text = [runs.supply(name, vdd) for name in ("vdd_dq", "vdd_dqs", "vdd_bias", "vdd_load")]
    text += [runs.reference(values), runs.logic_level("pd", False, vdd), f"vvddq vddq 0 {values['vddq']}\n"]
    return "".join(text)


def fixture(values, channel_path):
    return (sources(values) + f'.include "{channel_path}"\n'
            + "xchan_dq tx_dq dq_pad tx_agg1 agg1_far tx_agg2 agg2_far channel\n"
            "ragg1 agg1_far 0 60\nragg2 agg2_far 0 60\n"
            "xchan_dqs tx_dqs_t dqs_pad_t tx_dqs_c dqs_pad_c quiet_near quiet_far channel\n"
            "rquiet_near quiet_near 0 40\nrquiet_far quiet_far 0 40\n"
            "xlane dq_pad dqs_pad_t dqs_pad_c vref gate_en tgl starve3 starve2 starve1 starve0 dcd2 dcd1 dcd0\n"
            "+ code5 code4 code3 code2 code1 code0 step1 step0 pd q7 q6 q5 q4 q3 q2 q1 q0 rck\n"
            "+ vdd_dq vdd_dqs vdd_bias vdd_load 0 lane\n")


def lane_deck(values, codes, preamble, count=BITS):
    vdd = values["vdd"]
    bits = stimulus.prbs7(count)
    level, enable = stimulus.dq_pwl(bits, BURST_START)
    agg1, agg1_en = stimulus.aggressor_pwl(count, BURST_START, stimulus.PHASES[0])
    agg2, agg2_en = stimulus.aggressor_pwl(count, BURST_START, stimulus.PHASES[1])
    dqs_t, dqs_c, dqs_en = stimulus.dqs_pwl(count, BURST_START, preamble=preamble)
    text = [runs.driver("dq", "tx_dq", level, enable),
            runs.driver("agg1", "tx_agg1", agg1, agg1_en),
            runs.driver("agg2", "tx_agg2", agg2, agg2_en),
            runs.driver("dqs_t", "tx_dqs_t", dqs_t, dqs_en),
            runs.driver("dqs_c", "tx_dqs_c", dqs_c, dqs_en)]
    burst_end = BURST_START + (count + 2) * UI + TCK / 2
    gate_close = burst_end + 4e-9
    points = [(0.0, 0.0), (GATE_OPEN - 50e-12, 0.0), (GATE_OPEN + 50e-12, vdd),
              (gate_close - 50e-12, vdd), (gate_close + 50e-12, 0.0)]
    text.append(f"vsrc_gate_en src_gate_en 0 {stimulus.pwl(points)}\nrsrc_gate_en src_gate_en gate_en {LOGIC_RES}\n")
    text.append(runs.logic_level("tgl", preamble == "toggle", vdd))
    text += [runs.static_code("starve", codes["starve"], 4, vdd), runs.static_code("dcd", codes["dcd"], 3, vdd),
             runs.static_code("code", codes["deskew"], 6, vdd), runs.static_code("step", codes["step"], 2, vdd)]
    return "".join(text), gate_close + 2e-9, bits


SUPPLIES = ("vdd_dq", "vdd_dqs", "vdd_bias")
WEIGHTS  = {"vdd_dq": 1.0, "vdd_dqs": 1 / 8, "vdd_bias": 1.0}


# Nodes of each path whose crossings the lane and the block runs both print, in path order
DATA_NODES   = {"pad": ("v(dq_pad)", "v(vref)"), "preamp": ("v(xlane.xdq.dq_pp)", "v(xlane.xdq.dq_pn)"),
                "converter": ("v(xlane.xdq.dq_cm)", "v(xlane.xdq.dq_cmb)"),
                "slicer": ("v(xlane.xdq.dq_d)", "v(xlane.xdq.dq_db)")}
STROBE_NODES = {"pad": ("v(dqs_pad_t)", "v(dqs_pad_c)"), "preamp": ("v(xlane.xdqs.dqs_pp)", "v(xlane.xdqs.dqs_pn)"),
                "converter": ("v(xlane.xdqs.dqs_cm)", "v(xlane.xdqs.dqs_cmb)"), "pins": ("v(xlane.clk)", "v(xlane.clkb)")}
SETTLED_RUN  = runs.NODE_RUNS


def lane_vectors():
    nodes = [name for table in (DATA_NODES, STROBE_NODES) for pair in table.values() for name in pair]
    return ([f"v(q{index})" for index in range(8)] + ["v(rck)", "v(xlane.ib_pre_dq)"]
            + list(dict.fromkeys(nodes))
            + [f"i(v{name})" for name in SUPPLIES] + [f"v({name})" for name in SUPPLIES])


def settled_transitions(bits):
    """Transitions of the burst after a run of SETTLED_RUN or more equal bits, the first one after
    the idle left out, by edge, as indices into measure.sent_transitions()."""
    index, rise = measure.sent_transitions(bits)
    run = np.diff(np.r_[0, index])
    chosen = (run >= SETTLED_RUN) & (np.arange(index.size) > 0)
    return {"rise": np.flatnonzero(chosen & rise), "fall": np.flatnonzero(chosen & ~rise)}


def node_figures(t, waves, bits, lead=0):
    """Mean crossing of each node against the driver edge, for data edges after runs of five or
    more and for the settled strobe cycles, rise and fall apart."""
    figures = {}
    chosen = settled_transitions(bits)
    for node, (positive, negative) in DATA_NODES.items():
        offsets, _ = measure.transition_offsets(t, waves[positive], waves[negative], bits, BURST_START, UI,
                                                runs.LONGEST)
        for edge in measure.EDGES:
            if chosen[edge].size == 0:
                raise LaneError(f"the burst has no {edge} after a run of {SETTLED_RUN}")
            figures[f"data_{node}_{edge}_ps"] = float(np.mean(offsets[chosen[edge]])) / PS
    cycles = len(bits) // 2
    for node, (positive, negative) in STROBE_NODES.items():
        offsets = measure.edge_offsets(t, waves[positive], waves[negative], BURST_START, cycles, UI, runs.LONGEST,
                                       lead)
        for edge in measure.EDGES:
            figures[f"strobe_{node}_{edge}_ps"] = float(np.mean(offsets[edge][FIRST:])) / PS
    return figures


def lane_figures(waves, bits, vdd, preamble):
    count = len(bits)
    t = waves["time"]
    runs.bias_settled(t, waves, ["xlane.ib_pre_dq"], runs.BIAS_SETTLE)
    figures = {}

    qs = [waves[f"v(q{index})"] for index in range(8)]
    words = measure.sample_words(t, waves["v(rck)"], qs, vdd)
    errors, compared = measure.compare_bits(words, bits)
    figures["prbs_errors"] = errors
    figures["bits_compared"] = compared
    figures["words_written"] = len(words)

    preamp = waves["v(xlane.xdq.dq_pp)"] - waves["v(xlane.xdq.dq_pn)"]
    height, offset = measure.eye_height(t, preamp, bits, UI, BURST_START, 600)
    figures["preamp_eye_mv"] = height * 1e3
    figures["preamp_eye_offset_ps"] = offset / PS

    start, stop = BURST_START, BURST_START + count * UI
    currents = [-waves[f"i(v{name})"] for name in SUPPLIES]
    voltages = [waves[f"v({name})"] for name in SUPPLIES]
    energy = measure.energy_per_bit(t, currents, voltages, start, stop, count, [WEIGHTS[name] for name in SUPPLIES])
    figures["energy_pj_per_bit"] = energy * 1e12
    for name, current, voltage in zip(SUPPLIES, currents, voltages):
        part = measure.energy_per_bit(t, [current], [voltage], start, stop, count, [WEIGHTS[name]])
        figures[f"energy_{name}_pj_per_bit"] = part * 1e12

    # strobe edges of the burst at the pads and the clock pins against their driver edges
    cycles = count // 2
    lead = stimulus.lead_cycles(preamble)
    strobe = {}
    for place, positive, negative in (("pads", "v(dqs_pad_t)", "v(dqs_pad_c)"), ("pins", "v(xlane.clk)", "v(xlane.clkb)")):
        offsets = measure.edge_offsets(t, waves[positive], waves[negative], BURST_START, cycles, UI, runs.LONGEST,
                                       lead)
        high = UI + offsets["fall"] - offsets["rise"]
        for edge in measure.EDGES:
            settled = float(np.mean(offsets[edge][FIRST:]))
            figures[f"strobe_{place}_{edge}_settled_ps"] = settled / PS
            for index in range(FIRST):
                figures[f"strobe_{place}_{edge}{index + 1}_shift_ps"] = (offsets[edge][index] - settled) / PS
        for index in range(FIRST):
            figures[f"strobe_high_{place}_first{index + 1}_ps"] = float(high[index]) / PS
        figures[f"strobe_high_{place}_settled_ps"] = float(np.mean(high[FIRST:])) / PS
        strobe[place] = offsets
    high = UI + strobe["pins"]["fall"] - strobe["pins"]["rise"]
    figures["strobe_high_error_ps"] = float(np.max(np.abs(high - TCK / 2))) / PS
    for edge in measure.EDGES:
        # Counted from the burst's first pin edge, because the toggling preamble's edges reach the pins
        # after BURST_START.
        after = BURST_START + strobe["pins"][edge][0] - UI / 4
        times = measure.transition_times(t, waves["v(xlane.clk)"], 0.2 * vdd, 0.8 * vdd, edge, after)
        figures[f"clock_pin_{edge}_20_80_ps"] = float(np.mean(times[FIRST:])) / PS
    figures.update(node_figures(t, waves, bits, lead))

    # eye at the slicer inputs over the whole burst, and the settled strobe edges against its centre
    offsets, rise = measure.transition_offsets(t, waves["v(xlane.xdq.dq_d)"], waves["v(xlane.xdq.dq_db)"], bits,
                                               BURST_START, UI, runs.LONGEST)
    found = measure.eye_envelope(offsets, UI, first=0)
    figures["slicer_eye_width_ps"] = found["width"] / PS
    figures["slicer_eye_centre_ps"] = found["centre"] / PS
    figures["slicer_eye_width_without_first_ps"] = found["width_without_first"] / PS
    figures["slicer_first_rise_ps"] = float(offsets[0] - np.mean(offsets[1:][rise[1:]])) / PS
    for edge in measure.EDGES:
        position = strobe["pins"][edge][FIRST:] - found["centre"]
        figures[f"strobe_position_{edge}_ps"] = float(np.mean(position)) / PS
    return figures


def comparison(blocks, figures, codes, count, preamble):
    found = {}
    bits = stimulus.prbs7(count)
    aggressors = [stimulus.aggressor_bits(count, phase) for phase in stimulus.PHASES]
    model_eye = eye.preamp_eye_mv(blocks, bits, aggressors)
    found["model_preamp_eye_mv"] = model_eye
    found["model_eye_error_pct"] = abs(model_eye - figures["preamp_eye_mv"]) / figures["preamp_eye_mv"] * 100
    position = eye.strobe_position_ps(blocks, codes["starve"], codes["dcd"], codes["deskew"], preamble,
                                      step=codes["step"])
    errors = []
    for edge in measure.EDGES:
        found[f"model_strobe_position_{edge}_ps"] = position[f"{edge}_ps"]
        errors.append(abs(position[f"{edge}_ps"] - figures[f"strobe_position_{edge}_ps"]))
    found["model_phase_error_ps"] = max(errors)
    found["model_slicer_eye_width_ps"] = position["width_ps"]
    found["model_slicer_eye_width_without_first_ps"] = position["width_without_first_ps"]
    found["model_slicer_first_rise_ps"] = position["first_rise_ps"]
    found.update(node_comparison(blocks, figures, codes))
    found["strobe_minus_data_mid_ps"] = float(drift.strobe_minus_data(blocks, STARVE_MID, DCD_MID, DESKEW_MID, STEP_MID))
    return found


def node_comparison(blocks, figures, codes):
    """The block runs' crossing at each node beside the lane's, taken to the lane's codes: the
    slicer inputs by the deskew table's move from mid code, the clock pins by the strobe table's
    move from mid codes. Each path's difference is printed node by node, and between nodes."""
    found = {}
    for edge in measure.EDGES:
        table = blocks[f"data_{edge}_ps"][codes["step"]]
        slicer = table[codes["deskew"]] - table[DESKEW_MID]
        pins = blocks[f"strobe_{edge}_ps"][codes["starve"]][codes["dcd"]] - blocks["strobe_mid_ps"][edge]
        for path, nodes, move in (("data", list(DATA_NODES), slicer), ("strobe", list(STROBE_NODES), pins)):
            model = list(blocks[f"{path}_nodes_ps"][edge])
            model[-1] += move
            before = 0.0
            for node, value in zip(nodes, model):
                lane = figures[f"{path}_{node}_{edge}_ps"]
                found[f"model_{path}_{node}_{edge}_ps"] = value
                found[f"{path}_{node}_{edge}_error_ps"] = value - lane
                found[f"{path}_{node}_{edge}_step_error_ps"] = value - lane - before
                before = value - lane
    slicer = blocks["slicer"]
    for edge in measure.EDGES:
        block = slicer[f"clock_{edge}_20_80_ps"]
        found[f"model_clock_pin_{edge}_20_80_ps"] = block
        found[f"clock_pin_{edge}_20_80_error_pct"] = 100 * (block - figures[f"clock_pin_{edge}_20_80_ps"]) \
            / figures[f"clock_pin_{edge}_20_80_ps"]
    return found


# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------

def options(argv):
    parser = argparse.ArgumentParser(description="Block runs, model and training, then the transistor lane")
    parser.add_argument("--mode", choices=("model", "lane"), default="lane")
    parser.add_argument("--preamble", choices=stimulus.PREAMBLES, required=True,
                        help="read preamble of the DRAM and the divider's mode")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--stand-in", default="", help="blocks taken from benches/behavioural, with commas")
    parser.add_argument("--bits", type=int, default=BITS, help="burst length, a multiple of 16")
    parser.add_argument("--eye-plot", help="PNG of the slicer-input eye beside the model's")
    parser.add_argument("--blocks", help="block file of an earlier run at the same corner, in place of the block runs")
    parser.add_argument("--no-check", action="store_true",
                        help="leave out the check runs at the trained codes (design work on a block file only)")
    parser.add_argument("--extracted", help="extracted preamp netlist (make extract), for runs outside signoff")
    parser.add_argument("--codes", help="starve,dcd,deskew,step for the lane deck in place of training (design work "
                        "on a block file only)")
    return parser.parse_args(argv)


def cpu_seconds():
    """User and system time of this bench and every run it started."""
    own, runs_used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs_used.ru_utime + runs_used.ru_stime


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv):
    args = options(argv)
    if args.bits < 16 or args.bits % 16:
        raise LaneError(f"--bits must be a multiple of 16, not {args.bits}")
    values = spice.corner_values(args.corner)
    folder = Path(args.dir or ROOT / "build" / "runs" / f"{args.mode}_{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    stand_ins = [name for name in args.stand_in.split(",") if name]
    if args.extracted:
        runs.use_extracted(args.extracted)
    print(f"corner = {values['name']}")
    print(f"preamble = {args.preamble}")
    print(f"stand_in_blocks = {len(stand_ins)}")
    print(f"preamp_netlist = {runs.preamp_netlist()}")

    # block runs and the model's timing
    if (args.blocks or args.no_check or args.codes) and os.environ.get("SIGNOFF_CORNER"):
        raise LaneError("--blocks, --no-check and --codes are for design work; under signoff every run is made at the corner")
    if args.codes and args.mode != "lane":
        raise LaneError("--codes runs the lane deck alone, in the lane mode")
    given = parse_codes(args.codes) if args.codes else None
    if given and not args.blocks:
        run_lane(args, values, folder, None, given, stand_ins)
        return
    if args.blocks:
        blocks = eye.load_blocks(args.blocks)
        if blocks["corner"] != values["name"]:
            raise LaneError(f"{args.blocks} holds corner {blocks['corner']}, not {values['name']}")
        print(f"block_file = {args.blocks}")
    else:
        blocks, block_figures = runs.run(args.corner, folder / "blocks", stand_ins)
        runs.write(blocks, folder / "blocks.json")
        show(block_figures)
    timing_file = timing.from_blocks(blocks)
    (folder / "timing.json").write_text(json.dumps(timing_file, indent=1) + "\n")
    print(f"timing_eye_early_ps = {timing_file['eye_ps'][0]:.6g}")
    print(f"timing_eye_late_ps = {timing_file['eye_ps'][1]:.6g}")

    if given:
        run_lane(args, values, folder, blocks, given, stand_ins)
        return

    # training on the model, in both read preamble modes for the model bench
    # The mode given by --preamble prints under the rows' own names and the other under its name
    # as a prefix.
    cases = skew_cases() if args.mode == "model" else [("zero", [0.0] * 8)]
    modes = [args.preamble] + ([mode for mode in stimulus.PREAMBLES if mode != args.preamble] if args.mode == "model" else [])
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    trained = {}
    for mode in modes:
        trained[mode] = trainer.train(timing_file, cases, folder / f"train_{mode}", mode)
        (folder / f"train_{mode}.json").write_text(json.dumps(trained[mode], indent=1) + "\n")
    print(f"training_cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.6g}")

    # check runs at the trained codes of every mode, folded into the blocks before the margins
    # A failed training leaves the logic's fallback codes on its outputs, and the lane runs at those,
    # as the product would; the failure is printed and stands in the training rows of the model bench.
    zero = trained[args.preamble]["cases"][0]
    if not zero["done"]:
        raise LaneError("training on the model did not end for the zero-skew byte, so the lane has no codes")
    pairs = [(case["starve"], case["dcd"]) for results in trained.values() for case in results["cases"]]
    strobes = {}
    for results in trained.values():
        first = results["cases"][0]
        if first["done"]:
            strobes.setdefault((first["deskew"][0], first["step"]), (first["starve"], first["dcd"]))
    deskew_codes = sorted(strobes)

    # The lane deck needs only the zero-skew byte's codes, so it runs beside the check runs.
    lane_run = None
    if args.mode == "lane":
        codes = {"starve": zero["starve"], "dcd": zero["dcd"], "deskew": zero["deskew"][0], "step": zero["step"]}
        lane_run = concurrent.futures.ThreadPoolExecutor(max_workers=1).submit(
            lane_waves, args, values, folder, codes, stand_ins)

    print(f"check_runs = {0 if args.no_check else 1}")
    if not args.no_check:
        blocks_before = eye.check_blocks(blocks)
        figures = runs.run_checks(values, folder / "checks", blocks, pairs, deskew_codes, stand_ins, strobes)
        measured = runs.checked_codes(deskew_codes)
        figures["data_check_runs"] = len(measured)
        for code, step in measured:
            for key, value in memory_check(blocks_before, eye.check_blocks(blocks), code, step).items():
                figures[key] = max(figures.get(key, 0.0), value)
        runs.write(blocks, folder / "blocks_checked.json")
        show(figures)
    for mode in modes:
        found = model_figures(blocks, timing_file, trained[mode], mode)
        if mode != args.preamble:
            found = {f"{mode}_{name}": value for name, value in found.items() if name not in ASSUMPTIONS}
        show(found)
    if args.mode == "model":
        print(f"bench_cpu_seconds = {cpu_seconds():.6g}")
        return

    # transistor lane at the codes trained on the zero-skew byte
    print(f"zero_training_failed = {int(zero['fail'])}")
    print(f"zero_training_error = {zero['error']}")
    lane_figures_at(args, values, blocks, codes, lane_run.result())


def parse_codes(text):
    """{starve, dcd, deskew, step} from 'starve,dcd,deskew,step', each within its code range."""
    words = text.split(",")
    if len(words) != 4 or not all(word.strip().isdigit() for word in words):
        raise LaneError(f"--codes takes starve,dcd,deskew,step as four whole numbers, not '{text}'")
    codes = dict(zip(("starve", "dcd", "deskew", "step"), (int(word) for word in words)))
    for key, top in (("starve", 15), ("dcd", 7), ("deskew", 63), ("step", 3)):
        if codes[key] > top:
            raise LaneError(f"{key} code {codes[key]} is beyond {top}")
    return codes


def run_lane(args, values, folder, blocks, codes, stand_ins):
    """The transistor lane at the codes, its figures and the model's beside them."""
    lane_figures_at(args, values, blocks, codes, lane_waves(args, values, folder, codes, stand_ins))


def lane_waves(args, values, folder, codes, stand_ins):
    """(waves, CPU seconds, stop, bits) of the transistor lane deck at the codes."""
    channel_path = folder / "channel.sp"
    channel_path.write_text(channel.ladder(channel.load()))
    body, stop, bits = lane_deck(values, codes, args.preamble, args.bits)
    waves, seconds = runs.run_deck("lane", fixture(values, channel_path) + body, stop, lane_vectors(), folder,
                                   args.corner, LANE_CONTROL, stand_ins, "lane bench")
    return waves, seconds, stop, bits


def lane_figures_at(args, values, blocks, codes, run):
    """The lane's figures from its run, and the model's beside them."""
    waves, seconds, stop, bits = run
    for key in ("starve", "dcd", "deskew", "step"):
        print(f"code_{key} = {codes[key]}")
    figures = lane_figures(waves, bits, values["vdd"], args.preamble)
    figures["cpu_seconds_per_bit"] = seconds / (stop / UI)
    figures["lane_cpu_seconds"] = seconds
    if blocks:
        figures.update(comparison(blocks, figures, codes, args.bits, args.preamble))
    figures["bench_cpu_seconds"] = cpu_seconds()
    show(figures)
    if args.eye_plot and blocks:
        # every bit of the burst, from the middle of the idle ahead of bit 0 on
        t = waves["time"]
        centre = BURST_START + figures["slicer_eye_centre_ps"] * PS
        inside = (t >= centre - UI) & (t <= centre + (args.bits - 0.5) * UI)
        eye_mv = (waves["v(xlane.xdq.dq_d)"] - waves["v(xlane.xdq.dq_db)"])[inside] * 1e3
        plots.slow_eye(t[inside] / PS, eye_mv, blocks, args.eye_plot, codes["deskew"], codes["step"], centre / PS,
                       figures["slicer_eye_width_ps"])


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (LaneError, runs.BlockError, spice.SpiceError, measure.MeasureError, channel.ChannelError,
            stimulus.StimulusError, eye.EyeError, eye.BlockFileError, capture.TimingError,
            trainer.TrainError) as error:
        sys.exit(f"lane: {error}")
