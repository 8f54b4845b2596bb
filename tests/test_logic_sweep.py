# ------------------------------------------------------------------------
# test_logic_sweep.py: training sweep over many skew sets
# ------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.logic import sweep  # noqa: E402
from model import capture  # noqa: E402

BLOCKS = ROOT / "tests" / "cases" / "timing_fast_blocks.json"


def command(*arguments):
    return subprocess.run([sys.executable, "benches/logic/sweep.py", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def case(name, fail=False, done=True, centring=0.0, clocks=1000):
    return {"name": name, "fail": fail, "done": done, "centring_ps": centring, "word_clocks": clocks,
            "missed": fail or not done or centring > 10.0}


# ------------------------------------------------------------------------
# Sets and summary
# ------------------------------------------------------------------------

def test_sets_cover_common_offsets_bench_sets_a_fixed_draw_and_two_groups():
    sets = sweep.skew_sets()
    names = [name for name, _ in sets]
    assert len(sets) == 250 and len(set(names)) == 250
    common = [skews[0] for name, skews in sets if name.startswith("common")]
    assert len(common) == 101 and common[0] == -150.0 and common[-1] == 150.0
    assert all(later - earlier == pytest.approx(3.0) for earlier, later in zip(common, common[1:]))
    assert dict(sets)["common-24"] == [-24.0] * 8
    assert "one_late" in names and "random3" in names and "drawn_a" in names and "draw29" in names
    assert all(len(skews) == 8 and all(abs(value) <= 150.0 for value in skews) for _, skews in sets)
    assert sweep.skew_sets() == sets


def test_two_group_sets_span_every_common_offset_in_range():
    sets = dict(sweep.group_sets())
    assert len(sets) == 108
    # 15, 9 and 3 common offsets at spreads of 286, 292 and 298 ps, for each of four patterns
    for spread, count in ((286, 15), (292, 9), (298, 3)):
        assert sum(name.startswith(f"four_four_{spread}_") for name in sets) == count
    assert sets["one_late_286_-146"] == [140.0] + [-146.0] * 7
    assert sets["one_early_298_-148"] == [-148.0] + [150.0] * 7
    assert sets["four_four_292_-150"] == [142.0] * 4 + [-150.0] * 4
    assert sets["alternating_286_-136"] == [150.0, -136.0] * 4
    assert all(max(skews) - min(skews) in (286.0, 292.0, 298.0) for skews in sets.values())
    assert all(abs(value) <= 150.0 for skews in sets.values() for value in skews)


def test_eye_shift_moves_both_edges_later():
    timing = capture.load_timing(BLOCKS)
    moved = sweep.shifted(timing, 15.0)
    assert moved["eye_ps"] == pytest.approx([timing["eye_ps"][0] + 15.0, timing["eye_ps"][1] + 15.0])
    assert sweep.shifted(timing, -7.0)["eye_ps"][1] == pytest.approx(timing["eye_ps"][1] - 7.0)
    with pytest.raises(sweep.SweepError):
        sweep.shifted(timing, math.nan)


def test_summary_counts_misses_and_takes_the_worst_either_order():
    cases = [case("a", centring=4.0, clocks=900), case("b", centring=12.0, clocks=1500),
             case("c", fail=True, centring=200.0, clocks=1100), case("d", done=False, centring=3.0)]
    for order in (cases, cases[::-1]):
        figures = sweep.summary(order)
        assert figures["cases"] == 4 and figures["failed_cases"] == 3
        # a failed training's codes are the fallback's, so its centring is left out of the worst
        assert figures["worst_centring_ps"] == 12.0
        assert figures["worst_word_clocks"] == 1500
    with pytest.raises(sweep.SweepError):
        sweep.summary([])


# ------------------------------------------------------------------------
# Known answers and refusals
# ------------------------------------------------------------------------

def test_common_offset_in_the_band_trains_centred(tmp_path):
    # -24 ps cuts the window at code 0 at the trained starve code and at code 63 one code later
    run = command("--timing", str(BLOCKS), "--preamble", "toggle", "--set", "common-24", "--set", "common+0",
                  "--jobs", "2", "--dir", str(tmp_path))
    assert run.returncode == 0, run.stderr
    assert "cases = 2" in run.stdout and "failed_cases = 0" in run.stdout
    worst = float(run.stdout.split("worst_centring_ps = ")[1].split()[0])
    assert worst <= 10.0


def test_missing_timing_file_fails(tmp_path):
    run = command("--timing", str(tmp_path / "none.json"), "--preamble", "toggle", "--dir", str(tmp_path))
    assert run.returncode != 0 and "does not exist" in run.stderr


def test_unknown_set_and_garbled_shift_fail(tmp_path):
    run = command("--timing", str(BLOCKS), "--preamble", "toggle", "--set", "no_such_set", "--dir", str(tmp_path))
    assert run.returncode != 0 and "no sweep set named no_such_set" in run.stderr
    run = command("--timing", str(BLOCKS), "--preamble", "toggle", "--eye-shift-ps", "late", "--dir", str(tmp_path))
    assert run.returncode != 0
    run = command("--timing", str(BLOCKS), "--preamble", "toggle", "--jobs", "0", "--set", "zero", "--dir",
                  str(tmp_path))
    assert run.returncode != 0 and "--jobs" in run.stderr
