# ------------------------------------------------------------------------
# test_strobe_start.py: first-cycle figures of the strobe start bench
# ------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("strobe_start", ROOT / "benches" / "strobe_start.py")
strobe_start = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(strobe_start)

STEP = 1e-12


def square(highs, period=1e-9, start=1e-9, tail=2e-9):
    """A differential clock whose nth cycle is high for highs[n], with 10 ps edges."""
    t = np.arange(0.0, start + len(highs) * period + tail, STEP)
    v = np.full(t.size, -0.5)
    for index, high in enumerate(highs):
        rise = start + index * period
        v = np.where((t >= rise) & (t < rise + high), 0.5, v)
    edge = int(round(10e-12 / STEP))
    v = np.convolve(v, np.ones(edge) / edge, mode="same")
    return t, v, np.zeros(t.size)


# ------------------------------------------------------------------------
# First and settled high times
# ------------------------------------------------------------------------

def test_first_cycles_and_settled_mean_are_read_in_order():
    highs = [430e-12, 460e-12, 470e-12, 480e-12] + [490e-12] * 12 + [300e-12]
    t, vp, vn = square(highs)
    found = strobe_start.cycle_figures(t, vp, vn, 32, "test")
    assert found["first"] == pytest.approx(highs[:4], abs=1e-12)
    assert found["settled"] == pytest.approx(490e-12, abs=1e-12)


def test_a_long_first_cycle_is_not_taken_for_a_short_one():
    highs = [520e-12, 470e-12, 480e-12, 485e-12] + [480e-12] * 12 + [300e-12]
    t, vp, vn = square(highs)
    found = strobe_start.cycle_figures(t, vp, vn, 32, "test")
    assert found["first"][0] == pytest.approx(520e-12, abs=2e-12)
    assert found["settled"] - found["first"][0] == pytest.approx(-40e-12, abs=2e-12)


def test_the_postamble_cycle_is_left_out_of_the_settled_mean():
    highs = [480e-12] * 16 + [300e-12]
    t, vp, vn = square(highs)
    assert strobe_start.cycle_figures(t, vp, vn, 32, "test")["settled"] == pytest.approx(480e-12, abs=1e-12)


def test_a_lost_cycle_fails():
    t, vp, vn = square([480e-12] * 10)
    with pytest.raises(strobe_start.StrobeError, match="whole strobe cycles"):
        strobe_start.cycle_figures(t, vp, vn, 32, "clk")


def test_a_flat_probe_fails():
    t = np.arange(0.0, 10e-9, STEP)
    with pytest.raises(Exception):
        strobe_start.cycle_figures(t, np.zeros(t.size), np.zeros(t.size), 32, "clk")


# ------------------------------------------------------------------------
# Bias node excursion
# ------------------------------------------------------------------------

def test_bias_shift_takes_the_largest_excursion_either_way():
    t = np.arange(0.0, 10e-9, STEP)
    v = np.full(t.size, 0.5)
    v[(t > 5e-9) & (t < 5.5e-9)] = 0.49
    v[(t > 7e-9) & (t < 7.5e-9)] = 0.53
    assert strobe_start.bias_shift(t, v, 4e-9, 9e-9) == pytest.approx(0.03, abs=1e-9)
    v = 1.0 - v
    assert strobe_start.bias_shift(t, v, 4e-9, 9e-9) == pytest.approx(0.03, abs=1e-9)


def test_bias_shift_needs_the_time_before_the_burst():
    t = np.arange(0.0, 10e-9, STEP)
    with pytest.raises(strobe_start.StrobeError):
        strobe_start.bias_shift(t, np.zeros(t.size), 0.0, 9e-9)
