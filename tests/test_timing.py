# ------------------------------------------------------------------------
# test_timing.py: timing file from block data
# ------------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import eye, timing  # noqa: E402

CASES = ROOT / "tests" / "cases"
KEYS = {"corner", "source", "ui_ps", "strobe_rise_ps", "strobe_fall_ps", "strobe_first_ps",
        "strobe_first_toggle_ps", "data_rise_ps", "data_fall_ps", "eye_ps"}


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


def clean_channel(r_odt_ohm, vddq, ui_ps):
    """360 mV bits with 100 ps linear edges and quiet aggressors, in place of the channel."""
    t = np.arange(eye.FFT_POINTS) * eye.DT_PS - eye.PULSE_START_PS
    victim = 360.0 * (np.clip(t / 100.0 + 0.5, 0, 1) - np.clip((t - ui_ps) / 100.0 + 0.5, 0, 1))
    quiet = np.zeros_like(victim)
    return np.array([victim, quiet, quiet])


def aligned_pads(checked, preamble):
    return {"rise": 0.0, "fall": 0.0}, {"rise": (0.0,) * 4, "fall": (0.0,) * 4}


def test_ideal_lane_opens_whole_ui(ideal, monkeypatch):
    monkeypatch.setattr(eye, "pad_pulses", clean_channel)
    monkeypatch.setattr(eye, "strobe_at_pads", aligned_pads)
    result = timing.from_blocks(ideal)
    assert set(result) == KEYS
    assert result["eye_ps"] == pytest.approx([0.0, 500.0], abs=0.5)
    assert result["strobe_rise_ps"] == ideal["strobe_rise_ps"]
    assert result["strobe_first_ps"] == ideal["strobe_first_ps"]
    assert result["strobe_first_toggle_ps"] == ideal["strobe_first_toggle_ps"]
    assert result["data_fall_ps"] == ideal["data_fall_ps"]
    assert result["corner"] == "tt" and result["ui_ps"] == 500.0


def test_aperture_and_rise_fall_difference(ideal, monkeypatch):
    # 30 ps of aperture on the wider edge, and rising edges 20 ps late on one code of one step setting only, which
    # moves its crossings 10 ps either side of their mean. The common eye takes the worst code of
    # every setting.
    monkeypatch.setattr(eye, "pad_pulses", clean_channel)
    ideal["slicer"].update(aperture_rise_ps=30.0, aperture_fall_ps=10.0)
    ideal["data_rise_ps"][1][17] = 20.0
    early, late = timing.from_blocks(ideal)["eye_ps"]
    assert early == pytest.approx(15.0 + 10.0, abs=0.5)
    assert late == pytest.approx(500.0 - 15.0 - 10.0, abs=0.5)


def test_first_lane_figures():
    blocks = eye.load_blocks(CASES / "blocks_first_lane.json")
    result = timing.from_blocks(blocks)
    early, late = result["eye_ps"]
    assert 0.0 < early < late < 500.0
    assert 350.0 < late - early < 500.0
    assert json.loads(json.dumps(result)) == result


def mode_pads(checked, preamble):
    """Settled and first-four DQS pad crossings of each read preamble, each its own."""
    if preamble == "toggle":
        return {"rise": -13.0, "fall": 6.0}, {"rise": (-2.0, 0.0, 0.0, 0.0), "fall": (0.0, 0.0, 1.5, 0.0)}
    return {"rise": -12.0, "fall": 5.0}, {"rise": (30.0, 0.0, 0.0, 0.0), "fall": (0.0,) * 4}


def test_strobe_moved_into_the_dq_frame(ideal, monkeypatch):
    # DQS rising edges 12 ps early and falling edges 5 ps late at the pads, the first rise 30 ps late
    monkeypatch.setattr(eye, "pad_pulses", clean_channel)
    monkeypatch.setattr(eye, "strobe_at_pads", mode_pads)
    ideal["strobe_first_ps"]["rise"] = [-10.0, 0.0, 0.0, 0.0]
    result = timing.from_blocks(ideal)
    assert result["strobe_rise_ps"][8][4] == pytest.approx(250.0 - 12.0)
    assert result["strobe_fall_ps"][3][7] == pytest.approx(250.0 + 5.0)
    assert result["strobe_first_ps"]["rise"] == pytest.approx([20.0, 0.0, 0.0, 0.0])
    assert result["strobe_first_ps"]["fall"] == pytest.approx([0.0] * 4)


def test_toggle_table_takes_its_own_pad_shift(ideal, monkeypatch):
    # the toggling preamble's table with its own shift at the pads, the static one with its own,
    # and the settled tables from the static preamble
    monkeypatch.setattr(eye, "pad_pulses", clean_channel)
    monkeypatch.setattr(eye, "strobe_at_pads", mode_pads)
    ideal["strobe_first_toggle_ps"]["rise"] = [4.0, 3.0, 0.0, 0.0]
    ideal["strobe_first_toggle_ps"]["fall"] = [-6.0, 0.0, 0.0, 0.0]
    result = timing.from_blocks(ideal)
    assert result["strobe_first_toggle_ps"]["rise"] == pytest.approx([2.0, 3.0, 0.0, 0.0])
    assert result["strobe_first_toggle_ps"]["fall"] == pytest.approx([-6.0, 0.0, 1.5, 0.0])
    assert result["strobe_first_ps"]["rise"] == pytest.approx([30.0, 0.0, 0.0, 0.0])
    assert result["strobe_first_ps"]["fall"] == pytest.approx([0.0] * 4)
    assert result["strobe_rise_ps"][8][4] == pytest.approx(250.0 - 12.0)


@pytest.mark.parametrize("rise, fall", [(40.0, 25.0), (25.0, 40.0)])
def test_each_strobe_table_gains_its_own_sampling_offset(ideal, monkeypatch, rise, fall):
    monkeypatch.setattr(eye, "pad_pulses", clean_channel)
    monkeypatch.setattr(eye, "strobe_at_pads", mode_pads)
    ideal["slicer"].update(sampling_offset_rise_ps=rise, sampling_offset_fall_ps=fall)
    result = timing.from_blocks(ideal)
    assert result["strobe_rise_ps"][8][4] == pytest.approx(250.0 - 12.0 + rise)
    assert result["strobe_fall_ps"][3][7] == pytest.approx(250.0 + 5.0 + fall)


@pytest.mark.parametrize("key", ["data_fall_ps", "strobe_first_toggle_ps"])
def test_missing_key(ideal, key):
    del ideal[key]
    with pytest.raises(eye.BlockFileError, match=f"no key {key}"):
        timing.from_blocks(ideal)


@pytest.mark.parametrize("name, message", [("missing.json", "no block file"), ("blocks_garbled.json", "not valid JSON")])
def test_command_line_fails_on_bad_input(tmp_path, name, message):
    run = subprocess.run([sys.executable, str(ROOT / "model" / "timing.py"), "--blocks", str(CASES / name),
                          "--out", str(tmp_path / "timing.json")], capture_output=True, text=True)
    assert run.returncode != 0
    assert message in run.stderr
    assert not (tmp_path / "timing.json").exists()


def test_command_line_fails_on_a_block_file_without_the_toggle_table(tmp_path, ideal):
    del ideal["strobe_first_toggle_ps"]
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(ideal))
    run = subprocess.run([sys.executable, str(ROOT / "model" / "timing.py"), "--blocks", str(path),
                          "--out", str(tmp_path / "timing.json")], capture_output=True, text=True)
    assert run.returncode != 0
    assert "no key strobe_first_toggle_ps" in run.stderr
    assert not (tmp_path / "timing.json").exists()
