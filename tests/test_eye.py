# ------------------------------------------------------------------------
# test_eye.py: known-answer checks of the statistical eye
# ------------------------------------------------------------------------

import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, eye, stimulus  # noqa: E402

CASES = ROOT / "tests" / "cases"
UI_PS = 500.0
RAMP_PS = 100.0
SIGMA_PS = eye.JITTER_PS_RMS
IDEAL_MARGIN = (UI_PS / 2 - eye.Q_BER * SIGMA_PS) / UI_PS


# ------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------

@pytest.fixture(autouse=True)
def fresh_cache():
    eye._TRANSITIONS.clear()
    eye.strobe_pads.cache_clear()
    yield
    eye._TRANSITIONS.clear()
    eye.strobe_pads.cache_clear()


@pytest.fixture
def ideal():
    return json.loads((CASES / "blocks_ideal.json").read_text())


def trapezoid(start_ps, height_mv, ramp_ps=RAMP_PS):
    """One bit on the model grid, with linear ramps centred on both of its edges."""
    t = np.arange(eye.FFT_POINTS) * eye.DT_PS
    rise = np.clip((t - start_ps) / ramp_ps + 0.5, 0, 1)
    fall = np.clip((t - start_ps - UI_PS) / ramp_ps + 0.5, 0, 1)
    return height_mv * (rise - fall)


def fake_pulses(main_mv, post_mv=0.0, ramp_ps=RAMP_PS):
    """A stand-in for the channel: a main cursor and one post-cursor, quiet aggressors."""
    start = eye.PULSE_START_PS
    victim = trapezoid(start, main_mv, ramp_ps) + trapezoid(start + UI_PS, post_mv, ramp_ps)
    quiet = np.zeros(eye.FFT_POINTS)

    def pulses(r_odt_ohm, vddq, ui_ps):
        return np.array([victim, quiet, quiet])
    return pulses


def ideal_transitions(checked):
    """Every crossing on its boundary, and an infinite slope, so only jitter is left."""
    bits = np.array(stimulus.prbs7(eye.PRBS_PERIOD))
    boundary = np.flatnonzero(bits != np.roll(bits, 1))
    count = boundary.size + 1
    return eye.Transitions(np.r_[bits[boundary] == 1, True], np.zeros(count), np.full(count, np.inf),
                           np.full(count, eye.RUNS), {"rise": 0.0, "fall": 0.0}, np.arange(count) == count - 1)


def aligned_pads(checked, preamble):
    """DQS crossing the pads with the mean DQ crossing, and no first-edge shift there."""
    return {"rise": 0.0, "fall": 0.0}, {"rise": (0.0,) * 4, "fall": (0.0,) * 4}


@pytest.fixture
def ideal_lane(monkeypatch):
    monkeypatch.setattr(eye, "transitions", ideal_transitions)
    monkeypatch.setattr(eye, "strobe_at_pads", aligned_pads)


def burst():
    bits = stimulus.prbs7(128)
    return bits, [stimulus.aggressor_bits(128, phase) for phase in stimulus.PHASES]


# ------------------------------------------------------------------------
# Gaussian tail
# ------------------------------------------------------------------------

def test_tail_at_1e12():
    assert eye.Q_BER == pytest.approx(7.034, abs=1e-3)
    assert eye.q_at_ber(1e-6) == pytest.approx(4.753, abs=1e-3)
    assert float(eye.ber_at_q(7.034)) == pytest.approx(1e-12, rel=0.01)


# ------------------------------------------------------------------------
# Known pulse responses
# ------------------------------------------------------------------------

def test_rectangular_pulse_eye_height(ideal, monkeypatch):
    # 360 mV at the pad around a 180 mV VREF, times the preamp's gain of 3
    monkeypatch.setattr(eye, "pad_pulses", fake_pulses(360.0, ramp_ps=2.0))
    assert eye.preamp_eye_mv(ideal, *burst()) == pytest.approx(1080.0, abs=1.0)


def test_two_tap_pulse_eye_height(ideal, monkeypatch):
    # lowest one 360 - 60, highest zero 0
    monkeypatch.setattr(eye, "pad_pulses", fake_pulses(360.0, -60.0, ramp_ps=2.0))
    assert eye.preamp_eye_mv(ideal, *burst()) == pytest.approx(900.0, abs=1.0)


def test_clean_pulse_eye_width(ideal, monkeypatch):
    monkeypatch.setattr(eye, "pad_pulses", fake_pulses(360.0))
    assert eye.slicer_eye_width_ps(ideal, step=3) == pytest.approx(UI_PS, abs=0.5)
    assert eye.timing_eye_ps(ideal) == pytest.approx([0.0, UI_PS], abs=0.5)


def test_two_tap_pulse_eye_width(ideal, monkeypatch):
    # Levels -60, 0, 300 and 360 mV. A rise from -60 crosses 180 mV late by R * 30/420, and a fall
    # from 300 early by R * 60/360, so the eye closes by their sum.
    monkeypatch.setattr(eye, "pad_pulses", fake_pulses(360.0, -60.0))
    expected = UI_PS - RAMP_PS * (30 / 420 + 60 / 360)
    assert eye.slicer_eye_width_ps(ideal, step=3) == pytest.approx(expected, abs=0.5)


def test_an_early_fall_after_a_lone_one_narrows_the_eye(ideal, monkeypatch):
    # every fall after a run of one 1 comes 40 ps early, every other edge on time
    monkeypatch.setattr(eye, "pad_pulses", fake_pulses(360.0))
    ideal["data_memory"][0]["run_fall_ps"][0] = -40.0
    assert eye.slicer_eye_width_ps(ideal, step=3) == pytest.approx(UI_PS - 40.0, abs=0.5)
    assert eye.timing_eye_ps(ideal) == pytest.approx([0.0, UI_PS - 40.0], abs=0.5)


def test_a_late_rise_after_long_runs_narrows_the_eye_from_the_other_side(ideal, monkeypatch):
    # rises after five zeros 30 ps late against those after six and more, the rest on time
    monkeypatch.setattr(eye, "pad_pulses", fake_pulses(360.0))
    ideal["data_memory"][0]["run_rise_ps"][4] = 30.0
    assert eye.slicer_eye_width_ps(ideal, step=3) == pytest.approx(UI_PS - 30.0, abs=0.5)
    assert eye.timing_eye_ps(ideal) == pytest.approx([30.0, UI_PS], abs=0.5)


def test_run_lengths_of_the_prbs7_transitions(ideal, monkeypatch):
    # PRBS7 holds 64 runs a period: 32 of one bit, 16 of two and so on, 2 of six and 1 of seven,
    # and a run of seven counts as six; the first rise after the idle comes on top
    monkeypatch.setattr(eye, "pad_pulses", fake_pulses(360.0))
    found = eye.transitions(eye.check_blocks(ideal))
    counts = [int(np.sum(found.run[~found.first] == run)) for run in range(1, 7)]
    assert counts == [32, 16, 8, 4, 2, 2]
    assert found.first.tolist() == [False] * 64 + [True]
    assert found.rise[-1] and found.run[-1] == eye.RUNS


def test_a_late_first_rise_after_the_idle_narrows_the_eye_from_the_early_side(ideal, monkeypatch):
    monkeypatch.setattr(eye, "pad_pulses", fake_pulses(360.0))
    ideal["data_memory"][0]["first_rise_ps"] = 50.0
    assert eye.slicer_eye_width_ps(ideal, step=3) == pytest.approx(UI_PS - 50.0, abs=0.5)
    assert eye.timing_eye_ps(ideal) == pytest.approx([50.0, UI_PS], abs=0.5)


def test_an_early_first_rise_after_the_idle_narrows_the_eye_from_the_late_side(ideal, monkeypatch):
    monkeypatch.setattr(eye, "pad_pulses", fake_pulses(360.0))
    ideal["data_memory"][0]["first_rise_ps"] = -30.0
    assert eye.slicer_eye_width_ps(ideal, step=3) == pytest.approx(UI_PS - 30.0, abs=0.5)
    assert eye.timing_eye_ps(ideal) == pytest.approx([0.0, UI_PS - 30.0], abs=0.5)


def test_aperture_shrinks_timing_eye(ideal, monkeypatch):
    monkeypatch.setattr(eye, "pad_pulses", fake_pulses(360.0))
    ideal["slicer"].update(aperture_rise_ps=20.0, aperture_fall_ps=20.0)
    assert eye.timing_eye_ps(ideal) == pytest.approx([10.0, UI_PS - 10.0], abs=0.5)
    assert eye.slicer_eye_width_ps(ideal, step=3) == pytest.approx(UI_PS, abs=0.5)


@pytest.mark.parametrize("rise, fall", [(40.0, 10.0), (10.0, 40.0)])
def test_timing_eye_takes_the_wider_aperture(ideal, monkeypatch, rise, fall):
    monkeypatch.setattr(eye, "pad_pulses", fake_pulses(360.0))
    ideal["slicer"].update(aperture_rise_ps=rise, aperture_fall_ps=fall)
    assert eye.timing_eye_ps(ideal) == pytest.approx([20.0, UI_PS - 20.0], abs=0.5)
    checked = eye.at_step(eye.check_blocks(ideal), 3)
    for edge, aperture in (("rise", rise), ("fall", fall)):
        assert eye.code_eye_ps(checked, 32, edge=edge) == pytest.approx((aperture / 2, UI_PS - aperture / 2), abs=0.5)


def test_rise_late_data_path_moves_crossings(ideal, monkeypatch):
    # Rising edges 40 ps later than falling: the mean moves 20 ps and the eye closes by 40 ps.
    monkeypatch.setattr(eye, "pad_pulses", fake_pulses(360.0))
    ideal["data_rise_ps"] = [[40.0] * 64] * 4
    assert eye.slicer_eye_width_ps(ideal, step=3) == pytest.approx(UI_PS - 40.0, abs=0.5)
    assert eye.timing_eye_ps(ideal) == pytest.approx([20.0, UI_PS - 20.0], abs=0.5)


# ------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------

def test_ideal_lane_margins(ideal, ideal_lane):
    result = eye.margins(ideal, [0.0] * 8, 8, 4, [32] * 8, "static", step=3)
    for key in ("margin_early_ui", "margin_late_ui", "first_four_early_ui", "first_four_late_ui"):
        assert result[key] == pytest.approx(IDEAL_MARGIN, abs=1e-4)
    assert len(result["bits"]) == 8
    assert (result["jitter_ps_rms"], result["noise_mv_rms"], result["ber"]) == (3.0, 1.0, 1e-12)
    position = eye.strobe_position_ps(ideal, 8, 4, 32, "static", step=3)
    assert (position["rise_ps"], position["fall_ps"]) == pytest.approx((0.0, 0.0), abs=1e-6)


def test_later_strobe_moves_margins(ideal, ideal_lane):
    ideal["strobe_rise_ps"] = [[300.0] * 8 for _ in range(16)]
    ideal["strobe_fall_ps"] = [[300.0] * 8 for _ in range(16)]
    result = eye.margins(ideal, [0.0] * 8, 8, 4, [32] * 8, "static", step=3)
    assert result["margin_late_ui"] == pytest.approx(IDEAL_MARGIN - 0.1, abs=1e-4)
    assert result["margin_early_ui"] == pytest.approx(IDEAL_MARGIN + 0.1, abs=1e-4)
    assert eye.strobe_position_ps(ideal, 8, 4, 32, "static", step=3)["rise_ps"] == pytest.approx(50.0, abs=1e-6)


@pytest.mark.parametrize("skews, early_bit, late_bit", [([30.0, -20.0], 0, 1), ([-20.0, 30.0], 1, 0)])
def test_worst_bit_in_both_orders(ideal, ideal_lane, skews, early_bit, late_bit):
    # data 30 ps late puts the sampling point 30 ps early in its eye
    result = eye.margins(ideal, skews, 8, 4, [32, 32], "static", step=3)
    assert result["margin_early_ui"] == pytest.approx(IDEAL_MARGIN - 30 / UI_PS, abs=1e-4)
    assert result["margin_late_ui"] == pytest.approx(IDEAL_MARGIN - 20 / UI_PS, abs=1e-4)
    assert (result["worst_bit_early"], result["worst_bit_late"]) == (early_bit, late_bit)


@pytest.mark.parametrize("first", [[-40.0, 0.0, 0.0, 10.0], [10.0, 0.0, 0.0, -40.0]])
def test_first_edges_count_in_the_margins(ideal, ideal_lane, first):
    # the rows take every bit of the burst, so the first edges' worst sets them
    ideal["strobe_first_ps"]["fall"] = first
    result = eye.margins(ideal, [0.0] * 8, 8, 4, [32] * 8, "static", step=3)
    assert result["settled_early_ui"] == pytest.approx(IDEAL_MARGIN, abs=1e-4)
    assert result["margin_early_ui"] == pytest.approx(IDEAL_MARGIN - 40 / UI_PS, abs=1e-4)
    assert result["margin_late_ui"] == pytest.approx(IDEAL_MARGIN - 10 / UI_PS, abs=1e-4)
    assert result["first_four_early_ui"] == pytest.approx(IDEAL_MARGIN - 40 / UI_PS, abs=1e-4)
    assert result["first_four_late_ui"] == pytest.approx(IDEAL_MARGIN - 10 / UI_PS, abs=1e-4)


@pytest.mark.parametrize("offset_ps", [25.0, -40.0])
def test_sampling_offset_moves_the_sampling_point_not_the_clock(ideal, ideal_lane, offset_ps):
    ideal["slicer"].update(sampling_offset_rise_ps=offset_ps, sampling_offset_fall_ps=offset_ps)
    result = eye.margins(ideal, [0.0] * 8, 8, 4, [32] * 8, "static", step=3)
    assert result["margin_early_ui"] == pytest.approx(IDEAL_MARGIN + offset_ps / UI_PS, abs=1e-4)
    assert result["margin_late_ui"] == pytest.approx(IDEAL_MARGIN - offset_ps / UI_PS, abs=1e-4)
    position = eye.strobe_position_ps(ideal, 8, 4, 32, "static", step=3)
    assert (position["rise_ps"], position["fall_ps"]) == pytest.approx((0.0, 0.0), abs=1e-6)


@pytest.mark.parametrize("rise, fall", [(30.0, -10.0), (-10.0, 30.0)])
def test_each_edge_samples_at_its_own_offset(ideal, ideal_lane, rise, fall):
    # the later sampling point sets the late margin, the earlier one the early margin
    ideal["slicer"].update(sampling_offset_rise_ps=rise, sampling_offset_fall_ps=fall)
    result = eye.margins(ideal, [0.0] * 8, 8, 4, [32] * 8, "static", step=3)
    assert result["margin_late_ui"] == pytest.approx(IDEAL_MARGIN - 30 / UI_PS, abs=1e-4)
    assert result["margin_early_ui"] == pytest.approx(IDEAL_MARGIN - 10 / UI_PS, abs=1e-4)
    bit = result["bits"][0]
    assert (bit["position_rise_ps"], bit["position_fall_ps"]) == pytest.approx((UI_PS / 2 + rise, UI_PS / 2 + fall), abs=1e-6)


@pytest.mark.parametrize("rise, fall", [(40.0, 0.0), (0.0, 40.0)])
def test_each_edge_takes_its_own_aperture(ideal, ideal_lane, rise, fall):
    ideal["slicer"].update(aperture_rise_ps=rise, aperture_fall_ps=fall)
    result = eye.margins(ideal, [0.0] * 8, 8, 4, [32] * 8, "static", step=3)
    assert result["margin_early_ui"] == pytest.approx(IDEAL_MARGIN - 20 / UI_PS, abs=1e-4)
    assert result["margin_late_ui"] == pytest.approx(IDEAL_MARGIN - 20 / UI_PS, abs=1e-4)
    widths = {edge: late - early for edge, (early, late) in result["bits"][0]["eye_ps"].items()}
    assert widths["rise"] - widths["fall"] == pytest.approx(fall - rise, abs=0.5)


def test_toggle_table_moves_the_first_edges_of_its_own_mode_only(ideal, ideal_lane):
    # the toggling preamble's first rise 30 ps early and its third fall 20 ps late at the pins
    ideal["strobe_first_toggle_ps"]["rise"] = [-30.0, 0.0, 0.0, 0.0]
    ideal["strobe_first_toggle_ps"]["fall"] = [0.0, 0.0, 20.0, 0.0]
    static = eye.margins(ideal, [0.0] * 8, 8, 4, [32] * 8, "static", step=3)
    toggle = eye.margins(ideal, [0.0] * 8, 8, 4, [32] * 8, "toggle", step=3)
    for key in ("margin_early_ui", "margin_late_ui", "first_four_early_ui", "first_four_late_ui"):
        assert static[key] == pytest.approx(IDEAL_MARGIN, abs=1e-4)
    assert toggle["margin_early_ui"] == pytest.approx(IDEAL_MARGIN - 30 / UI_PS, abs=1e-4)
    assert toggle["first_four_early_ui"] == pytest.approx(IDEAL_MARGIN - 30 / UI_PS, abs=1e-4)
    assert toggle["margin_late_ui"] == pytest.approx(IDEAL_MARGIN - 20 / UI_PS, abs=1e-4)
    assert toggle["first_four_late_ui"] == pytest.approx(IDEAL_MARGIN - 20 / UI_PS, abs=1e-4)
    assert (toggle["settled_early_ui"], toggle["settled_late_ui"]) == pytest.approx((IDEAL_MARGIN, IDEAL_MARGIN), abs=1e-4)
    assert toggle["preamble"] == "toggle"


def test_static_table_leaves_the_toggle_margins(ideal, ideal_lane):
    ideal["strobe_first_ps"]["rise"] = [0.0, 25.0, 0.0, 0.0]
    static = eye.margins(ideal, [0.0] * 8, 8, 4, [32] * 8, "static", step=3)
    toggle = eye.margins(ideal, [0.0] * 8, 8, 4, [32] * 8, "toggle", step=3)
    assert static["margin_late_ui"] == pytest.approx(IDEAL_MARGIN - 25 / UI_PS, abs=1e-4)
    assert toggle["margin_late_ui"] == pytest.approx(IDEAL_MARGIN, abs=1e-4)


def test_pad_shift_of_each_mode_goes_to_its_own_margins(ideal, ideal_lane, monkeypatch):
    # the pads move the toggling preamble's second fall 40 ps early, and nothing after the static one
    def pads(checked, preamble):
        fall = (0.0, -40.0, 0.0, 0.0) if preamble == "toggle" else (0.0,) * 4
        return {"rise": 0.0, "fall": 0.0}, {"rise": (0.0,) * 4, "fall": fall}

    monkeypatch.setattr(eye, "strobe_at_pads", pads)
    assert eye.margins(ideal, [0.0] * 8, 8, 4, [32] * 8, "static", step=3)["margin_early_ui"] == pytest.approx(IDEAL_MARGIN,
                                                                                                      abs=1e-4)
    assert eye.margins(ideal, [0.0] * 8, 8, 4, [32] * 8, "toggle", step=3)["margin_early_ui"] == \
        pytest.approx(IDEAL_MARGIN - 40 / UI_PS, abs=1e-4)


def test_margins_need_a_known_read_preamble(ideal):
    with pytest.raises(eye.EyeError, match="read preamble is one of static, toggle, not 'toggling'"):
        eye.margins(ideal, [0.0] * 8, 8, 4, [32] * 8, "toggling", step=3)
    with pytest.raises(TypeError):
        eye.margins(ideal, [0.0] * 8, 8, 4, [32] * 8)


def test_margins_bad_arguments(ideal):
    with pytest.raises(eye.EyeError, match="one of each"):
        eye.margins(ideal, [0.0] * 8, 8, 4, [32] * 7, "static", step=3)
    with pytest.raises(eye.EyeError, match="starve"):
        eye.margins(ideal, [0.0] * 8, 16, 4, [32] * 8, "static", step=3)
    with pytest.raises(eye.EyeError, match="skews_ps"):
        eye.margins(ideal, ["late"] * 8, 8, 4, [32] * 8, "static", step=3)


# ------------------------------------------------------------------------
# Channel with terminations
# ------------------------------------------------------------------------

def test_pad_settles_at_divider_level(ideal):
    # 0.6 V through 40 ohm and the line's 1.2 ohm of DC resistance into 60 ohm
    checked = eye.check_blocks(ideal)
    bits = np.r_[np.zeros(4, dtype=int), np.ones(60, dtype=int)]
    pad = eye.pad_waveform(checked, bits, [0 * bits, 0 * bits], periodic=False)
    assert pad[-1] == pytest.approx(600.0 * 60 / (60 + 40 + 1.2), abs=1.5)
    assert eye.odt_ohm("slow") == pytest.approx(66.0, abs=0.01)
    assert eye.odt_ohm("fast") == pytest.approx(54.0, abs=0.01)


# ------------------------------------------------------------------------
# Block file
# ------------------------------------------------------------------------

def test_block_files_load():
    for name in ("blocks_ideal.json", "blocks_first_lane.json"):
        eye.check_blocks(eye.load_blocks(CASES / name))


def edited(blocks, change):
    blocks = copy.deepcopy(blocks)
    change(blocks)
    return blocks


@pytest.mark.parametrize("change, message", [
    (lambda blocks: blocks.pop("data_memory"), "no key data_memory"),
    (lambda blocks: blocks.__setitem__("data_memory", []), "data_memory must be a non-empty list"),
    (lambda blocks: blocks["data_memory"][0].__setitem__("first_rise_ps", "late"),
     r"data_memory\[0\].first_rise_ps must be a number"),
    (lambda blocks: blocks["data_memory"][0]["run_fall_ps"].pop(), r"data_memory\[0\].run_fall_ps must hold 6 values"),
    (lambda blocks: blocks["data_memory"][0].__setitem__("code", 64), r"data_memory\[0\].code must be a whole number"),
    (lambda blocks: blocks["data_memory"].append(dict(blocks["data_memory"][0])), "must rise by step setting"),
    (lambda blocks: blocks["data_memory"].insert(0, {**blocks["data_memory"][0], "step": 0}), "at most once"),
    (lambda blocks: blocks["data_memory"][0].pop("step"), r"data_memory\[0\] has no key step"),
    (lambda blocks: blocks["data_memory"][0].__setitem__("step", 4), r"data_memory\[0\].step must be a whole number"),
    (lambda blocks: blocks["data_memory"].insert(0, {**blocks["data_memory"][0], "code": 40}), "must rise by step setting"),
    (lambda blocks: blocks["data_rise_ps"][1].__setitem__(32, 251.0), "code 32 the same delay in every step setting"),
    (lambda blocks: blocks["data_fall_ps"][2].pop(), r"data_fall_ps\[2\] must hold 64 values, not 63"),
    (lambda blocks: blocks["slicer"].pop("sampling_offset_fall_ps"), "slicer has no key sampling_offset_fall_ps"),
    (lambda blocks: blocks["slicer"].pop("aperture_rise_ps"), "slicer has no key aperture_rise_ps"),
    (lambda blocks: blocks["slicer"].__setitem__("aperture_fall_ps", -1.0), "aperture_fall_ps must not be negative"),
    (lambda blocks: blocks["slicer"].__setitem__("sampling_offset_rise_ps", "early"),
     "slicer.sampling_offset_rise_ps must be a number"),
    (lambda blocks: blocks["slicer"].__setitem__("input_slope_mv_per_ps", 0.0), "input_slope_mv_per_ps must be positive"),
    (lambda blocks: blocks["preamp"].pop("dc_out_mv"), "preamp has no key dc_out_mv"),
    (lambda blocks: blocks["data_rise_ps"].pop(), "data_rise_ps must be 4 tables of 64 delays"),
    (lambda blocks: blocks.__setitem__("data_fall_ps", [250.0] * 64), "data_fall_ps must be 4 tables of 64 delays"),
    (lambda blocks: blocks["strobe_rise_ps"].pop(), "strobe_rise_ps must be 16 starve rows"),
    (lambda blocks: blocks["strobe_fall_ps"][3].append(250.0), r"strobe_fall_ps\[3\] must hold 8 values"),
    (lambda blocks: blocks["strobe_first_ps"]["rise"].pop(), "strobe_first_ps.rise must hold 4 values"),
    (lambda blocks: blocks.pop("strobe_first_toggle_ps"), "no key strobe_first_toggle_ps"),
    (lambda blocks: blocks["strobe_first_toggle_ps"].pop("fall"), "strobe_first_toggle_ps has no key fall"),
    (lambda blocks: blocks["strobe_first_toggle_ps"]["rise"].append(0.0), "strobe_first_toggle_ps.rise must hold 4 values"),
    (lambda blocks: blocks["strobe_first_toggle_ps"]["fall"].__setitem__(2, None),
     r"strobe_first_toggle_ps.fall\[2\] must be a number"),
    (lambda blocks: blocks.pop("strobe_high_pins_first_toggle_ps"), "no key strobe_high_pins_first_toggle_ps"),
    (lambda blocks: blocks["strobe_rise_ps"][2].__setitem__(5, "late"), r"strobe_rise_ps\[2\]\[5\] must be a number"),
    (lambda blocks: blocks["slicer"].__setitem__("aperture_rise_ps", None), "slicer.aperture_rise_ps must be a number"),
    (lambda blocks: blocks.__setitem__("ui_ps", True), "ui_ps must be a number"),
    (lambda blocks: blocks["preamp"]["dc_out_mv"].pop(), "dc_in_mv holds 24 values but preamp.dc_out_mv 23"),
    (lambda blocks: blocks.__setitem__("corner", "nokit"), "unknown corner 'nokit'"),
])
def test_garbled_block_file(ideal, change, message):
    blocks = edited(ideal, change)
    with pytest.raises(eye.BlockFileError, match=message):
        eye.check_blocks(blocks)


def test_missing_and_garbled_file(tmp_path):
    with pytest.raises(eye.BlockFileError, match="no block file"):
        eye.load_blocks(tmp_path / "missing.json")
    with pytest.raises(eye.BlockFileError, match="not valid JSON"):
        eye.load_blocks(CASES / "blocks_garbled.json")


# ------------------------------------------------------------------------
# Preamp model
# ------------------------------------------------------------------------

def compressive_preamp(blocks):
    """A first-order step of gain 3 with a 30 ps time constant, and a tanh DC curve."""
    t = np.arange(150) * 2.0
    blocks["preamp"]["step_mv"] = [0.0] * 50 + list(3.0 * (1 - np.exp(-t / 30.0)))
    x = np.arange(-220.0, 241.0, 10.0)
    blocks["preamp"]["dc_in_mv"] = list(x)
    blocks["preamp"]["dc_out_mv"] = list(300.0 * np.tanh(x / 100.0) + 5.0)
    return eye.check_blocks(blocks)


def test_step_at_inner_eye_amplitude_is_reproduced(ideal):
    # a step from VREF - 70 mV to VREF + 70 mV gives 140 times the normalised step response
    checked = compressive_preamp(ideal)
    vref = eye.vref_mv("tt")
    pad = np.full(600, vref - 70.0)
    pad[300:] = vref + 70.0
    output = eye.preamp_output(checked, pad, periodic=False)
    expected = 140.0 * np.array(ideal["preamp"]["step_mv"])
    assert output[250:450] - output[250] == pytest.approx(expected, abs=0.05)


def test_full_swing_is_compressed(ideal):
    # +-180 mV passes the tanh curve, scaled so that +-70 mV keeps the step's gain of 3
    checked = compressive_preamp(ideal)
    vref = eye.vref_mv("tt")
    pad = np.full(600, vref - 180.0)
    pad[300:] = vref + 180.0
    output = eye.preamp_output(checked, pad, periodic=False)
    expected = 3.0 * 140.0 * np.tanh(1.8) / np.tanh(0.7)
    assert output[-1] - output[0] == pytest.approx(expected, rel=1e-3)
    assert output[-1] - output[0] < 3.0 * 360.0 * 0.8


# ------------------------------------------------------------------------
# Strobe at the pads
# ------------------------------------------------------------------------

def test_pull_up_shift_during_a_burst():
    # 1.2 V through 1505 ohm into 60 ohm ODT beside the driver's 40 ohm and 1.2 ohm of line
    shunt = 1 / (1 / 60 + 1 / 41.2 + 1 / 1505)
    assert eye.pull_up_offset_mv(60.0, 1.2)[1] == pytest.approx(1200 / 1505 * shunt, abs=0.3)


@pytest.mark.parametrize("preamble", ["static", "toggle"])
def test_pull_up_offset_splits_rise_and_fall(monkeypatch, preamble):
    # Quiet legs of 360 mV with 100 ps edges give a differential slope of 7.2 mV/ps, so the pull-up's
    # shift of pad_c makes the rising crossing late and the falling one early by the same time.
    start = eye.PULSE_START_PS
    own = trapezoid(start, 360.0)
    quiet = np.zeros(eye.FFT_POINTS)
    monkeypatch.setattr(eye, "dqs_pulses", lambda *args: np.array([[own, quiet], [quiet, own]]))
    monkeypatch.setattr(eye, "pad_pulses", lambda *args: np.array([own, quiet, quiet]))
    eye.strobe_pads.cache_clear()
    settled, first = eye.strobe_pads(60.0, 0.6, 1.2, 180.0, UI_PS, preamble)
    eye.strobe_pads.cache_clear()
    offset_t, offset_c = eye.pull_up_offset_mv(60.0, 1.2)
    shift = (offset_c - offset_t) / 7.2
    assert settled["rise"] == pytest.approx(shift, abs=0.3)
    assert settled["fall"] == pytest.approx(-shift, abs=0.3)
    assert np.abs(first["rise"]).max() < 0.3 and np.abs(first["fall"]).max() < 0.3


def test_first_high_times_at_the_pads(ideal):
    # The first lane's strobe table run at tt, from the schematic, read 449, 470 and 476 ps for the
    # first high times at the pads against 483 ps once settled.
    settled, first = eye.strobe_at_pads(eye.check_blocks(ideal), "static")
    high = UI_PS + settled["fall"] - settled["rise"]
    assert high == pytest.approx(483.0, abs=3.0)
    assert high + np.array(first["fall"][:3]) - np.array(first["rise"][:3]) == pytest.approx([449.0, 470.0, 476.0], abs=4.0)


def test_toggling_preamble_leaves_the_first_edges_near_settled_at_the_pads(ideal):
    # After the static preamble the channel's tail holds the first rise about 25 ps late at tt. The
    # toggling preamble has already charged the line, so its first edges come within 2 ps, and the
    # settled crossings of both modes agree within 1 ps.
    checked = eye.check_blocks(ideal)
    static_settled, static_first = eye.strobe_at_pads(checked, "static")
    toggle_settled, toggle_first = eye.strobe_at_pads(checked, "toggle")
    assert static_first["rise"][0] == pytest.approx(25.0, abs=3.0)
    assert static_first["fall"][0] == pytest.approx(-9.0, abs=2.0)
    assert np.abs(toggle_first["rise"]).max() < 2.0 and np.abs(toggle_first["fall"]).max() < 2.0
    assert toggle_first["rise"][0] < 0 < toggle_first["fall"][0]
    for edge in ("rise", "fall"):
        assert toggle_settled[edge] == pytest.approx(static_settled[edge], abs=1.0)
    with pytest.raises(eye.EyeError, match="read preamble"):
        eye.strobe_at_pads(checked, "none")


def test_strobe_late_at_the_pads_moves_margins(ideal, ideal_lane, monkeypatch):
    # DQS rising edges 20 ps late at the pads against the data, and the first falling edge 30 ps early
    def pads(checked, preamble):
        return {"rise": 20.0, "fall": 0.0}, {"rise": (0.0,) * 4, "fall": (-30.0, 0.0, 0.0, 0.0)}

    monkeypatch.setattr(eye, "strobe_at_pads", pads)
    result = eye.margins(ideal, [0.0] * 8, 8, 4, [32] * 8, "static", step=3)
    assert result["margin_late_ui"] == pytest.approx(IDEAL_MARGIN - 20 / UI_PS, abs=1e-4)
    assert result["settled_early_ui"] == pytest.approx(IDEAL_MARGIN, abs=1e-4)
    assert result["margin_early_ui"] == pytest.approx(IDEAL_MARGIN - 30 / UI_PS, abs=1e-4)
    assert result["first_four_early_ui"] == pytest.approx(IDEAL_MARGIN - 30 / UI_PS, abs=1e-4)
    position = eye.strobe_position_ps(ideal, 8, 4, 32, "static", step=3)
    assert (position["rise_ps"], position["fall_ps"]) == pytest.approx((20.0, 0.0), abs=1e-6)


def test_table_edges_are_the_edges_after_runs_of_six():
    # the rise at bit 48 follows six zeros, the fall at bit 42 six ones; bit 6 follows the idle
    assert eye.TABLE_EDGES == {"rise": (48,), "fall": (42,)}
    assert len(eye.TABLE_BITS) == 53


# ------------------------------------------------------------------------
# Terms at the operating point
# ------------------------------------------------------------------------

@pytest.mark.parametrize("code, late_ps", [(0, 60.0), (21, 40.0), (63, 0.0)])
def test_memory_terms_at_the_trained_code(ideal, monkeypatch, code, late_ps):
    # first rise 60 ps late at code 0 and on time at code 63, linear between
    monkeypatch.setattr(eye, "pad_pulses", fake_pulses(360.0))
    quiet = [0.0] * 6
    ideal["data_memory"] = [{"step": 3, "code": 0, "run_rise_ps": quiet, "run_fall_ps": quiet, "first_rise_ps": 60.0},
                            {"step": 3, "code": 63, "run_rise_ps": quiet, "run_fall_ps": quiet, "first_rise_ps": 0.0}]
    assert eye.slicer_eye_width_ps(ideal, code, step=3) == pytest.approx(UI_PS - late_ps, abs=0.5)


def test_memory_terms_held_beyond_the_measured_codes(ideal):
    quiet = [0.0] * 6
    ideal["data_memory"] = [{"step": 3, "code": 16, "run_rise_ps": quiet, "run_fall_ps": [-20.0] + quiet[1:], "first_rise_ps": 8.0},
                            {"step": 3, "code": 48, "run_rise_ps": quiet, "run_fall_ps": [-40.0] + quiet[1:], "first_rise_ps": 4.0}]
    checked = eye.at_step(eye.check_blocks(ideal), 3)
    assert eye.memory_at(checked, 0)[1][0] == pytest.approx(-20.0)
    assert eye.memory_at(checked, 32)[1][0] == pytest.approx(-30.0)
    assert eye.memory_at(checked, 63)[2] == pytest.approx(4.0)


def test_each_step_setting_reads_its_own_memory_terms(ideal, monkeypatch):
    # the first rise 60 ps late at code 0 in setting 0 alone, on time in setting 3
    monkeypatch.setattr(eye, "pad_pulses", fake_pulses(360.0))
    quiet = [0.0] * 6
    ideal["data_memory"] = [{"step": 0, "code": 0, "run_rise_ps": quiet, "run_fall_ps": quiet, "first_rise_ps": 60.0},
                            {"step": 3, "code": 32, "run_rise_ps": quiet, "run_fall_ps": quiet, "first_rise_ps": 0.0}]
    assert eye.slicer_eye_width_ps(ideal, 0, step=0) == pytest.approx(UI_PS - 60.0, abs=0.5)
    assert eye.slicer_eye_width_ps(ideal, 0, step=3) == pytest.approx(UI_PS, abs=0.5)
    with pytest.raises(eye.EyeError, match="step"):
        eye.slicer_eye_width_ps(ideal, 0, step=4)


@pytest.mark.parametrize("step, late_ps", [(1, 30.0), (2, 0.0)])
def test_each_step_setting_reads_its_own_data_table(ideal, step, late_ps):
    # rises 30 ps late at code 10 in setting 1 alone: the mean crossing moves 15 ps and the rises
    # another 15 ps against it, so the early margin loses the whole 30 ps
    ideal["data_rise_ps"][1] = [value + (30.0 if code == 10 else 0.0) for code, value in enumerate(ideal["data_rise_ps"][1])]
    result = eye.margins(ideal, [0.0] * 8, 8, 4, [10] * 8, "static", step=step)
    centred = eye.margins(ideal, [0.0] * 8, 8, 4, [10] * 8, "static", step=3)
    assert result["step"] == step
    assert (centred["margin_early_ui"] - result["margin_early_ui"]) * UI_PS == pytest.approx(late_ps, abs=0.5)


@pytest.mark.parametrize("slope, shift_ps", [(2.0, 5.0), (4.0, 2.5)])
def test_slicer_offset_through_the_measured_slope(ideal, monkeypatch, slope, shift_ps):
    # +10 mV of offset makes every rise late and every fall early by 10 mV over the slope
    monkeypatch.setattr(eye, "pad_pulses", fake_pulses(360.0))
    ideal["slicer"]["offset_mv"] = 10.0
    ideal["slicer"]["input_slope_mv_per_ps"] = slope
    assert eye.slicer_eye_width_ps(ideal, step=3) == pytest.approx(UI_PS - 2 * shift_ps, abs=0.5)
    assert eye.timing_eye_ps(ideal) == pytest.approx([shift_ps, UI_PS - shift_ps], abs=0.5)


def quiet_victim_with_aggressors(height_mv):
    """The clean victim of fake_pulses and two aggressors whose far-end crosstalk is a bit-long
    trapezoid of height_mv, aligned with the victim's bits."""
    start = eye.PULSE_START_PS
    victim = trapezoid(start, 360.0)
    other = trapezoid(start, height_mv)

    def pulses(r_odt_ohm, vddq, ui_ps):
        return np.array([victim, other, other])
    return pulses


@pytest.mark.parametrize("height_mv, shrink_ps", [(3.6, 4.0), (7.2, 8.0)])
def test_worst_aggressor_alignment_closes_the_eye(ideal, monkeypatch, height_mv, shrink_ps):
    # At a crossing the victim's output slews 3 x 360 mV / 100 ps = 10.8 mV/ps. An aggressor in a
    # run of ones adds 3 x height there and in a run of zeros nothing, so the worst alignment moves
    # a crossing by up to 3 x height / 10.8 ps each way, for each aggressor.
    monkeypatch.setattr(eye, "pad_pulses", quiet_victim_with_aggressors(height_mv))
    found = eye.transitions(eye.check_blocks(ideal))
    each = 3 * height_mv / 10.8
    assert found.xtalk_late_ps.max() == pytest.approx(2 * each, abs=0.1)
    assert found.xtalk_early_ps.min() == pytest.approx(-2 * each, abs=0.1)
    assert np.all(found.xtalk_lane_ps <= found.xtalk_late_ps + 1e-9)
    assert np.all(found.xtalk_lane_ps >= found.xtalk_early_ps - 1e-9)
    assert eye.slicer_eye_width_ps(ideal, 32, eye.WORST, step=3) == pytest.approx(UI_PS - shrink_ps, abs=0.3)
    assert eye.timing_eye_ps(ideal) == pytest.approx([shrink_ps / 2, UI_PS - shrink_ps / 2], abs=0.3)


def test_a_rise_into_a_rising_aggressor_comes_early(ideal, monkeypatch):
    # Aggressors in step with the victim lift the pad as it rises and lower it as it falls, so at
    # each crossing, where the aggressor is at mid-ramp, both add 1.5 x 3.6 mV at the output.
    monkeypatch.setattr(eye, "pad_pulses", quiet_victim_with_aggressors(3.6))
    checked = eye.check_blocks(ideal)
    t_ps, pad, output = eye.preamp_period(checked)
    both = pad + sum(eye.aggressor_pads(checked))
    bits = np.array(stimulus.prbs7(eye.PRBS_PERIOD))
    boundary = np.flatnonzero(bits != np.roll(bits, 1))
    crossing = boundary * UI_PS + eye.table_delays_ps(checked)[("preamp", "rise")]
    moved = eye.crossing_moves(eye.preamp_output(checked, both, True), crossing)
    expected = np.where(bits[boundary] == 1, -1.0, 1.0) * 2 * 1.5 * 3.6 / 10.8
    assert moved == pytest.approx(expected, abs=0.05)


def test_two_aggressors_add(ideal):
    # The worst alignment adds each aggressor's extremes, which holds while their shifts superpose:
    # at the lane's phases on the first lane's blocks and the real channel, both together against
    # the sum of each alone.
    blocks = json.loads((CASES / "blocks_first_lane.json").read_text())
    checked = eye.check_blocks(blocks)
    found = eye.transitions(checked)
    _, pad, output = eye.preamp_period(checked)
    waves = eye.aggressor_pads(checked)
    crossing = np.flatnonzero(found.rise[:-1] | True)
    bits = np.array(stimulus.prbs7(eye.PRBS_PERIOD))
    boundary = np.flatnonzero(bits != np.roll(bits, 1))
    delays = eye.table_delays_ps(checked)
    crossing = boundary * UI_PS + np.where(bits[boundary] == 1, delays[("preamp", "rise")], delays[("preamp", "fall")])
    crossing = crossing + eye.crossing_moves(output, crossing)
    spacing = eye._samples_per_ui(UI_PS)
    alone = [eye.crossing_moves(eye.preamp_output(checked, pad + np.roll(wave, -phase * spacing), True), crossing)
             for wave, phase in zip(waves, stimulus.PHASES)]
    assert np.abs(found.xtalk_lane_ps).max() > 1.0
    assert found.xtalk_lane_ps[:-1] == pytest.approx(alone[0] + alone[1], abs=0.3)
    assert np.all(found.xtalk_late_ps >= found.xtalk_lane_ps - 1e-9)
    assert np.all(found.xtalk_early_ps <= found.xtalk_lane_ps + 1e-9)
