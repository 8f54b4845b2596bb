# ------------------------------------------------------------------------
# test_drift.py: strobe minus data over temperature
# ------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from model import drift

CASES = Path(__file__).parent / "cases"


def block_file(folder, corner, strobe_shift, data_shift=0.0, fall_extra=0.0):
    blocks = json.loads((CASES / "blocks_ideal.json").read_text())
    blocks["corner"] = corner
    for edge, extra in (("rise", 0.0), ("fall", fall_extra)):
        blocks[f"strobe_{edge}_ps"] = [[value + strobe_shift + extra for value in row]
                                       for row in blocks[f"strobe_{edge}_ps"]]
        blocks[f"data_{edge}_ps"] = [[value + data_shift for value in table] for table in blocks[f"data_{edge}_ps"]]
    path = Path(folder) / f"{corner}.json"
    path.write_text(json.dumps(blocks))
    return path


def test_strobe_minus_data_averages_both_edges(tmp_path):
    blocks = json.loads(block_file(tmp_path, "tt", 10.0, data_shift=4.0, fall_extra=6.0).read_text())
    assert drift.strobe_minus_data(blocks, 8, 4, 32, 3) == pytest.approx(250.0 + 10.0 + 3.0 - 4.0)


def test_drift_sorts_by_temperature_and_keeps_the_sign(tmp_path):
    files = [block_file(tmp_path, "tt_hot", -80.0), block_file(tmp_path, "tt_cold", 40.0),
             block_file(tmp_path, "tt", 0.0)]
    for order in (files, files[::-1]):
        points, slope = drift.drift(order, (8, 4, 32, 3))
        assert [point[2] for point in points] == ["tt_cold", "tt", "tt_hot"]
        assert points[-1][1] - points[0][1] == pytest.approx(-120.0)
        assert slope == pytest.approx(-80.0 / 78.0)


def test_steepest_segment_wins_either_way(tmp_path):
    files = [block_file(tmp_path, "tt_cold", 0.0), block_file(tmp_path, "tt", 94.0),
             block_file(tmp_path, "tt_hot", 172.0)]
    assert drift.drift(files, (8, 4, 32, 3))[1] == pytest.approx(2.0)
    files = [block_file(tmp_path, "tt_cold", 0.0), block_file(tmp_path, "tt", 47.0),
             block_file(tmp_path, "tt_hot", 203.0)]
    assert drift.drift(files, (8, 4, 32, 3))[1] == pytest.approx(2.0)


def test_retrain_step_divides_the_slack_by_the_drift():
    assert drift.retrain_step(-0.5, 20.0) == pytest.approx(40.0)
    assert drift.retrain_step(2.0, 20.0) == pytest.approx(10.0)
    with pytest.raises(drift.DriftError):
        drift.retrain_step(1.0, 0.0)


def test_bad_input_fails(tmp_path):
    with pytest.raises(drift.DriftError, match="four integers"):
        drift.parse_codes("8,4")
    with pytest.raises(drift.DriftError, match="outside"):
        drift.parse_codes("16,4,32,3")
    with pytest.raises(drift.DriftError, match="outside"):
        drift.parse_codes("8,4,32,4")
    with pytest.raises(drift.DriftError, match="distinct"):
        drift.drift([block_file(tmp_path, "tt", 0.0)], (8, 4, 32, 3))
    with pytest.raises(drift.eye.BlockFileError):
        drift.drift([tmp_path / "missing.json", block_file(tmp_path, "tt", 0.0)], (8, 4, 32, 3))
    (tmp_path / "garbled.json").write_text("{not json")
    with pytest.raises(drift.eye.BlockFileError):
        drift.drift([tmp_path / "garbled.json", block_file(tmp_path, "tt", 0.0)], (8, 4, 32, 3))


def test_command_line_prints_the_drift(tmp_path, capsys):
    files = [str(block_file(tmp_path, name, shift)) for name, shift in (("tt_cold", 23.5), ("tt", 0.0),
                                                                        ("tt_hot", -39.0))]
    drift.main(files + ["--codes", "6,6,32,2", "--slack-ps", "19"])
    text = capsys.readouterr().out
    assert "mid_drift_ps = -62.50" in text and "trained_codes = 6,6,32,2" in text
    assert "mid_retrain_step_c = 38.0" in text
