# ------------------------------------------------------------------------
# test_converge.py: run-control study, figures and judgement
# ------------------------------------------------------------------------

import json

import pytest

from model import converge


# ------------------------------------------------------------------------
# Allowance
# ------------------------------------------------------------------------

def test_allowance_is_a_picosecond_or_a_thousandth_of_a_delay():
    assert converge.tolerance(300.0, True) == pytest.approx(1.0)
    assert converge.tolerance(2500.0, True) == pytest.approx(2.5)
    # a difference such as a code shift takes the picosecond alone
    assert converge.tolerance(2500.0, False) == pytest.approx(1.0)


def test_allowance_is_held_to_a_fifth_of_the_distance_to_a_row():
    # the deskew step at slow, 1.4 ps below its 20 ps row
    assert converge.tolerance(18.6, False, ("max", 20.0)) == pytest.approx(0.28)
    assert converge.tolerance(1117.0, True, ("min", 400.0)) == pytest.approx(1.117)


def test_judge_passes_inside_and_fails_outside_either_sign():
    rows = [("deck", "inside", 100.4, 100.0, 1.0), ("deck", "early", 98.9, 100.0, 1.0),
            ("deck", "late", 101.1, 100.0, 1.0)]
    found = {row["figure"]: row for row in converge.judge(rows)}
    assert found["inside"]["pass"] and found["inside"]["difference"] == pytest.approx(0.4)
    assert not found["early"]["pass"] and found["early"]["difference"] == pytest.approx(-1.1)
    assert not found["late"]["pass"]


def test_report_names_the_worst_figure_in_either_order():
    rows = [("deck", "small", 100.2, 100.0, 1.0), ("deck", "large", 100.8, 100.0, 1.0)]
    for ordered in (rows, rows[::-1]):
        text = converge.report(converge.judge(ordered))
        assert "large" in text and "small" not in text
        assert "2 figures, 0 outside" in text


# ------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------

def test_deskew_codes_are_read_from_the_bench_log():
    log = "".join(f"code {code} rise {1000 + 18 * code} fall {1001 + 18 * code} rise_fall -1\n" for code in range(64))
    found = converge.deskew_codes(log)
    assert found[0] == (1000.0, 1001.0) and found[63] == (1000.0 + 18 * 63, 1001.0 + 18 * 63)
    with pytest.raises(converge.ConvergeError, match="63 codes"):
        converge.deskew_codes(log.replace("code 5 rise", "code five rise"))


def lane_output(position, settled):
    return f"corner = slow\nstrobe_position_rise_ps = {position}\nstrobe_pins_rise_settled_ps = {settled}\n"


def test_lane_figures_are_judged_by_their_own_allowance(tmp_path):
    (tmp_path / "lane_own.txt").write_text(lane_output(-15.0, 2842.0))
    (tmp_path / "lane_reference.txt").write_text(lane_output(-17.5, 2840.0))
    found = {row["figure"]: row for row in converge.compare(tmp_path, (9, 7, 31), "slow")}
    # the strobe position is composed (2 ps), the settled edge a delay (2.84 ps)
    assert not found["strobe_position_rise_ps"]["pass"]
    assert found["strobe_pins_rise_settled_ps"]["pass"]


def test_a_study_with_nothing_run_or_a_missing_output_fails(tmp_path):
    with pytest.raises(converge.ConvergeError, match="no deck"):
        converge.compare(tmp_path, (9, 7, 31), "slow")
    with pytest.raises(converge.ConvergeError, match="no output"):
        converge.printed(tmp_path / "lane_own.txt")


def test_a_garbled_lane_output_fails(tmp_path):
    (tmp_path / "lane_own.txt").write_text("corner = slow\n")
    (tmp_path / "lane_reference.txt").write_text(lane_output(-17.5, 2840.0))
    with pytest.raises(converge.ConvergeError, match="printed no strobe_pins_rise_settled_ps"):
        converge.compare(tmp_path, (9, 7, 31), "slow")


def test_the_study_writes_its_judgement(tmp_path):
    (tmp_path / "lane_own.txt").write_text(lane_output(-17.0, 2840.5))
    (tmp_path / "lane_reference.txt").write_text(lane_output(-17.5, 2840.0))
    status = converge.main(["--compare-only", "--dir", str(tmp_path), "--decks", "lane"])
    assert status == 0
    assert all(row["pass"] for row in json.loads((tmp_path / "converge.json").read_text()))


def test_chosen_block_runs_reach_the_block_command():
    chosen = converge.commands("slow", "9,7,31", None, "strobe_codes,data_path32")["blocks"]
    assert chosen[-2:] == ["--only", "strobe_codes,data_path32"]
    assert "--only" not in converge.commands("slow", "9,7,31", None)["blocks"]
