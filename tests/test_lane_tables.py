# ------------------------------------------------------------------------
# test_lane_tables.py: whole-path tables and code choice of the lane bench
# ------------------------------------------------------------------------

import numpy as np
import pytest

from benches import lane

STEP = 1e-12
RAMP = 50e-12


def square(edges, start_level, stop):
    """A +-1 waveform with linear ramps centred on the given edge times."""
    times, levels = [0.0], [start_level]
    level = start_level
    for edge in edges:
        times += [edge - RAMP / 2, edge + RAMP / 2]
        levels += [level, -level]
        level = -level
    times.append(stop)
    levels.append(level)
    grid = np.arange(0.0, stop, STEP)
    return grid, np.interp(grid, times, levels)


def strobe_delay(starve, dcd, edge):
    skew = (4 - dcd) * 5e-12 if edge == "rise" else 0.0
    return 1.3e-9 + 40e-12 * starve + skew


def strobe_waves(plan, drop=None, swallow=0):
    end = lane.BURST_START + len(plan) * lane.DQS_WINDOW
    stop = end + lane.LONGEST
    launched = list(np.arange(lane.BURST_START, end, lane.UI))
    arrived = []
    for number, time in enumerate(launched):
        window = min(int((time - lane.BURST_START) // lane.DQS_WINDOW), len(plan) - 1)
        starve, dcd = plan[window]
        arrived.append(time + strobe_delay(starve, dcd, "rise" if number % 2 == 0 else "fall"))
    if drop is not None:
        del arrived[drop]
    arrived = arrived[swallow:]
    t, pad = square(launched, -1.0, stop)
    _, clock = square(arrived, -1.0, stop)
    zero = np.zeros_like(t)
    return {"time": t, "v(dqs_pad_t)": pad, "v(dqs_pad_c)": zero, "v(clk)": clock, "v(clkb)": zero}


def test_strobe_table_pairs_edges_across_whole_periods():
    plan = [(0, 4), (8, 4), (15, 4), (8, 0)]
    table = lane.strobe_table(strobe_waves(plan), plan)
    for key in plan:
        assert table["rise"][key] == pytest.approx(strobe_delay(*key, "rise"), abs=1e-12)
        assert table["fall"][key] == pytest.approx(strobe_delay(*key, "fall"), abs=1e-12)
    assert table["rise"][(8, 0)] - table["fall"][(8, 0)] == pytest.approx(20e-12, abs=1e-12)


def test_strobe_table_survives_a_swallowed_first_pulse():
    plan = [(12, 4), (8, 4)]
    table = lane.strobe_table(strobe_waves(plan, swallow=2), plan)
    assert table["rise"][(8, 4)] == pytest.approx(strobe_delay(8, 4, "rise"), abs=1e-12)
    assert table["fall"][(12, 4)] == pytest.approx(strobe_delay(12, 4, "fall"), abs=1e-12)


def test_strobe_table_fails_on_a_lost_edge():
    plan = [(0, 4), (8, 4)]
    with pytest.raises(lane.LaneError):
        lane.strobe_table(strobe_waves(plan, drop=20), plan)


def data_waves(codes, delay, missing=None):
    stop = lane.BURST_START + len(codes) * lane.DATA_WINDOW + 1e-9
    launched, arrived = [], []
    for index, code in enumerate(codes):
        begin = lane.BURST_START + index * lane.DATA_WINDOW + 0.35e-9
        for offset, edge in ((0.0, "rise"), (lane.DATA_HIGH, "fall")):
            launched.append(begin + offset)
            arrived.append(begin + offset + delay(code, edge))
    if missing is not None:
        del launched[missing:missing + 2]
    t, pad = square(launched, -1.0, stop)
    _, data = square(arrived, -1.0, stop)
    zero = np.zeros_like(t)
    return {"time": t, "v(dq_pad)": pad, "v(vref)": zero, "v(xdq.dq_d)": data, "v(xdq.dq_db)": zero}


def data_delay(code, edge):
    return 1.22e-9 + 11e-12 * code + (3e-12 if edge == "fall" else 0.0)


def test_data_table_reads_each_code_and_edge():
    codes = [0, 21, 63]
    table = lane.data_table(data_waves(codes, data_delay), codes)
    for code in codes:
        assert table["rise"][code] == pytest.approx(data_delay(code, "rise"), abs=1e-12)
        assert table["fall"][code] == pytest.approx(data_delay(code, "fall"), abs=1e-12)


def test_data_table_fails_on_a_missing_pulse():
    with pytest.raises(lane.LaneError):
        lane.data_table(data_waves([0, 21, 63], data_delay, missing=2), [0, 21, 63])


def synthetic_tables(sign=1.0):
    strobe = {edge: {} for edge in ("rise", "fall")}
    for starve in range(16):
        for dcd in range(8):
            for edge in strobe:
                strobe[edge][(starve, dcd)] = strobe_delay(starve, dcd, edge)
    data = {edge: {code: sign * data_delay(code, "rise") for code in range(64)} for edge in ("rise", "fall")}
    return strobe, data


def test_codes_put_the_strobe_half_a_ui_after_the_data():
    strobe, data = synthetic_tables()
    codes = lane.pick_codes(strobe, data)
    assert codes["dcd"] == 4
    assert (codes["starve"], codes["deskew"]) == (8, 14)
    assert codes["predicted_ps"] == pytest.approx(250, abs=5)


def test_codes_follow_a_later_data_path():
    strobe, data = synthetic_tables()
    later = {edge: {code: value + 200e-12 for code, value in table.items()} for edge, table in data.items()}
    codes = lane.pick_codes(strobe, later)
    assert codes["predicted_ps"] == pytest.approx(250, abs=5)
    assert codes["starve"] > 8 or codes["deskew"] < 14
