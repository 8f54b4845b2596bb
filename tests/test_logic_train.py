# ------------------------------------------------------------------------
# test_logic_train.py: trainer on the first lane's timing file
# ------------------------------------------------------------------------

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.logic import checks, run, train  # noqa: E402
from model import capture  # noqa: E402

CASES  = ROOT / "tests" / "cases"
TIMING = CASES / "timing_first_lane_tt.json"
FAST   = CASES / "timing_trial_fast.json"
BLOCKS = CASES / "timing_fast_blocks.json"


def command(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "benches.logic.train", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=env)


# ------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------

def test_zero_skew_trains_near_mid_code(tmp_path):
    results = train.train(capture.load_timing(TIMING), [("zero", [0.0] * 8)], tmp_path, "static")
    case = results["cases"][0]
    assert case["done"] and not case["fail"] and case["error"] == 0
    assert case["word_clocks"] <= 2048
    # windows at starve 13 span deskew 15 to 49 with the first fall 49 ps short
    assert case["starve"] == 13
    assert all(29 <= code <= 34 for code in case["deskew"])


def test_step_pick_takes_the_narrowest_window(tmp_path):
    # even windows span 20 and 36 quarter codes and odd ones 16 and 28, so the widest would pick 1 and 3
    for width, step in ((16, 0), (28, 2)):
        timing = capture.load_timing(CASES / f"timing_step_width{width}.json")
        case = train.train(timing, [("zero", [0.0] * 8)], tmp_path / f"width{width}", "static")["cases"][0]
        assert case["done"] and not case["fail"], case
        assert case["narrowest"] == width and case["step"] == step, case


def test_window_wider_than_the_picked_range_trains_in_the_full_step(tmp_path):
    # The fast trial file keeps the first lane's strobe steps of 15 to 122 ps, so the narrowest
    # coarse window spans 12 to 16 quarter codes and the pick takes setting 0, whose 186 ps of
    # range a 370 ps window covers from code 0 to 63. That ended with DeskewWide after 476 word clocks.
    timing = capture.load_timing(FAST)
    for preamble in ("static", "toggle"):
        case = train.train(timing, [("zero", [0.0] * 8)], tmp_path / preamble, preamble)["cases"][0]
        assert case["done"] and not case["fail"], case
        assert case["narrowest"] <= 18 and case["step"] == 3, case
        errors = checks.centring_errors_ps(timing, case["skews_ps"], case["starve"], case["dcd"], case["deskew"],
                                           case["step"], preamble)
        assert max(abs(error) for error in errors) <= 10.0, errors


def test_mixed_sets_train_within_10_ps_on_fast_trial(tmp_path):
    # ended 20.4 and 18.8 ps off when the final starve move took the delta of the unconfirmed shift
    timing = capture.load_timing(FAST)
    cases = [("mixed_a", [-120.0, 120.0, -150.0, -30.0, 0.0, -75.0, -30.0, 75.0]),
             ("mixed_b", [30.0, -75.0, 75.0, -150.0, -120.0, 150.0, -120.0, 30.0])]
    for case in train.train(timing, cases, tmp_path, "static")["cases"]:
        assert case["done"] and not case["fail"], case
        errors = checks.centring_errors_ps(timing, case["skews_ps"], case["starve"], case["dcd"], case["deskew"],
                                           case["step"], "static")
        assert max(abs(error) for error in errors) <= 10.0, (case["name"], errors)


def test_windows_cut_at_both_ends_train_at_fast(tmp_path):
    # A 402 ps window over 431 ps of deskew: a common offset of -24 or -63 ps cuts it at code 0
    # at the trained starve code and at code 63 one code later, and -147 ps trains at starve 0
    # with the window still cut one code later. All three ended with DeskewShift.
    timing = capture.load_timing(BLOCKS)
    cases = [(f"common{skew:+.0f}", [skew] * 8) for skew in (-24.0, -63.0, -147.0)]
    found = train.train(timing, cases, tmp_path / "common", "toggle")["cases"]

    # The capture window 15 ps later, within the model's phase agreement, cuts both halves of the
    # four and four set by three starve codes or more, and four codes out loses their visible edges.
    later = dict(timing, eye_ps=[edge + 15.0 for edge in timing["eye_ps"]])
    found += train.train(later, [("four_four", [150.0] * 4 + [-150.0] * 4)], tmp_path / "later", "toggle")["cases"]

    for case, used in zip(found, [timing] * 3 + [later]):
        assert case["done"] and not case["fail"], case
        assert case["word_clocks"] <= 2048
        errors = checks.centring_errors_ps(used, case["skews_ps"], case["starve"], case["dcd"], case["deskew"],
                                           case["step"], "toggle")
        assert max(abs(error) for error in errors) <= 10.0, (case["name"], errors)


def test_two_group_byte_trains_at_fast(tmp_path):
    # Bit 0 at +140 ps and the rest at -146 ps: every window is cut at code 0 or 63, and a further
    # sweep that keeps the open windows' own visible edges in range stops three starve codes out,
    # where no hidden edge shows yet. That ended with DeskewShift after 1,141 word clocks.
    timing = capture.load_timing(BLOCKS)
    case = train.train(timing, [("one_late_286", [140.0] + [-146.0] * 7)], tmp_path, "toggle")["cases"][0]
    assert case["done"] and not case["fail"], case
    errors = checks.centring_errors_ps(timing, case["skews_ps"], case["starve"], case["dcd"], case["deskew"],
                                       case["step"], "toggle")
    assert max(abs(error) for error in errors) <= 10.0, errors


def test_zero_skew_trains_with_the_toggling_preamble(tmp_path):
    # the toggle table's first fall is 7 ps early against 49 ps, so the whole-burst window moves
    timing = capture.load_timing(TIMING)
    results = train.train(timing, [("zero", [0.0] * 8)], tmp_path, "toggle")
    case = results["cases"][0]
    assert results["preamble"] == "toggle"
    assert case["done"] and not case["fail"] and case["error"] == 0
    errors = checks.centring_errors_ps(timing, case["skews_ps"], case["starve"], case["dcd"], case["deskew"], case["step"],
                                       "toggle")
    assert max(abs(error) for error in errors) <= 10.0, errors


def bench_case(tmp_path, name, preamble):
    simulator, build = train.runner(tmp_path)
    report = tmp_path / "report.jsonl"
    train.run_module(simulator, build, "benches.logic.bench", tmp_path, name,
                     {"LOGIC_TIMING": str(TIMING), "LOGIC_REPORT": str(report), "LOGIC_FULL": "1",
                      "LOGIC_PREAMBLE": preamble}, testcase=name)
    records = [json.loads(line) for line in report.read_text().splitlines()]
    assert [record["case"] for record in records] == [name]
    return records[0]


def test_top_override_slot_reads_cleanly(tmp_path):
    record = bench_case(tmp_path, "top_slot", "static")
    assert all(record["checks"].values()), record
    assert record["figures"]["bursts"] == 1 and record["figures"]["errors"] == 0


def test_first_burst_after_reset_arrives_whole(tmp_path):
    # a reset synchroniser on rck would hold both words of this burst in reset
    record = bench_case(tmp_path, "first_burst", "static")
    assert all(record["checks"].values()), record
    assert record["figures"]["first_words"] == 2


@pytest.mark.parametrize("preamble", ["static", "toggle"])
def test_gate_one_slot_late_reads_errors(tmp_path, preamble):
    record = bench_case(tmp_path, "late_gate", preamble)
    assert all(record["checks"].values()), record
    assert record["figures"]["trained_errors"] == 0 and record["figures"]["late_errors"] > 0


def test_cli_writes_each_case(tmp_path):
    out = tmp_path / "result.json"
    run = command("--timing", str(TIMING), "--case", "late:500,0,0,0,0,0,0,0", "--preamble", "static",
                  "--case", "skewed:150,-150,-150,-150,-150,-150,-150,-150", "--dir", str(tmp_path), "--out", str(out))
    assert run.returncode == 0, run.stderr
    cases = json.loads(out.read_text())["cases"]
    assert [case["name"] for case in cases] == ["late", "skewed"]
    assert cases[0]["fail"] and cases[0]["error"] != 0
    assert not cases[1]["fail"]
    assert cases[1]["deskew"][0] < cases[1]["deskew"][1]


# ------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------

def test_preamble_must_be_given(tmp_path):
    run = command("--timing", str(TIMING), "--case", "zero:0,0,0,0,0,0,0,0",
                  "--dir", str(tmp_path), "--out", str(tmp_path / "r.json"))
    assert run.returncode != 0 and "--preamble" in run.stderr
    run = command("--timing", str(TIMING), "--case", "zero:0,0,0,0,0,0,0,0", "--preamble", "toggling",
                  "--dir", str(tmp_path), "--out", str(tmp_path / "r.json"))
    assert run.returncode != 0 and "invalid choice" in run.stderr
    with pytest.raises(TypeError):
        train.train(capture.load_timing(TIMING), [("zero", [0.0] * 8)], tmp_path)
    with pytest.raises(train.TrainError, match="read preamble"):
        train.train(capture.load_timing(TIMING), [("zero", [0.0] * 8)], tmp_path, "toggling")


def test_missing_timing_file(tmp_path):
    run = command("--timing", str(CASES / "timing_none.json"), "--case", "zero:0,0,0,0,0,0,0,0", "--preamble", "static",
                  "--dir", str(tmp_path), "--out", str(tmp_path / "r.json"))
    assert run.returncode != 0 and "does not exist" in run.stderr


def test_garbled_timing_file(tmp_path):
    run = command("--timing", str(CASES / "timing_garbled.json"), "--case", "zero:0,0,0,0,0,0,0,0", "--preamble", "static",
                  "--dir", str(tmp_path), "--out", str(tmp_path / "r.json"))
    assert run.returncode != 0 and "not valid JSON" in run.stderr


def test_case_with_seven_skews(tmp_path):
    run = command("--timing", str(TIMING), "--case", "short:0,0,0,0,0,0,0", "--preamble", "static",
                  "--dir", str(tmp_path), "--out", str(tmp_path / "r.json"))
    assert run.returncode != 0 and "8 skews" in run.stderr
    with pytest.raises(train.TrainError, match="8 skews"):
        train.train(capture.load_timing(TIMING), [("short", [0.0] * 7)], tmp_path, "static")


def test_settled_option_is_gone(tmp_path):
    run = command("--timing", str(TIMING), "--case", "zero:0,0,0,0,0,0,0,0", "--preamble", "static", "--settled",
                  "--dir", str(tmp_path), "--out", str(tmp_path / "r.json"))
    assert run.returncode != 0 and "unrecognized arguments: --settled" in run.stderr


def test_without_icarus(tmp_path):
    path = os.pathsep.join(part for part in os.environ["PATH"].split(os.pathsep)
                           if not (Path(part) / "iverilog").exists())
    run = command("--timing", str(TIMING), "--case", "zero:0,0,0,0,0,0,0,0", "--preamble", "static",
                  "--dir", str(tmp_path), "--out", str(tmp_path / "r.json"), env={**os.environ, "PATH": path})
    assert run.returncode != 0 and "iverilog is not on PATH" in run.stderr


# ------------------------------------------------------------------------
# Trial tables with the slow and fast steps
# ------------------------------------------------------------------------

EXTREMES = [("late_one", [150.0] + [-150.0] * 7), ("early_one", [-150.0] + [150.0] * 7),
            ("four_four", [150.0] * 4 + [-150.0] * 4), ("alternating", [150.0, -150.0] * 4)]


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_extreme_skews_train_on_trial_tables(tmp_path, corner):
    # At slow in setting 0 with the static preamble these ended 16.8 to 31.9 ps off, when the hidden
    # edge one starve code away was sought walking in from code 63 and stopped at the first chance
    # pass, at the far end of the ragged edge.
    timing = capture.load_timing(CASES / f"timing_trial_{corner}.json")
    for case in train.train(timing, EXTREMES, tmp_path, "static")["cases"]:
        assert case["done"] and not case["fail"], case
        assert case["word_clocks"] <= 2048
        errors = checks.centring_errors_ps(timing, case["skews_ps"], case["starve"], case["dcd"], case["deskew"],
                                           case["step"], "static")
        assert max(abs(error) for error in errors) <= 10.0, (case["name"], errors)


def test_cut_windows_train_within_10_ps_on_uneven_steps(tmp_path):
    # The fast block runs with the stepped deskew grow its step from 7.2 to 7.8 ps along the range.
    # A hidden edge carried 17 to 22 codes from three or four starve codes away, or from the width
    # of the lowest bit's window, left these sets 11.1 to 11.4 ps off with the half code rounded up.
    timing = capture.load_timing(CASES / "timing_fast_steps.json")
    cases = EXTREMES + [("draw18", [21.7, -110.5, -41.4, 117.3, 144.1, 47.1, 57.4, 25.3])]
    for case in train.train(timing, cases, tmp_path, "toggle")["cases"]:
        assert case["done"] and not case["fail"], case
        assert case["step"] == 3 and case["word_clocks"] <= 2048, case
        errors = checks.centring_errors_ps(timing, case["skews_ps"], case["starve"], case["dcd"], case["deskew"],
                                           case["step"], "toggle")
        assert max(abs(error) for error in errors) <= 10.0, (case["name"], errors)


def centring_ps(timing, case, preamble):
    errors = checks.centring_errors_ps(timing, case["skews_ps"], case["starve"], case["dcd"], case["deskew"],
                                       case["step"], preamble)
    return max(abs(error) for error in errors)


def test_cut_windows_centre_within_10_ps_at_tt(tmp_path):
    # Block runs at tt, setting 2 with steps of 8.8 to 9.6 ps. random3 and draw5 carry a window cut
    # at code 0 back by the smallest shift (4 codes against about 5) and ended 10.2 and 10.4 ps off
    # with the half code rounded up; random2, with the capture window 15 ps later, placed two cut
    # windows by the width of a carried one and ended 10.6 ps off.
    timing = capture.load_timing(CASES / "timing_tt_blocks.json")
    later = dict(timing, eye_ps=[edge + 15.0 for edge in timing["eye_ps"]])
    runs = [(timing, ("random3", [-106.7, -114.7, -57.5, 94.8, -95.8, 24.5, 41.7, -38.3])),
            (timing, ("draw5", [-55.4, -81.1, -63.3, -128.9, 79.9, -29.9, 104.0, -34.0])),
            (later, ("random2", [38.2, 134.3, 23.1, -31.0, 142.9, -136.0, 107.5, -63.1]))]
    for index, (used, entry) in enumerate(runs):
        case = train.train(used, [entry], tmp_path / str(index), "toggle")["cases"][0]
        assert case["done"] and not case["fail"] and case["step"] == 2, case
        assert centring_ps(used, case, "toggle") <= 10.0, case


def test_byte_that_fits_keeps_its_starve_code(tmp_path):
    # With the capture window 7 ps earlier every window of draw19 is cut, and the byte fits the
    # range at starve 4. Moving it one starve code by the whole-code shift of 5 (about 5.7) left
    # every bit a code early and bit 0 10.3 ps off.
    timing = capture.load_timing(BLOCKS)
    earlier = dict(timing, eye_ps=[edge - 7.0 for edge in timing["eye_ps"]])
    skews = [-107.9, -139.5, -144.6, 123.1, 60.3, 138.8, -143.6, 40.9]
    case = train.train(earlier, [("draw19", skews)], tmp_path, "toggle")["cases"][0]
    assert case["done"] and not case["fail"], case
    assert case["starve"] == 4, case
    assert centring_ps(earlier, case, "toggle") <= 10.0, case


# ------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------

def test_summary_counts_failed_checks_and_missing_records(capsys):
    records = [{"case": "zero", "checks": {"ended": True, "centred": False},
                "figures": {"error": 0, "fail": False, "word_clocks": 700, "dcd": 6,
                            "centring_errors_ps": [12.5, -3.0]}},
               {"case": "no_strobe", "checks": {"ended": True, "fail_flag": True},
                "figures": {"error": 1, "word_clocks": 42}}]
    failures, trained = run.summary("tt", ["zero", "no_strobe", "lost"], 0, records)
    printed = capsys.readouterr().out
    assert failures == 2 and len(trained) == 1
    for line in ("tt_cases = 3", "tt_failures = 2", "tt_worst_word_clocks = 700", "tt_worst_centring_ps = 12.5",
                 "tt_dcd_min = 6", "tt_dcd_max = 6"):
        assert line in printed.splitlines()
