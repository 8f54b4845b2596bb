# ------------------------------------------------------------------------
# test_stimulus.py: PRBS7 sequence and driver PWL timing
# ------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import stimulus  # noqa: E402
from model.stimulus import RAMP, UI  # noqa: E402

START = 5e-9
TOLERANCE = 0.5e-12


# ------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------

def points(text):
    numbers = [float(word) for word in re.findall(r"[-+]?\d+\.?\d*(?:e[-+]?\d+)?", text.replace("\n+", " "))]
    return list(zip(numbers[::2], numbers[1::2]))


def crossings(text, level=0.5):
    """(time, direction) of every crossing of level, +1 rising and -1 falling."""
    found = []
    pairs = points(text)
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


def value_at(text, time):
    pairs = points(text)
    for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1
    return pairs[-1][1]


def ramps(text):
    pairs = points(text)
    return [t1 - t0 for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]) if v0 != v1]


def same(found, expected):
    return len(found) == len(expected) and all(
        direction == want and abs(time - at) <= TOLERANCE for (time, direction), (at, want) in zip(found, expected))


def dq_problems(level, enable, bits, start=START):
    problems = []
    expected = [(start + index * UI, 1 if bit else -1)
                for index, (previous, bit) in enumerate(zip(bits, bits[1:]), 1) if bit != previous]
    if not same(crossings(level), expected):
        problems.append("data edges")
    if not same(crossings(enable), [(start, 1), (start + len(bits) * UI, -1)]):
        problems.append("enable edges")
    if any(abs(value_at(level, start + (index + 0.5) * UI) - bit) > 1e-9 for index, bit in enumerate(bits)):
        problems.append("bit values")
    return problems


def dqs_problems(true, complement, enable, count, start=START, preamble="static"):
    problems = []
    first = -4 if preamble == "toggle" else 0
    expected = [(start + index * UI, 1 if index % 2 == 0 else -1) for index in range(first, count + 2)]
    if not same(crossings(true), expected):
        problems.append("DQS_t edges")
    if not same(crossings(complement), [(time, -direction) for time, direction in expected]):
        problems.append("DQS_c edges")
    if not same(crossings(enable), [(start - 4 * UI, 1), (start + (count + 2) * UI, -1)]):
        problems.append("enable edges")
    low = start - UI / 2
    if value_at(true, low) != 0 or value_at(complement, low) != 1:
        problems.append("preamble levels")
    if preamble == "static" and (value_at(true, start - 3 * UI) != 0 or value_at(complement, start - 3 * UI) != 1):
        problems.append("static preamble levels")
    return problems


# ------------------------------------------------------------------------
# PRBS7
# ------------------------------------------------------------------------

def test_prbs7_period_is_127():
    bits = stimulus.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert all(bits[shift:shift + 127] != bits[:127] for shift in range(1, 127))


def test_prbs7_first_bits():
    assert "".join(map(str, stimulus.prbs7(32))) == "00000010000011000010100011110010"
    assert "".join(map(str, stimulus.prbs7(8, seed=0b0000001))) == "00000110"


def test_prbs7_has_longest_runs():
    text = "".join(map(str, stimulus.prbs7(254)))
    assert "1111111" in text and "11111111" not in text
    assert "000000" in text and "0000000" not in text


@pytest.mark.parametrize("count, seed", [(-1, 0x7F), (2.5, 0x7F), (True, 0x7F), (8, 0), (8, 128), (8, -3), (8, "7f")])
def test_prbs7_bad_arguments(count, seed):
    with pytest.raises(stimulus.StimulusError):
        stimulus.prbs7(count, seed)


def test_aggressors_are_other_phases():
    victim = stimulus.prbs7(128)
    first, second = (stimulus.aggressor_bits(128, phase) for phase in stimulus.PHASES)
    assert len(set(map(tuple, (victim, first, second)))) == 3
    sequence = stimulus.prbs7(127 + 128)
    assert first == sequence[stimulus.PHASES[0]:stimulus.PHASES[0] + 128]


# ------------------------------------------------------------------------
# DQ timing
# ------------------------------------------------------------------------

def test_dq_edges():
    bits = stimulus.prbs7(32)
    level, enable = stimulus.dq_pwl(bits, START)
    assert dq_problems(level, enable, bits) == []
    assert all(abs(ramp - RAMP) < 1e-15 for ramp in ramps(level) + ramps(enable))


def test_dq_check_rejects_wrong_timing():
    bits = stimulus.prbs7(32)
    assert dq_problems(*stimulus.dq_pwl([1 - bit for bit in bits], START), bits)
    assert dq_problems(*stimulus.dq_pwl(bits, START, ui=2 * UI), bits)
    assert dq_problems(*stimulus.dq_pwl(bits, START, ui=UI + 2e-12), bits)
    assert dq_problems(*stimulus.dq_pwl(bits, START + UI), bits)


def test_aggressor_burst_timing():
    level, enable = stimulus.aggressor_pwl(32, START, stimulus.PHASES[1])
    assert dq_problems(level, enable, stimulus.aggressor_bits(32, stimulus.PHASES[1])) == []


# ------------------------------------------------------------------------
# DQS timing
# ------------------------------------------------------------------------

def test_dqs_edges_preamble_and_postamble():
    true, complement, enable = stimulus.dqs_pwl(16, START)
    assert dqs_problems(true, complement, enable, 16) == []
    assert value_at(true, START + 16.5 * UI) == 1
    assert value_at(true, START + 17.5 * UI) == 0


def test_dqs_check_rejects_wrong_timing():
    true, complement, enable = stimulus.dqs_pwl(16, START)
    assert dqs_problems(complement, true, enable, 16)
    assert dqs_problems(*stimulus.dqs_pwl(16, START, ui=2 * UI), 16)
    assert dqs_problems(*stimulus.dqs_pwl(16, START, ui=UI + 2e-12), 16)
    assert dqs_problems(*stimulus.dqs_pwl(14, START), 16)


def test_dqs_toggling_preamble():
    """Two whole strobe cycles ahead of the first data edge: rising at start - 4 UI and - 2 UI."""
    true, complement, enable = stimulus.dqs_pwl(16, START, preamble="toggle")
    assert dqs_problems(true, complement, enable, 16, preamble="toggle") == []
    rising = [time for time, direction in crossings(true) if direction > 0]
    assert abs(rising[0] - (START - 4 * UI)) <= TOLERANCE and abs(rising[2] - START) <= TOLERANCE
    assert value_at(true, START - 3.5 * UI) == 1 and value_at(true, START - 2.5 * UI) == 0


def test_dqs_modes_differ():
    static = stimulus.dqs_pwl(16, START)
    toggle = stimulus.dqs_pwl(16, START, preamble="toggle")
    assert dqs_problems(*toggle, 16)
    assert dqs_problems(*static, 16, preamble="toggle")


@pytest.mark.parametrize("preamble", ["toggling", "", None, 1])
def test_dqs_unknown_preamble(preamble):
    with pytest.raises(stimulus.StimulusError):
        stimulus.dqs_pwl(16, START, preamble=preamble)
    with pytest.raises(stimulus.StimulusError):
        stimulus.lead_cycles(preamble)


def test_lead_cycles_count_the_preamble_rises():
    for preamble in stimulus.PREAMBLES:
        true, _, _ = stimulus.dqs_pwl(16, START, preamble=preamble)
        early = [time for time, direction in crossings(true) if direction > 0 and time < START - TOLERANCE]
        assert len(early) == stimulus.lead_cycles(preamble)
    assert stimulus.lead_cycles("toggle") == 2


@pytest.mark.parametrize("count", [0, 3, -2, 2.0])
def test_dqs_bad_count(count):
    with pytest.raises(stimulus.StimulusError):
        stimulus.dqs_pwl(count, START)


@pytest.mark.parametrize("bits, start", [([], START), ([0, 2], START), ([1, 0], 0.5e-9), ([1, 0], "5n")])
def test_dq_bad_arguments(bits, start):
    with pytest.raises(stimulus.StimulusError):
        stimulus.dq_pwl(bits, start)
