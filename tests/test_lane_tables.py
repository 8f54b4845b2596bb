# ------------------------------------------------------------------------
# test_lane_tables.py: training cases and model rows of the lane bench
# ------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from benches import lane
from benches.logic import checks
from model import timing

CASES = Path(__file__).resolve().parent / "cases"


def ideal():
    """The ideal block file with a deskew of 1 ps a code, so that training can land anywhere."""
    blocks = json.loads((CASES / "blocks_ideal.json").read_text())
    blocks["data_rise_ps"] = [float(code - 32) for code in range(64)]
    blocks["data_fall_ps"] = [float(code - 32) for code in range(64)]
    return blocks, timing.from_blocks(blocks)


def trained(timing_file, name, skews, shift=0.0, **flags):
    """A training result that puts every bit's data delay at the centre of its whole-burst window,
    moved by shift."""
    codes = []
    means = [checks.data_ps(timing_file, code) for code in range(64)]
    for skew in skews:
        low, high = checks.window_ps(timing_file, skew, 8, 4)
        target = (low + high) / 2 + shift
        codes.append(min(range(64), key=lambda code: abs(means[code] - target)))
    case = {"name": name, "skews_ps": list(skews), "done": True, "fail": False, "error": 0, "word_clocks": 1500,
            "starve": 8, "dcd": 4, "deskew": codes, "gate_slot": 5}
    case.update(flags)
    return case


def test_skew_cases_hold_the_review_sets_and_fixed_random_ones():
    cases = lane.skew_cases()
    names = [name for name, _ in cases]
    assert names[:5] == ["one_late", "one_early", "four_four", "alternating", "zero"]
    assert len(cases) == 9
    assert dict(cases)["one_late"] == [150.0] + [-150.0] * 7
    assert dict(cases)["one_early"] == [-150.0] + [150.0] * 7
    for _, skews in cases:
        assert len(skews) == 8 and all(abs(value) <= 150 for value in skews)
    assert lane.skew_cases() == cases


def test_centring_error_is_zero_on_centre_and_its_size_either_way():
    _, timing_file = ideal()
    for shift in (0.0, 12.0, -12.0):
        case = trained(timing_file, "zero", [0.0] * 8, shift)
        errors = lane.centring_errors(timing_file, case)
        assert max(errors) == pytest.approx(abs(shift), abs=0.6)


def test_model_rows_count_a_failed_flag_and_an_off_centre_bit():
    blocks, timing_file = ideal()
    results = {"cases": [trained(timing_file, "zero", [0.0] * 8),
                         trained(timing_file, "flagged", [0.0] * 8, fail=True, word_clocks=1900),
                         trained(timing_file, "off", [0.0] * 8, shift=30.0)]}
    figures = lane.model_figures(blocks, timing_file, results)
    assert figures["training_failed_cases"] == 2
    assert figures["training_word_clocks"] == 1900
    assert figures["training_centring_error_ps"] == pytest.approx(30.0, abs=0.6)
    assert figures["case_off_margin_early_ui"] < figures["case_zero_margin_early_ui"]
    assert figures["margin_early_ui"] == pytest.approx(figures["case_off_margin_early_ui"])
    assert figures["jitter_ps_rms"] == 3 and figures["noise_mv_rms"] == 1


def test_model_rows_pick_the_worst_case_in_either_order():
    blocks, timing_file = ideal()
    # a later data path puts the sampling point earlier in the eye
    early = trained(timing_file, "early", [0.0] * 8, shift=25.0)
    late = trained(timing_file, "late", [0.0] * 8, shift=-25.0)
    first = lane.model_figures(blocks, timing_file, {"cases": [early, late]})
    second = lane.model_figures(blocks, timing_file, {"cases": [late, early]})
    for key in ("margin_early_ui", "margin_late_ui"):
        assert first[key] == second[key]
    assert first["margin_early_ui"] == pytest.approx(first["case_early_margin_early_ui"])
    assert first["margin_late_ui"] == pytest.approx(first["case_late_margin_late_ui"])
