# ------------------------------------------------------------------------
# test_budget.py: closure of the UI term by term
# ------------------------------------------------------------------------

import copy
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import budget, eye

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CODES = (8, 4, 32, 3)


@pytest.fixture
def ideal():
    return json.loads((CASES / "blocks_ideal.json").read_text())


def with_slicer(blocks, **values):
    changed = copy.deepcopy(blocks)
    changed["slicer"].update(values)
    return changed


def test_terms_margins_and_placement_add_up_to_the_ui(ideal):
    found = budget.terms(ideal, *CODES, "toggle")
    total = sum(found[f"{name}_ps"] for name in budget.TERM_NAMES)
    assert total == pytest.approx(500.0, abs=1e-9)
    early, late = eye.code_eye_ps(eye.at_step(eye.check_blocks(ideal), CODES[3]), CODES[2], True)
    assert found["eye_after_aperture_ps"] == pytest.approx(late - early, abs=1e-9)
    for name in ("isi", "crosstalk", "jitter_noise", "placement"):
        assert found[f"{name}_ps"] > 0
    lane = eye.slicer_eye_width_ps(ideal, CODES[2], step=CODES[3])
    assert found["eye_lane_alignment_ps"] == pytest.approx(lane, abs=1e-9)
    worst = 500.0 - found["isi_ps"] - found["data_path_ps"] - found["first_rise_ps"] - found["slicer_offset_ps"] \
        - found["crosstalk_ps"]
    assert worst < found["eye_lane_alignment_ps"]


def test_aperture_term_is_the_wider_edge_aperture(ideal):
    found = budget.terms(with_slicer(ideal, aperture_rise_ps=40.0, aperture_fall_ps=60.0), *CODES, "toggle")
    assert found["aperture_ps"] == pytest.approx(60.0, abs=1e-9)
    found = budget.terms(with_slicer(ideal, aperture_rise_ps=60.0, aperture_fall_ps=40.0), *CODES, "toggle")
    assert found["aperture_ps"] == pytest.approx(60.0, abs=1e-9)


def test_jitter_term_is_both_sides_of_q_sigma_and_follows_the_jitter(ideal, monkeypatch):
    # 2 x 7.03 x 3 ps = 42.2 ps, a little more with the input noise through the slope
    found = budget.terms(ideal, *CODES, "toggle")
    assert 2 * eye.Q_BER * 3.0 <= found["jitter_noise_ps"] < 1.1 * 2 * eye.Q_BER * 3.0
    monkeypatch.setattr(eye, "JITTER_PS_RMS", 6.0)
    doubled = budget.terms(ideal, *CODES, "toggle")
    assert 2 * eye.Q_BER * 6.0 <= doubled["jitter_noise_ps"] < 1.05 * 2 * eye.Q_BER * 6.0


def test_slicer_offset_moves_rises_and_falls_apart(ideal):
    # 20 mV at 20 mV/ps is 1 ps, later on rises and earlier on falls
    found = budget.terms(with_slicer(ideal, offset_mv=20.0), *CODES, "toggle")
    assert 0.0 < found["slicer_offset_ps"] <= 2.0 + 1e-9


# ------------------------------------------------------------------------
# Inner eye at the pad
# ------------------------------------------------------------------------

UI = 500e-12


def test_inner_eye_gives_the_height_and_the_middle_against_the_reference():
    bits = [0, 1, 1, 0, 1, 0, 0, 1] * 4
    t = np.arange(0.0, (len(bits) + 4) * UI, 1e-12)
    index = np.clip(((t - UI) // UI).astype(int), 0, len(bits) - 1)
    # a '1' at +0.19 V and a '0' at -0.15 V against VREF, the first '1' lower
    v = np.where(np.asarray(bits)[index] == 1, 0.19, -0.15)
    v[(index == 1)] = 0.17
    height, middle = budget.inner_eye(t, v, bits, UI, UI, 50)
    assert height == pytest.approx(0.32, abs=1e-9)
    assert middle == pytest.approx(0.01, abs=1e-9)
    height, middle = budget.inner_eye(t, -v, bits, UI, UI, 50)
    assert height < 0


def test_pad_eye_of_the_channel_model_lies_inside_the_driven_swing():
    # 0.36 V driven swing at tt; loss, ISI and crosstalk close it, VREF sits near its middle
    height, middle = budget.pad_eye_mv("tt")
    assert 100.0 < height < 360.0
    assert abs(middle) < 30.0


def test_pad_levels_follow_the_termination_divider():
    # 0.6 V x 60 / (60 + 40) = 360 mV, so the middle is at VREF less the channel's own resistance;
    # at slow the 66 ohm rppd and 0.57 V give 354.9 mV and a middle 2.5 mV below VREF
    assert -3.0 < budget.pad_dc_middle_mv("tt") <= 0.0
    assert budget.pad_dc_middle_mv("slow") == pytest.approx(0.57 * 66 / 106 * 500 - 180, abs=3.0)
    assert budget.pad_dc_middle_mv("slow") < budget.pad_dc_middle_mv("tt")


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    ([], "--pad CORNER"),
    ([str(CASES / "blocks_ideal.json"), "--codes", "8,4,32"], "four whole numbers"),
    ([str(CASES / "blocks_garbled.json"), "--codes", "8,4,32,3"], "budget:"),
    ([str(CASES / "no_such_blocks.json"), "--codes", "8,4,32,3"], "budget:"),
])
def test_a_bad_input_stops_with_a_message(arguments, message):
    result = subprocess.run([sys.executable, "-m", "model.budget", *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert message in result.stderr
