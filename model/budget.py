# ------------------------------------------------------------------------
# budget.py: timing budget of the UI from a block file
# ------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import eye, measure, stimulus  # noqa: E402


class BudgetError(RuntimeError):
    pass


def terms(blocks, starve, dcd, deskew, step, preamble):
    """Closure of the UI in ps, term by term, for the zero-skew byte at the codes. Each eye term is
    what it adds to the closure of the terms before it, so their order matters. The
    rest of the UI is the placement of the sampling point and the two 1e-12 margins."""
    checked = eye.at_step(eye.check_blocks(blocks), step)
    ui_ps = checked["ui_ps"]
    found = eye.cached_transitions(checked)
    first = int(np.flatnonzero(found.first)[0])
    rise = found.rise

    # crossing parts as in eye.slicer_crossings_ps()
    skew = np.where(rise, checked["data_rise_ps"][deskew], checked["data_fall_ps"][deskew]) \
        - eye.mean_delay_ps(checked, deskew)
    run_rise, run_fall, first_rise = eye.memory_at(checked, deskew)
    runs = np.where(rise, run_rise[found.run - 1], run_fall[found.run - 1])
    first_runs = np.where(found.first, first_rise, runs)
    offset = np.where(rise, 1.0, -1.0) * checked["slicer_offset_mv"] / checked["slope_mv_per_ps"]
    isi = found.isi_ps
    x = isi + skew + first_runs + offset
    late, early = eye.crosstalk_ps(found, eye.WORST)
    sigma = eye.Q_BER * eye.crossing_sigma_ps(found)
    half = eye.aperture_ps(checked) / 2

    # Until its own term the first rise after the idle takes a settled rise's run term.
    closures = [("isi", _closure(isi, ui_ps, first, 0.0, 0.0)),
                ("data_path", _closure(isi + skew + runs, ui_ps, first, 0.0, 0.0)),
                ("first_rise", _closure(isi + skew + first_runs, ui_ps, first, 0.0, 0.0)),
                ("slicer_offset", _closure(x, ui_ps, first, 0.0, 0.0)),
                ("crosstalk", _closure(x, ui_ps, first, late, -early)),
                ("jitter_noise", _closure(x, ui_ps, first, late + sigma, sigma - early)),
                ("aperture", _closure(x, ui_ps, first, late + sigma + half, sigma + half - early))]

    figures, before = {}, 0.0
    for name, closure in closures:
        figures[f"{name}_ps"] = closure - before
        before = closure
    figures["eye_after_aperture_ps"] = ui_ps - before
    figures["eye_lane_alignment_ps"] = ui_ps - _closure(x, ui_ps, first, found.xtalk_lane_ps, -found.xtalk_lane_ps)

    margins = eye.margins(blocks, [0.0] * 8, starve, dcd, [deskew] * 8, preamble, step=step)
    bit = margins["bits"][0]
    settled = (margins["settled_early_ui"] * ui_ps, margins["settled_late_ui"] * ui_ps)
    every = (margins["margin_early_ui"] * ui_ps, margins["margin_late_ui"] * ui_ps)
    figures["first_cycles_ps"] = (settled[0] - every[0]) + (settled[1] - every[1])
    figures["placement_ps"] = figures["eye_after_aperture_ps"] - settled[0] - settled[1]
    figures["margin_early_ps"] = every[0]
    figures["margin_late_ps"] = every[1]
    for edge in ("rise", "fall"):
        early_edge, late_edge = bit["eye_ps"][edge]
        figures[f"position_{edge}_from_centre_ps"] = bit[f"position_{edge}_ps"] - (early_edge + late_edge) / 2
    mean = eye.mean_delay_ps(checked, slice(None))
    figures["deskew_largest_step_ps"] = float(np.max(np.abs(np.diff(mean))))
    figures["jitter_ps_rms"] = eye.JITTER_PS_RMS
    figures["noise_mv_rms"] = eye.NOISE_MV_RMS
    figures["ui_ps"] = ui_ps
    return figures


def inner_eye(t, v, bits, ui, first_bit_time, search_ps):
    """(height, middle) of the best inner eye of v, in the units of v: the lowest '1' sample less the
    highest '0' sample, and the level halfway between them, at the offset measure.eye_height() picks."""
    height, offset = measure.eye_height(t, v, bits, ui, first_bit_time, search_ps)
    bits = np.asarray(bits)
    samples = np.interp(first_bit_time + (np.arange(bits.size) + 0.5) * ui + offset, t, v)
    return height, float((samples[bits == 1].min() + samples[bits == 0].max()) / 2)


def pad_dc_middle_mv(corner):
    """Middle of the settled '1' and '0' levels at the DQ pad above VREF (mV), from the channel model."""
    pulses = eye.pad_pulses(eye.odt_ohm(corner), eye.vddq_v(corner), stimulus.UI * 1e12)
    high = float(np.mean(eye.superpose(pulses[0], np.ones(127), stimulus.UI * 1e12, True)))
    return high / 2 - eye.vref_mv(corner)


def pad_eye_mv(corner, count=128):
    """(height, middle above VREF) in mV of the inner eye at the DQ pad from the channel model, for
    the lane's PRBS7 burst with both aggressors at the lane's phases, no noise."""
    bits = np.array(stimulus.prbs7(count))
    aggressors = [np.array(stimulus.aggressor_bits(count, phase)) for phase in stimulus.PHASES]
    ui_ps = stimulus.UI * 1e12
    zeros, tail = np.zeros(eye.LEAD_BITS, dtype=int), np.zeros(eye.TAIL_BITS, dtype=int)
    pad = eye.pad_waveform({"corner": corner, "ui_ps": ui_ps}, np.concatenate([zeros, bits, tail]),
                           [np.concatenate([zeros, other, tail]) for other in aggressors], periodic=False)
    t_s = (np.arange(pad.size) * eye.DT_PS - eye.LEAD_BITS * ui_ps) * 1e-12
    return inner_eye(t_s, pad - eye.vref_mv(corner), bits, stimulus.UI, 0.0, eye.SEARCH_PS)


def _closure(x, ui_ps, first, early_guard, late_guard):
    """UI less the eye width of crossings x with guards on their early and late sides."""
    return ui_ps - measure.eye_envelope(x, ui_ps, early_guard, late_guard, first=first)["width"]


TERM_NAMES = ("isi", "data_path", "first_rise", "slicer_offset", "crosstalk", "jitter_noise", "aperture",
              "first_cycles", "placement", "margin_early", "margin_late")


def parse_codes(text):
    words = text.split(",")
    if len(words) != 4 or not all(word.strip().isdigit() for word in words):
        raise BudgetError(f"--codes takes starve,dcd,deskew,step as four whole numbers, not '{text}'")
    return [int(word) for word in words]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Closure of the UI term by term from a block file")
    parser.add_argument("blocks", nargs="?", help="block file (blocks.json of a block or model run)")
    parser.add_argument("--codes", help="starve,dcd,deskew,step")
    parser.add_argument("--preamble", choices=stimulus.PREAMBLES, default="toggle")
    parser.add_argument("--pad", metavar="CORNER", help="print only the model's inner eye at the DQ pad at CORNER")
    args = parser.parse_args(argv)
    if args.pad:
        height, middle = pad_eye_mv(args.pad)
        print(f"corner = {args.pad}")
        print(f"pad_eye_mv = {height:.6g}")
        print(f"pad_eye_middle_above_vref_mv = {middle:.6g}")
        print(f"pad_dc_middle_above_vref_mv = {pad_dc_middle_mv(args.pad):.6g}")
        return
    if not args.blocks or not args.codes:
        raise BudgetError("give a block file and --codes, or --pad CORNER")
    starve, dcd, deskew, step = parse_codes(args.codes)
    blocks = eye.load_blocks(args.blocks)
    figures = terms(blocks, starve, dcd, deskew, step, args.preamble)
    height, middle = pad_eye_mv(blocks["corner"])
    figures["pad_eye_mv"] = height
    figures["pad_eye_middle_above_vref_mv"] = middle
    figures["pad_dc_middle_above_vref_mv"] = pad_dc_middle_mv(blocks["corner"])
    print(f"corner = {blocks['corner']}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    total = sum(figures[f"{name}_ps"] for name in TERM_NAMES)
    print(f"sum_of_terms_ps = {total:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BudgetError, eye.EyeError, eye.BlockFileError, measure.MeasureError) as error:
        sys.exit(f"budget: {error}")
