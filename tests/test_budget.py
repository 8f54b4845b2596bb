# ------------------------------------------------------------------------
# test_budget.py: closure of the UI term by term
# ------------------------------------------------------------------------

import copy
import json
import subprocess
import sys
from pathlib import Path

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


@pytest.mark.parametrize("arguments, message", [
    ([str(CASES / "blocks_ideal.json"), "--codes", "8,4,32"], "four whole numbers"),
    ([str(CASES / "blocks_garbled.json"), "--codes", "8,4,32,3"], "budget:"),
    ([str(CASES / "no_such_blocks.json"), "--codes", "8,4,32,3"], "budget:"),
])
def test_a_bad_input_stops_with_a_message(arguments, message):
    result = subprocess.run([sys.executable, "-m", "model.budget", *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert message in result.stderr
