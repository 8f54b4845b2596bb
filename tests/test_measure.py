# ------------------------------------------------------------------------
# test_measure.py: known-answer checks of the waveform measurements
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.measure import (MeasureError, compare_bits, crossings, differential_crossings,  # noqa: E402
                           energy_per_bit, eye_height, high_times, read_wrdata, sample_words)

CASES = ROOT / "tests" / "cases"
PS = 1e-12
NS = 1e-9


def pwl(corners, step=PS):
    """A piecewise-linear waveform through (time, value) corners, sampled on a fixed step."""
    times, levels = np.array(corners, dtype=float).T
    t = np.arange(times[0], times[-1] + step / 2, step)
    return t, np.interp(t, times, levels)


def nrz(levels, ui, start, edge, tail):
    """Bit k holds levels[k] from start + k * ui, with linear edges centred on the boundaries."""
    corners = [(start - tail, levels[0])]
    for k in range(1, len(levels)):
        boundary = start + k * ui
        corners += [(boundary - edge / 2, levels[k - 1]), (boundary + edge / 2, levels[k])]
    corners.append((start + len(levels) * ui + tail, levels[-1]))
    return pwl(corners)


# ------------------------------------------------------------------------
# read_wrdata
# ------------------------------------------------------------------------

@pytest.mark.parametrize("name, singlescale", [("measure_wrdata.txt", False),
                                               ("measure_wrdata_names.txt", False),
                                               ("measure_wrdata_single.txt", True),
                                               ("measure_wrdata_single_names.txt", True)])
def test_wrdata_layouts(name, singlescale):
    # ngspice 45 output of a 1 V, 1 ns ramp (a) into a 1 ns RC (b)
    found = read_wrdata(CASES / name, ["a", "b"], singlescale=singlescale)
    assert list(found) == ["a", "b"]
    t, a = found["a"]
    assert t.size == 62 and t[0] == 0 and t[-1] == pytest.approx(2 * NS, abs=1e-18)
    assert np.allclose(a, np.minimum(t / NS, 1), atol=1e-7)
    tb, b = found["b"]
    assert np.array_equal(t, tb)
    assert b[-1] == pytest.approx(1 - (1 - np.exp(-1)) * np.exp(-1), abs=2e-3)
    assert crossings(t, a, 0.5, "rise") == pytest.approx([0.5 * NS], abs=1e-16)


def test_wrdata_scale_mismatch():
    with pytest.raises(MeasureError, match="3 columns, expected 4"):
        read_wrdata(CASES / "measure_wrdata_single.txt", ["a", "b"], singlescale=False)
    with pytest.raises(MeasureError, match="4 columns, expected 3"):
        read_wrdata(CASES / "measure_wrdata.txt", ["a", "b"], singlescale=True)
    with pytest.raises(MeasureError, match="expected 2"):
        read_wrdata(CASES / "measure_wrdata.txt", ["a"])


@pytest.mark.parametrize("name, message", [("measure_bad_columns.txt", r":20: 3 columns"),
                                           ("measure_bad_text.txt", r":20: not a row of numbers"),
                                           ("measure_bad_time.txt", r"vector a: time does not increase at sample 21"),
                                           ("measure_bad_header.txt", r":10: not a row of numbers"),
                                           ("measure_bad_scale.txt", r"time columns differ in data row 30")])
def test_wrdata_garbled(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name, ["a", "b"])


def test_wrdata_missing_and_empty(tmp_path):
    with pytest.raises(MeasureError, match="no wrdata file"):
        read_wrdata(tmp_path / "absent.txt", ["a"])
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasureError, match="fewer than two rows"):
        read_wrdata(tmp_path / "empty.txt", ["a"])
    (tmp_path / "nan.txt").write_text(" 0 1\n 1 nan\n")
    with pytest.raises(MeasureError, match="NaN"):
        read_wrdata(tmp_path / "nan.txt", ["a"])
    with pytest.raises(MeasureError, match="no vector names"):
        read_wrdata(CASES / "measure_wrdata.txt", [])


# ------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------

def test_crossings_interpolated():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 2.0, 0.0, 2.0, 1.0]
    assert crossings(t, v, 0.5, "rise") == pytest.approx([0.25, 2.25], abs=1e-15)
    assert crossings(t, v, 0.5, "fall") == pytest.approx([1.75], abs=1e-15)
    assert crossings(t, v, 1.5, "rise") == pytest.approx([0.75, 2.75], abs=1e-15)
    assert crossings(t, v, 1.5, "fall") == pytest.approx([1.25, 3.5], abs=1e-15)
    assert crossings(t, v, 5.0, "rise").size == 0


def test_crossings_of_a_sine():
    t = np.arange(0, 3 * NS, PS)
    v = np.sin(2 * np.pi * t / NS)
    rises = crossings(t, v, 0.5, "rise")
    falls = crossings(t, v, 0.5, "fall")
    assert rises == pytest.approx(np.array([1, 13, 25]) / 12 * NS, abs=0.01 * PS)
    assert falls == pytest.approx(np.array([5, 17, 29]) / 12 * NS, abs=0.01 * PS)


def test_crossings_through_a_sample_at_level():
    assert crossings([0, 1, 2], [0, 1, 2], 1, "rise") == pytest.approx([1])
    assert crossings([0, 1, 2, 3], [0, 1, 1, 2], 1, "rise") == pytest.approx([1])
    assert crossings([0, 1, 2], [2, 1, 0], 1, "fall") == pytest.approx([1])
    assert crossings([0, 1, 2], [0, 1, 0], 1, "rise").size == 0
    assert crossings([0, 1, 2], [0, 1, 0], 1, "fall").size == 0


@pytest.mark.parametrize("edge", ["both", "Rise", "", None])
def test_crossings_bad_edge(edge):
    with pytest.raises(MeasureError, match="edge must be"):
        crossings([0, 1], [0, 1], 0.5, edge)


def test_crossings_bad_waveform():
    with pytest.raises(MeasureError, match="shape"):
        crossings([0, 1, 2], [0, 1], 0.5, "rise")
    with pytest.raises(MeasureError, match="NaN"):
        crossings([0, 1, 2], [0, np.nan, 1], 0.5, "rise")
    with pytest.raises(MeasureError, match="does not increase at sample 2"):
        crossings([0, 1, 1], [0, 1, 2], 0.5, "rise")
    with pytest.raises(MeasureError, match="two points"):
        crossings([0], [0], 0.5, "rise")
    with pytest.raises(MeasureError, match="level"):
        crossings([0, 1], [0, 1], "half", "rise")


def test_differential_crossings():
    t = [0.0, 1.0, 2.0, 3.0]
    vp = [0.4, 0.8, 0.4, 0.8]
    vn = [0.8, 0.4, 0.8, 0.4]
    assert differential_crossings(t, vp, vn, "rise") == pytest.approx([0.5, 2.5])
    assert differential_crossings(t, vp, vn, "fall") == pytest.approx([1.5])
    assert differential_crossings(t, vn, vp, "rise") == pytest.approx([1.5])
    with pytest.raises(MeasureError, match="edge must be"):
        differential_crossings(t, vp, vn, "up")


# ------------------------------------------------------------------------
# sample_words and compare_bits
# ------------------------------------------------------------------------

WORDS = [[1, 0, 1, 1, 0, 0, 1, 0],
         [0, 1, 1, 0, 1, 0, 0, 0],
         [1, 1, 1, 0, 0, 1, 0, 1]]


def deserializer(words, vdd):
    """rck rising through vdd/2 at 4k + 1 ns; the q outputs change at 4k ns."""
    rck_corners, q_corners = [(0, 0)], [[(0, 0)] for _ in range(8)]
    for k, word in enumerate(words):
        start = 4 * k * NS
        rck_corners += [(start + 0.95 * NS, 0), (start + 1.05 * NS, vdd),
                        (start + 2.95 * NS, vdd), (start + 3.05 * NS, 0)]
        for bit, corners in zip(word, q_corners):
            corners += [(start + 0.1 * NS, corners[-1][1]), (start + 0.2 * NS, bit * vdd)]
    end = 4 * len(words) * NS
    t, rck = pwl(rck_corners + [(end, 0)])
    qs = [pwl(corners + [(end, corners[-1][1])])[1] for corners in q_corners]
    return t, rck, qs


def test_sample_words_known():
    t, rck, qs = deserializer(WORDS, 1.2)
    assert sample_words(t, rck, qs, 1.2) == WORDS
    assert sample_words(t, rck, qs[::-1], 1.2) == [word[::-1] for word in WORDS]


def test_sample_words_thresholds():
    # The rck ramp crosses 0.3 V at 0.5 ns and 0.6 V at 1 ns.
    # The q outputs are low at 0.5 ns and at 0.65 V or 0.55 V by 1 ns.
    t = np.arange(0, 2 * NS, PS)
    rck = np.interp(t, [0, 2 * NS], [0, 1.2])
    q = np.interp(t, [0, 0.7 * NS, 0.8 * NS, 2 * NS], [0, 0, 0.65, 0.65])
    low = np.full_like(t, 0.55)
    assert sample_words(t, rck, [q, low] + [q] * 6, 1.2) == [[1, 0, 1, 1, 1, 1, 1, 1]]
    assert sample_words(t, rck, [low] * 7 + [q], 1.2) == [[0, 0, 0, 0, 0, 0, 0, 1]]


def test_sample_words_errors():
    t, rck, qs = deserializer(WORDS, 1.2)
    with pytest.raises(MeasureError, match="expected 8 outputs"):
        sample_words(t, rck, qs[:7], 1.2)
    with pytest.raises(MeasureError, match="never rises"):
        sample_words(t, np.zeros_like(t), qs, 1.2)
    with pytest.raises(MeasureError, match="shape"):
        sample_words(t, rck, [qs[0][:-1]] + qs[1:], 1.2)
    with pytest.raises(MeasureError, match="vdd"):
        sample_words(t, rck, qs, 0)


SENT = [bit for word in WORDS for bit in word]


def test_compare_bits_exact():
    assert compare_bits(WORDS, SENT) == (0, 24)
    assert compare_bits(WORDS[:2], SENT) == (0, 16)
    assert compare_bits([], SENT) == (0, 0)


def test_compare_bits_counts_errors():
    flipped = [list(word) for word in WORDS]
    flipped[1][0] ^= 1
    flipped[2][7] ^= 1
    assert compare_bits(flipped, SENT) == (2, 24)
    reversed_words = [word[::-1] for word in WORDS]
    assert compare_bits(reversed_words, SENT) == (16, 24)
    shifted = WORDS[1:] + WORDS[:1]
    assert compare_bits(shifted, SENT) == (14, 24)


def test_compare_bits_beyond_sent():
    assert compare_bits(WORDS + [WORDS[0]], SENT) == (8, 32)
    assert compare_bits(WORDS, SENT[:20]) == (4, 24)
    assert compare_bits(WORDS, []) == (24, 24)


def test_compare_bits_garbled():
    with pytest.raises(MeasureError, match="8-bit"):
        compare_bits([WORDS[0][:7]], SENT)
    with pytest.raises(MeasureError, match="0 and 1"):
        compare_bits([[2, 0, 0, 0, 0, 0, 0, 0]], SENT)
    with pytest.raises(MeasureError, match="sent_bits"):
        compare_bits(WORDS, [0, 1, 3])


# ------------------------------------------------------------------------
# eye_height
# ------------------------------------------------------------------------

UI = 500 * PS
PATTERN = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 1, 0, 0, 1, 0, 1, 0]


def eye(levels, delay, tail=2 * NS):
    return nrz(levels, UI, 1 * NS + delay, 100 * PS, tail)


def test_eye_height_clean():
    t, v = eye([0.2 if bit else -0.2 for bit in PATTERN], 137 * PS)
    height, offset = eye_height(t, v, PATTERN, UI, 1 * NS, 200)
    assert height == pytest.approx(0.4, abs=1e-12)
    assert offset == pytest.approx(137 * PS, abs=1 * PS)


def test_eye_height_latency_beyond_a_ui():
    t, v = eye([0.2 if bit else -0.2 for bit in PATTERN], 1.2 * NS, tail=3 * NS)
    height, offset = eye_height(t, v, PATTERN, UI, 1 * NS, 1300)
    assert height == pytest.approx(0.4, abs=1e-12)
    assert offset == pytest.approx(1.2 * NS, abs=1 * PS)
    closed, _ = eye_height(t, v, PATTERN, UI, 1 * NS, 0)
    assert closed < 0


@pytest.mark.parametrize("position", [1, 18])
def test_eye_height_weak_one(position):
    levels = [0.2 if bit else -0.2 for bit in PATTERN]
    levels[position] = 0.05
    t, v = eye(levels, 0)
    assert eye_height(t, v, PATTERN, UI, 1 * NS, 100)[0] == pytest.approx(0.25, abs=1e-12)


@pytest.mark.parametrize("position", [0, 19])
def test_eye_height_weak_zero(position):
    levels = [0.2 if bit else -0.2 for bit in PATTERN]
    levels[position] = -0.03
    t, v = eye(levels, 0)
    assert eye_height(t, v, PATTERN, UI, 1 * NS, 100)[0] == pytest.approx(0.23, abs=1e-12)


def test_eye_height_asymmetric_levels():
    t, v = eye([0.5 if bit else 0.1 for bit in PATTERN], 0)
    assert eye_height(t, v, PATTERN, UI, 1 * NS, 50)[0] == pytest.approx(0.4, abs=1e-12)


def test_eye_height_inverted_data():
    t, v = eye([0.2 if bit else -0.2 for bit in PATTERN], 0)
    height, _ = eye_height(t, -v, PATTERN, UI, 1 * NS, 100)
    assert height == pytest.approx(-0.4, abs=1e-12)


def test_eye_height_bits_outside_waveform():
    # The waveform runs from -1 ns to 11.05 ns, and bit 19 is centred at 10.75 ns.
    t, v = eye([0.2 if bit else -0.2 for bit in PATTERN], 0)
    kept = t < 11.05 * NS
    t, v = t[kept], v[kept]
    with pytest.raises(MeasureError, match="bit 19 .* has no sample"):
        eye_height(t, v, PATTERN, UI, 1 * NS, 100)
    with pytest.raises(MeasureError, match="bit 0 .* has no sample"):
        eye_height(t, v, PATTERN, UI, -1.2 * NS, 0)
    assert eye_height(t, v, PATTERN, UI, 1 * NS, 0)[0] == pytest.approx(0.4, abs=1e-12)


def test_eye_height_bad_arguments():
    t, v = eye([0.2 if bit else -0.2 for bit in PATTERN], 0)
    with pytest.raises(MeasureError, match="one '1' and one '0'"):
        eye_height(t, v, [1] * 20, UI, 1 * NS, 100)
    with pytest.raises(MeasureError, match="0 and 1"):
        eye_height(t, v, PATTERN[:-1] + [2], UI, 1 * NS, 100)
    with pytest.raises(MeasureError, match="ui must be positive"):
        eye_height(t, v, PATTERN, 0, 1 * NS, 100)
    with pytest.raises(MeasureError, match="search_ps not negative"):
        eye_height(t, v, PATTERN, UI, 1 * NS, -1)


# ------------------------------------------------------------------------
# energy_per_bit
# ------------------------------------------------------------------------

def test_energy_constant_supplies():
    t = np.linspace(0, 20 * NS, 2001)
    dq = np.full_like(t, 1e-3)
    dqs = np.full_like(t, 8e-3)
    energy = energy_per_bit(t, [dq, dqs], [1.2, 1.1], 5 * NS, 15 * NS, 20, [1, 1 / 8])
    assert energy == pytest.approx((1.2e-3 + 1.1e-3) * 10 * NS / 20, rel=1e-12, abs=0)
    swapped = energy_per_bit(t, [dq, dqs], [1.2, 1.1], 5 * NS, 15 * NS, 20, [1 / 8, 1])
    assert swapped == pytest.approx((1.2e-3 / 8 + 8.8e-3) * 10 * NS / 20, rel=1e-12, abs=0)


def test_energy_window_between_samples():
    # The window ends fall between samples.
    t = np.linspace(0, 1 * NS, 11)
    current = t / NS * 1e-3
    voltage = 1 + 0.1 * t / NS
    energy = energy_per_bit(t, [current], [voltage], 0.25 * NS, 0.75 * NS, 1, [1])
    exact = 1e-3 * NS * ((0.75**2 - 0.25**2) / 2 + 0.1 * (0.75**3 - 0.25**3) / 3)
    assert energy == pytest.approx(exact, rel=1e-3, abs=0)
    constant = energy_per_bit(t, [current], [1.0], 0.25 * NS, 0.75 * NS, 4, [1])
    assert constant == pytest.approx(1e-3 * NS * (0.75**2 - 0.25**2) / 2 / 4, rel=1e-12, abs=0)


def test_energy_by_supply_name():
    t = np.linspace(0, 10 * NS, 101)
    currents = {"vdd_dq": np.full_like(t, 2e-3), "vdd_dqs": np.full_like(t, 4e-3)}
    energy = energy_per_bit(t, currents, {"vdd_dqs": 1.2, "vdd_dq": 1.2}, 0, 10 * NS, 10,
                            {"vdd_dqs": 1 / 8, "vdd_dq": 1})
    assert energy == pytest.approx(1.2 * 2.5e-3 * 10 * NS / 10, rel=1e-12, abs=0)
    with pytest.raises(MeasureError, match="same supplies"):
        energy_per_bit(t, currents, {"vdd_dq": 1.2}, 0, 10 * NS, 10, {"vdd_dq": 1, "vdd_dqs": 1})


def test_energy_errors():
    t = np.linspace(0, 10 * NS, 101)
    current = np.full_like(t, 1e-3)
    with pytest.raises(MeasureError, match="window is empty"):
        energy_per_bit(t, [current], [1.2], 5 * NS, 5 * NS, 10, [1])
    with pytest.raises(MeasureError, match="window is empty"):
        energy_per_bit(t, [current], [1.2], 6 * NS, 5 * NS, 10, [1])
    with pytest.raises(MeasureError, match="not inside the waveform"):
        energy_per_bit(t, [current], [1.2], 5 * NS, 11 * NS, 10, [1])
    with pytest.raises(MeasureError, match="not inside the waveform"):
        energy_per_bit(t, [current], [1.2], 20 * NS, 30 * NS, 10, [1])
    with pytest.raises(MeasureError, match="bits must be positive"):
        energy_per_bit(t, [current], [1.2], 0, 10 * NS, 0, [1])
    with pytest.raises(MeasureError, match="one voltage and one weight"):
        energy_per_bit(t, [current, current], [1.2], 0, 10 * NS, 10, [1, 1])
    with pytest.raises(MeasureError, match="one voltage and one weight"):
        energy_per_bit(t, [], [], 0, 10 * NS, 10, [])
    with pytest.raises(MeasureError, match="currents must be positive"):
        energy_per_bit(t, [-current], [1.2], 0, 10 * NS, 10, [1])
    with pytest.raises(MeasureError, match="shape"):
        energy_per_bit(t, [current[:-1]], [1.2], 0, 10 * NS, 10, [1])


# ------------------------------------------------------------------------
# high_times
# ------------------------------------------------------------------------

def clock(rises, falls, edge=40 * PS, end=4 * NS):
    """vp - vn of 0.4 V swing with linear edges centred on the given crossings."""
    corners = [(0, -0.2)]
    for rise, fall in zip(rises, falls + [None]):
        corners += [(rise - edge / 2, -0.2), (rise + edge / 2, 0.2)]
        if fall is not None:
            corners += [(fall - edge / 2, 0.2), (fall + edge / 2, -0.2)]
    t, v = pwl(corners + [(end, corners[-1][1])])
    return t, 0.6 + v / 2, 0.6 - v / 2


def test_high_times_known():
    t, vp, vn = clock([0.2 * NS, 1.2 * NS, 2.2 * NS, 3.2 * NS], [0.65 * NS, 1.7 * NS, 2.75 * NS])
    high, period = high_times(t, vp, vn)
    assert high == pytest.approx([0.45 * NS, 0.5 * NS, 0.55 * NS], abs=1e-16)
    assert period == pytest.approx([1 * NS, 1 * NS, 1 * NS], abs=1e-16)


def test_high_times_swapped_pair():
    t, vp, vn = clock([0.2 * NS, 1.2 * NS, 2.2 * NS, 3.2 * NS], [0.65 * NS, 1.7 * NS, 2.75 * NS])
    high, period = high_times(t, vn, vp)
    assert high == pytest.approx([0.55 * NS, 0.5 * NS], abs=1e-16)
    assert period == pytest.approx([1.05 * NS, 1.05 * NS], abs=1e-16)


def test_high_times_uneven_periods():
    t, vp, vn = clock([0.2 * NS, 1.1 * NS, 2.2 * NS], [0.6 * NS, 1.5 * NS])
    high, period = high_times(t, vp, vn)
    assert high == pytest.approx([0.4 * NS, 0.4 * NS], abs=1e-16)
    assert period == pytest.approx([0.9 * NS, 1.1 * NS], abs=1e-16)


def test_high_times_too_short():
    t, vp, vn = clock([0.2 * NS], [0.65 * NS])
    with pytest.raises(MeasureError, match="no whole cycle"):
        high_times(t, vp, vn)
    with pytest.raises(MeasureError, match="shape"):
        high_times(t, vp, vn[:-1])


# ------------------------------------------------------------------------
# pulse_width, step_response, transfer
# ------------------------------------------------------------------------

from model.measure import (aperture, decisions, edge_offsets, eye_envelope, paired_offsets,  # noqa: E402
                           pulse_width, sent_transitions, step_response, threshold, transfer,
                           transition_offsets)


def test_pulse_width_reads_a_lone_one_and_a_lone_zero():
    t, v = nrz([-1, -1, 1, -1, -1, 1, 1, -1, 1, 1], 500 * PS, 1 * NS, 50 * PS, 1 * NS)
    zero = np.zeros_like(v)
    assert pulse_width(t, v, zero, 1 * NS, "one") == pytest.approx(500 * PS, abs=1 * PS)
    assert pulse_width(t, v, zero, 4.2 * NS, "zero") == pytest.approx(500 * PS, abs=1 * PS)
    assert pulse_width(t, v, zero, 3 * NS, "one") == pytest.approx(1000 * PS, abs=1 * PS)


def test_pulse_width_fails_without_a_pulse():
    t, v = pwl([(0, -1), (2 * NS, -1)])
    with pytest.raises(MeasureError):
        pulse_width(t, v, np.zeros_like(v), 0, "one")
    with pytest.raises(MeasureError):
        pulse_width(t, v, np.zeros_like(v), 0, "half")


def test_step_response_removes_the_baseline_and_scales_by_the_step():
    t, x = pwl([(0, 0.1), (1 * NS, 0.1), (1.01 * NS, 0.3), (3 * NS, 0.3)])
    _, y = pwl([(0, 0.5), (1.005 * NS, 0.5), (1.205 * NS, 1.3), (3 * NS, 1.3)])
    response, size = step_response(t, x, y, 0.2 * NS, 2.5 * NS, 100 * PS, 2 * PS)
    assert size == pytest.approx(0.2)
    assert response[0] == pytest.approx(0.0, abs=1e-9)
    assert response[50 + 50] == pytest.approx(0.4, abs=0.01)
    assert response[-1] == pytest.approx(0.8, abs=1e-6)


def test_step_response_of_a_falling_step_has_a_negative_size():
    t, x = pwl([(0, 0.3), (1 * NS, 0.3), (1.01 * NS, 0.1), (3 * NS, 0.1)])
    _, y = pwl([(0, 0.5), (1.005 * NS, 0.5), (1.205 * NS, -0.3), (3 * NS, -0.3)])
    response, size = step_response(t, x, y, 0.2 * NS, 2.5 * NS, 100 * PS, 2 * PS)
    assert size == pytest.approx(-0.2)
    assert response[-1] / size == pytest.approx(4.0, rel=1e-6)


def test_step_response_fails_without_a_step():
    t, x = pwl([(0, 0.1), (3 * NS, 0.1)])
    with pytest.raises(MeasureError):
        step_response(t, x, x, 0.2 * NS, 2.5 * NS, 100 * PS, 2 * PS)


def test_transfer_reads_a_ramp_either_way():
    t, x = pwl([(0, -0.2), (10 * NS, 0.2), (20 * NS, -0.2)])
    y = 3 * x - 0.1 * x ** 2
    grid = np.array([-0.2, -0.1, 0.0, 0.15])
    assert transfer(t, x, y, 0, 10 * NS, grid) == pytest.approx(3 * grid - 0.1 * grid ** 2, abs=1e-6)
    assert transfer(t, x, y, 10 * NS, 20 * NS, grid) == pytest.approx(3 * grid - 0.1 * grid ** 2, abs=1e-6)


def test_transfer_fails_outside_the_sweep_or_on_a_turn():
    t, x = pwl([(0, -0.2), (10 * NS, 0.2), (20 * NS, -0.2)])
    with pytest.raises(MeasureError):
        transfer(t, x, x, 0, 10 * NS, [-0.3, 0.0])
    with pytest.raises(MeasureError):
        transfer(t, x, x, 0, 20 * NS, [0.0])


# ------------------------------------------------------------------------
# Slicer decisions, threshold and aperture
# ------------------------------------------------------------------------

def test_decisions_name_the_node_that_falls_first():
    t = np.arange(0, 3 * NS, PS)
    on = np.where((t > 0.2 * NS) & (t < 0.8 * NS), 0.0, 1.2)
    op = np.where((t > 1.3 * NS) & (t < 1.8 * NS), 0.0, 1.2)
    found = decisions(t, [0.15 * NS, 1.2 * NS, 2.2 * NS], on, op, 0.6, 0.5 * NS)
    assert [side for side, _ in found] == [0, 1, -1]
    assert found[0][1] == pytest.approx(50 * PS, abs=2 * PS)
    assert found[1][1] == pytest.approx(100 * PS, abs=2 * PS)
    assert found[2][1] == np.inf


def test_threshold_is_midway_and_fails_without_a_turn():
    assert threshold([-2, -1, 0, 1, 2], [0, 0, 0, 1, 1]) == pytest.approx(0.5)
    assert threshold([-2, -1, 0, 1, 2], [0, 1, 1, 1, 1]) == pytest.approx(-1.5)
    # a band that decides either way is split in the middle
    assert threshold([-2, -1, 0, 1, 2], [0, 1, 0, 1, 1]) == pytest.approx(-0.5)
    with pytest.raises(MeasureError):
        threshold([-2, -1, 0], [1, 1, 1])
    with pytest.raises(MeasureError):
        threshold([0, -1, -2], [0, 1, 1])


def test_aperture_spans_the_slow_decisions():
    offsets = np.arange(-20, 21) * 2 * PS
    times = 50 * PS + 20 * PS * np.exp(-((offsets - 10 * PS) / (10 * PS)) ** 2)
    sides = (offsets < 10 * PS).astype(int)
    width, centre = aperture(offsets, times, sides, 1.1)
    # 70 * exp(-u^2) reaches 55 ps at u = sqrt(ln 4)
    assert width == pytest.approx(2 * 10 * PS * np.sqrt(np.log(4)), abs=1 * PS)
    assert centre == pytest.approx(9 * PS, abs=0.5 * PS)


def test_aperture_fails_when_nothing_is_slow_or_the_sides_are_mixed():
    offsets = np.arange(-10, 11) * 2 * PS
    flat = np.full(offsets.shape, 50 * PS)
    sides = (offsets < 0).astype(int)
    with pytest.raises(MeasureError):
        aperture(offsets, flat, sides, 1.1)
    with pytest.raises(MeasureError):
        aperture(offsets, flat * (1 + (offsets == 0)), 1 - sides, 1.1)


# ------------------------------------------------------------------------
# Eye at the slicer inputs and strobe position
# ------------------------------------------------------------------------

def burst_wave(bits, first_bit, delay, extra):
    """Slicer inputs of a burst after an idle low: each transition crosses delay plus its own extra
    after its boundary, with 50 ps ramps."""
    index, rise = sent_transitions(bits)
    corners = [(0, -1.0)]
    for number, (bit, rising) in enumerate(zip(index, rise)):
        time = first_bit + bit * 500 * PS + delay + extra[number]
        corners += [(time - 25 * PS, -1.0 if rising else 1.0), (time + 25 * PS, 1.0 if rising else -1.0)]
    corners.append((corners[-1][0] + 5 * NS, corners[-1][1]))
    return pwl(corners)


def test_sent_transitions_start_from_the_idle():
    index, rise = sent_transitions([0, 1, 1, 0, 0, 1])
    assert index.tolist() == [1, 3, 5] and rise.tolist() == [True, False, True]
    index, rise = sent_transitions([1, 1, 0], idle=0)
    assert index.tolist() == [0, 2] and rise.tolist() == [True, False]
    with pytest.raises(MeasureError):
        sent_transitions([0, 2, 1])


@pytest.mark.parametrize("late", [1, 4])
def test_a_late_crossing_sets_the_same_centre_through_lane_and_model(late):
    # Every crossing 1600 ps after its boundary and one 60 ps later. The lane's path reads the
    # waveform, the model's takes the offsets; both give early 1660, late 2100 and centre 1880 ps.
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0]
    index, rise = sent_transitions(bits)
    extra = np.zeros(index.size)
    extra[late] = 60 * PS
    t, v = burst_wave(bits, 1 * NS, 1600 * PS, extra)
    offsets, found_rise = transition_offsets(t, v, np.zeros_like(v), bits, 1 * NS, 500 * PS, 3 * NS)
    assert found_rise.tolist() == rise.tolist()
    assert offsets == pytest.approx(1600 * PS + extra, abs=0.1 * PS)
    lane = eye_envelope(offsets, 500 * PS, first=0)
    model = eye_envelope(1600 * PS + extra, 500 * PS, first=0)
    for found in (lane, model):
        assert found["early"] == pytest.approx(1660 * PS, abs=0.1 * PS)
        assert found["late"] == pytest.approx(2100 * PS, abs=0.1 * PS)
        assert found["centre"] == pytest.approx(1880 * PS, abs=0.1 * PS)
        assert found["width"] == pytest.approx(440 * PS, abs=0.1 * PS)
    # the old fold of every crossing into one UI read the widest gap, not this centre
    assert lane["centre"] == pytest.approx(model["centre"], abs=0.1 * PS)


def test_the_first_rise_after_the_idle_is_reported_apart():
    # the first rise 145 ps late and an early fall 20 ps early: the eye without the first rise
    # keeps the fall's 20 ps, and the first rise stands 145 ps after the other rises
    bits = [0, 1, 0, 1, 1, 0, 0, 1, 0, 0]
    index, rise = sent_transitions(bits)
    extra = np.zeros(index.size)
    extra[0], extra[1] = 145 * PS, -20 * PS
    found = eye_envelope(1500 * PS + extra, 500 * PS, first=0)
    assert found["width"] == pytest.approx((500 - 165) * PS, abs=0.01 * PS)
    assert found["width_without_first"] == pytest.approx(480 * PS, abs=0.01 * PS)
    assert found["first_offset"] == pytest.approx(1645 * PS, abs=0.01 * PS)


def test_eye_envelope_guards_both_sides():
    found = eye_envelope([0.0, 10.0, -5.0], 500.0, early_guard=[1.0, 2.0, 3.0], late_guard=[4.0, 5.0, 6.0])
    assert (found["early"], found["late"]) == pytest.approx((12.0, 489.0))
    swapped = eye_envelope([0.0, 10.0, -5.0], 500.0, early_guard=[4.0, 5.0, 6.0], late_guard=[1.0, 2.0, 3.0])
    assert (swapped["early"], swapped["late"]) == pytest.approx((15.0, 492.0))
    with pytest.raises(MeasureError):
        eye_envelope([1.0], 500.0)
    with pytest.raises(MeasureError):
        eye_envelope([1.0, float("nan")], 500.0)


def test_a_lost_crossing_fails_the_pairing():
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0]
    t, v = burst_wave(bits, 1 * NS, 1600 * PS, np.zeros(sent_transitions(bits)[0].size))
    with pytest.raises(MeasureError, match="crossings for"):
        transition_offsets(t, v, np.zeros_like(v), bits + [1, 0, 1], 1 * NS, 500 * PS, 3 * NS)
    with pytest.raises(MeasureError, match="lost or added"):
        paired_offsets([1.6 * NS, 2.8 * NS, 2.9 * NS], [0.0, 0.5 * NS, 1.0 * NS], 3 * NS, 500 * PS, "test")
    with pytest.raises(MeasureError):
        transition_offsets(t, v, np.zeros_like(v)[:-1], bits, 1 * NS, 500 * PS, 3 * NS)


@pytest.mark.parametrize("first_late", [30.0, -30.0])
def test_strobe_edges_against_their_driver_edges(first_late):
    # a clock 1300 ps behind its driver edges, the first rise late or early by first_late
    corners = [(0, -1.0)]
    for cycle in range(8):
        rise = 1 * NS + cycle * 1 * NS + 1300 * PS + (first_late * PS if cycle == 0 else 0.0)
        fall = 1 * NS + cycle * 1 * NS + 500 * PS + 1300 * PS
        corners += [(rise - 25 * PS, -1.0), (rise + 25 * PS, 1.0), (fall - 25 * PS, 1.0), (fall + 25 * PS, -1.0)]
    corners.append((20 * NS, -1.0))
    t, v = pwl(corners)
    found = edge_offsets(t, v, np.zeros_like(v), 1 * NS, 8, 500 * PS, 3 * NS)
    assert found["rise"] == pytest.approx([1300 * PS + first_late * PS] + [1300 * PS] * 7, abs=0.1 * PS)
    assert found["fall"] == pytest.approx([1300 * PS] * 8, abs=0.1 * PS)


def test_strobe_edges_after_a_toggling_preamble():
    """Two preamble cycles ahead of the burst, 1300 ps behind the driver, the first data rise
    40 ps late: the preamble crossings reach the node after the first data edge left the driver,
    so without lead every offset would move by a period."""
    corners = [(0, -1.0)]
    for cycle in range(-2, 8):
        rise = 3 * NS + cycle * 1 * NS + 1300 * PS + (40 * PS if cycle == 0 else 0.0)
        fall = 3 * NS + cycle * 1 * NS + 500 * PS + 1300 * PS
        corners += [(rise - 25 * PS, -1.0), (rise + 25 * PS, 1.0), (fall - 25 * PS, 1.0), (fall + 25 * PS, -1.0)]
    corners.append((20 * NS, -1.0))
    t, v = pwl(corners)
    found = edge_offsets(t, v, np.zeros_like(v), 3 * NS, 8, 500 * PS, 3 * NS, lead=2)
    assert found["rise"] == pytest.approx([1340 * PS] + [1300 * PS] * 7, abs=0.1 * PS)
    assert found["fall"] == pytest.approx([1300 * PS] * 8, abs=0.1 * PS)
    unpaired = edge_offsets(t, v, np.zeros_like(v), 3 * NS, 8, 500 * PS, 3 * NS)
    assert unpaired["rise"][0] == pytest.approx(300 * PS, abs=0.1 * PS)
    with pytest.raises(MeasureError):
        edge_offsets(t, v, np.zeros_like(v), 3 * NS, 8, 500 * PS, 3 * NS, lead=-1)


def test_transfer_allows_small_ripple_on_the_sweep():
    t, x = pwl([(0, -0.2), (10 * NS, 0.2)])
    ripple = x + 0.5e-3 * np.sin(t / (50 * PS))
    grid = np.array([-0.15, 0.0, 0.15])
    assert transfer(t, ripple, 2 * ripple, 0, 10 * NS, grid) == pytest.approx(2 * grid, abs=1e-6)


from model import measure  # noqa: E402


def test_transition_times_of_known_ramps():
    t = np.linspace(0, 4e-9, 4001)
    # rise 0 to 1 V over 100 ps at 1 ns, fall over 200 ps at 3 ns
    v = np.interp(t, [0, 1e-9, 1.1e-9, 3e-9, 3.2e-9, 4e-9], [0, 0, 1, 1, 0, 0])
    rise = measure.transition_times(t, v, 0.2, 0.8, "rise")
    fall = measure.transition_times(t, v, 0.2, 0.8, "fall")
    assert rise == pytest.approx([60e-12], abs=0.1e-12)
    assert fall == pytest.approx([120e-12], abs=0.1e-12)
    with pytest.raises(measure.MeasureError, match="no full rise"):
        measure.transition_times(t, v, 0.2, 0.8, "rise", after=2e-9)


def test_transition_times_refuse_swapped_levels_and_a_missing_edge():
    t = np.linspace(0, 1e-9, 101)
    v = np.interp(t, [0, 0.5e-9, 0.6e-9], [0, 0, 0.5])
    with pytest.raises(measure.MeasureError, match="rise from low to high"):
        measure.transition_times(t, v, 0.8, 0.2, "rise")
    with pytest.raises(measure.MeasureError, match="no full rise"):
        measure.transition_times(t, v, 0.2, 0.8, "rise")
