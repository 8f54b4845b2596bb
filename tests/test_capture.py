# ------------------------------------------------------------------------
# test_capture.py: capture rule and timing file checks
# ------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import capture  # noqa: E402
from model.stimulus import prbs7  # noqa: E402

CASES = ROOT / "tests" / "cases"
BITS  = prbs7(32, 0x0C)


def ideal():
    """Strobe 250 ps after data at every code, an eye open over the whole UI."""
    return capture.check_timing({
        "corner": "tt", "source": "ideal lane", "ui_ps": 500.0,
        "strobe_rise_ps": [[250.0] * 8 for _ in range(16)],
        "strobe_fall_ps": [[250.0] * 8 for _ in range(16)],
        "strobe_first_ps": {"rise": [0.0] * 4, "fall": [0.0] * 4},
        "strobe_first_toggle_ps": {"rise": [0.0] * 4, "fall": [0.0] * 4},
        "data_rise_ps": [[0.0] * 64 for _ in range(4)], "data_fall_ps": [[0.0] * 64 for _ in range(4)],
        "eye_ps": [0.0, 500.0],
    })


def read(timing, skew_ps, starve=8, dcd=4, deskew=32, preamble="static", step=3):
    return capture.capture(timing, BITS, skew_ps, starve, dcd, deskew, step, capture.generator(), preamble=preamble)


def positions(timing, preamble):
    return [capture.sample_position_ps(timing, 0.0, 8, 4, 32, 3, bit, preamble=preamble) for bit in range(32)]


# ------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------

def test_ideal_zero_skew_reads_every_bit():
    timing = ideal()
    for starve, dcd, deskew in ((0, 0, 0), (8, 4, 32), (15, 7, 63)):
        assert read(timing, 0.0, starve, dcd, deskew) == BITS


def test_one_ui_late_reads_the_bit_before():
    got = read(ideal(), 500.0)
    assert got[1:] == BITS[:-1]


def test_one_ui_early_reads_the_bit_after():
    got = read(ideal(), -500.0)
    assert got[:-1] == BITS[1:]


def test_position_from_the_first_lane_table():
    timing = capture.load_timing(CASES / "timing_first_lane_tt.json")
    # strobe 1648.8 ps at starve 8, data 1398.8 ps at deskew 13: 250 ps apart
    for preamble in ("static", "toggle"):
        def position(skew_ps, deskew):
            return capture.sample_position_ps(timing, skew_ps, 8, 5, deskew, 3, 10, preamble=preamble)
        assert position(0.0, 13) == pytest.approx(250.0, abs=0.05)
        assert position(30.0, 13) == pytest.approx(220.0, abs=0.05)
        assert position(0.0, 14) == pytest.approx(238.94, abs=0.05)


def test_bit_offset_both_sides():
    timing = capture.load_timing(CASES / "timing_first_lane_tt.json")
    assert capture.bit_offset(timing, 250.0) == 0
    assert capture.bit_offset(timing, 750.0) == 1
    assert capture.bit_offset(timing, -250.0) == -1
    assert capture.bit_offset(timing, 50.0) is None
    assert capture.bit_offset(timing, 450.0) is None


def test_rise_samples_even_bits_and_fall_odd_bits():
    timing = ideal()
    for row in timing["strobe_fall_ps"]:
        row[:] = [450.0 + 100.0] * 8
    got = read(timing, 0.0)
    assert got[0::2] == BITS[0::2]
    assert got[1:-1:2] == BITS[2::2]


def test_first_four_edges_only():
    timing = ideal()
    timing["strobe_first_ps"]["fall"] = [-400.0, 0.0, 0.0, 0.0]
    assert [positions(timing, "static")[bit] for bit in (0, 1, 3, 9)] == [250.0, -150.0, 250.0, 250.0]


def test_each_preamble_takes_its_own_first_four_cycles():
    timing = ideal()
    timing["strobe_first_ps"] = {"rise": [-30.0, -20.0, -10.0, -5.0], "fall": [-49.0, -13.0, -7.0, -1.0]}
    timing["strobe_first_toggle_ps"] = {"rise": [11.0, 12.0, 13.0, 14.0], "fall": [-21.0, -22.0, -23.0, -24.0]}
    static = [250.0 + value for pair in zip([-30.0, -20.0, -10.0, -5.0], [-49.0, -13.0, -7.0, -1.0]) for value in pair]
    toggle = [250.0 + value for pair in zip([11.0, 12.0, 13.0, 14.0], [-21.0, -22.0, -23.0, -24.0]) for value in pair]
    assert positions(timing, "static") == pytest.approx(static + [250.0] * 24)
    assert positions(timing, "toggle") == pytest.approx(toggle + [250.0] * 24)


def test_capture_reads_the_first_fall_by_the_toggle_table():
    timing = ideal()
    timing["strobe_first_toggle_ps"]["fall"] = [-400.0, 0.0, 0.0, 0.0]
    assert read(timing, 0.0, preamble="static") == BITS
    got = read(timing, 0.0, preamble="toggle")
    assert got[1] == BITS[0] and got[0] == BITS[0] and got[2:] == BITS[2:]


def test_case_files_take_static_cycles_3_to_6_for_the_toggle_table():
    for name in ("timing_first_lane_tt", "timing_trial_slow", "timing_trial_fast"):
        timing = capture.load_timing(CASES / f"{name}.json")
        for edge in ("rise", "fall"):
            static = timing["strobe_first_ps"][edge]
            assert timing["strobe_first_toggle_ps"][edge] == static[2:4] + [0.0, 0.0], (name, edge)
        assert "strobe_first_toggle_ps" in timing["source"]
    assert capture.load_timing(CASES / "timing_first_lane_tt.json")["strobe_first_toggle_ps"]["fall"] == [-7.0, 0.0, 0.0, 0.0]


# ------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------

def test_missing_file():
    with pytest.raises(capture.TimingError, match="does not exist"):
        capture.load_timing(CASES / "timing_none.json")


def test_garbled_file():
    with pytest.raises(capture.TimingError, match="not valid JSON"):
        capture.load_timing(CASES / "timing_garbled.json")


def test_short_table():
    with pytest.raises(capture.TimingError, match="strobe_rise_ps"):
        capture.load_timing(CASES / "timing_short_table.json")


def refused(change, match):
    """The first-lane timing file after change() is refused with a message matching match."""
    broken = json.loads((CASES / "timing_first_lane_tt.json").read_text())
    change(broken)
    with pytest.raises(capture.TimingError, match=match):
        capture.check_timing(broken)


def test_missing_key_and_closed_eye():
    refused(lambda timing: timing.pop("eye_ps"), "eye_ps")
    refused(lambda timing: timing.__setitem__("eye_ps", [300.0, 200.0]), "open")


def test_missing_or_short_toggle_table():
    refused(lambda timing: timing.pop("strobe_first_toggle_ps"), "no strobe_first_toggle_ps")
    refused(lambda timing: timing["strobe_first_toggle_ps"]["rise"].pop(), "strobe_first_toggle_ps.rise")


def test_unknown_preamble():
    with pytest.raises(capture.TimingError, match="read preamble"):
        capture.sample_position_ps(ideal(), 0.0, 8, 4, 32, 3, 0, preamble="toggling")
    with pytest.raises(capture.TimingError, match="read preamble"):
        capture.capture(ideal(), BITS, 0.0, 8, 4, 32, 3, capture.generator(), preamble=None)
    with pytest.raises(TypeError):
        capture.sample_position_ps(ideal(), 0.0, 8, 4, 32, 3, 0)


def test_code_out_of_range():
    with pytest.raises(capture.TimingError, match="deskew"):
        capture.sample_position_ps(ideal(), 0.0, 8, 4, 64, 3, 0, preamble="static")
    with pytest.raises(capture.TimingError, match="step"):
        capture.sample_position_ps(ideal(), 0.0, 8, 4, 32, 4, 0, preamble="static")


# ------------------------------------------------------------------------
# Step settings
# ------------------------------------------------------------------------

def test_data_delay_takes_the_table_of_the_step_setting():
    timing = capture.load_timing(CASES / "timing_trial_slow.json")
    full = timing["data_rise_ps"][3]
    for step, scale in enumerate((0.41, 0.59, 0.77, 1.0)):
        table = timing["data_rise_ps"][step]
        assert table[32] == pytest.approx(full[32])
        assert table[63] - table[32] == pytest.approx(scale * (full[63] - full[32]), abs=0.01)
    assert capture.sample_position_ps(timing, 0.0, 8, 4, 32, 0, 10, preamble="static") == pytest.approx(
        capture.sample_position_ps(timing, 0.0, 8, 4, 32, 3, 10, preamble="static"))
    assert capture.sample_position_ps(timing, 0.0, 8, 4, 40, 0, 10, preamble="static") > \
        capture.sample_position_ps(timing, 0.0, 8, 4, 40, 3, 10, preamble="static")


def test_case_files_say_how_their_step_tables_were_made():
    for path in sorted(CASES.glob("timing_*.json")):
        if path.name == "timing_garbled.json":
            continue
        timing = json.loads(path.read_text())
        source = timing["source"]
        if "benches/logic/edge_tables.py" in source:
            blocks = json.loads((CASES / "timing_fast_blocks.json").read_text())
            assert all(timing[key] == blocks[key] for key in ("data_rise_ps", "data_fall_ps")), path.name
            continue
        assert "benches/logic/step_tables.py" in source or "writes the four step-setting data tables itself" in source, \
            path.name


def test_single_data_table_is_refused():
    refused(lambda timing: timing.__setitem__("data_rise_ps", timing["data_rise_ps"][3]),
            "data_rise_ps is one table of 64 codes, the format before the deskew step settings")
    refused(lambda timing: timing["data_fall_ps"].pop(), "data_fall_ps must hold 4 tables")
    refused(lambda timing: timing["data_fall_ps"][1].pop(), r"data_fall_ps\[1\]")
