# ------------------------------------------------------------------------
# test_edge_tables.py: strobe tables from single-ended clock edges
# ------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.logic import edge_tables  # noqa: E402
from model import blocks, capture  # noqa: E402

BLOCKS = ROOT / "tests" / "cases" / "timing_fast_blocks.json"
EDGES  = ROOT / "tests" / "cases" / "timing_fast_edges.json"
VDD    = 1.2
RAMP   = 20e-12
SAMPLE = 2e-12


# ------------------------------------------------------------------------
# Synthetic code run
# ------------------------------------------------------------------------

def clk_delay(key):
    starve, dcd = key
    return 900e-12 + 40e-12 * (starve - 8) + 4e-12 * (starve % 2) + 3e-12 * (dcd - 4)


def clkb_delay(key):
    starve, dcd = key
    return 950e-12 + 35e-12 * (starve - 8) - 6e-12 * (starve % 2) - 5e-12 * (dcd - 4)


def square(t, rising, falling):
    """A wave from 0 to VDD with ramped edges at the given times."""
    points = sorted([(edge, 0.0, VDD) for edge in rising] + [(edge, VDD, 0.0) for edge in falling])
    times, values = [0.0], [points[0][1]]
    for edge, before, after in points:
        times += [edge - RAMP / 2, edge + RAMP / 2]
        values += [before, after]
    times.append(t[-1])
    values.append(values[-1])
    return np.interp(t, times, values)


def code_run(plan, drop_edge=False):
    """Waves of a strobe code run whose clk and clkb edges follow clk_delay and clkb_delay of the
    code set when each strobe edge is launched."""
    starts = blocks.code_windows(plan)
    t = np.arange(0.0, starts[-1], SAMPLE)
    rise = np.arange(blocks.BIAS_SETTLE, starts[-1] - 2e-9, blocks.TCK)
    fall = rise + blocks.UI

    def key(at):
        return plan[int(np.searchsorted(starts, at, side="right")) - 1]

    clk_rise = [edge + clk_delay(key(edge)) for edge in rise]
    clk_fall = [edge + clk_delay(key(edge)) for edge in fall]
    clkb_rise = [edge + clkb_delay(key(edge)) for edge in fall]
    clkb_fall = [edge + clkb_delay(key(edge)) for edge in rise]
    if drop_edge:
        middle = len(clk_rise) // 2
        del clk_rise[middle], clk_fall[middle]
    return {"time": t, "v(dqs_cm)": square(t, rise, fall), "v(dqs_cmb)": square(t, fall, rise),
            "v(clk)": square(t, clk_rise, clk_fall), "v(clkb)": square(t, clkb_rise, clkb_fall),
            "v(ib_delay)": np.full_like(t, 0.6)}


@pytest.fixture(scope="module")
def shifts():
    plan = blocks.code_plan()
    return edge_tables.single_ended_shifts(code_run(plan), plan, VDD)


# ------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------

def test_rising_edges_of_clk_and_clkb_give_the_shifts(shifts):
    middle = (blocks.STARVE_MID, blocks.DCD_MID)
    for key in [(starve, blocks.DCD_MID) for starve in range(16)] + [(blocks.STARVE_MID, dcd) for dcd in range(8)]:
        assert shifts["rise"][key] == pytest.approx(clk_delay(key) - clk_delay(middle), abs=0.05e-12)
        assert shifts["fall"][key] == pytest.approx(clkb_delay(key) - clkb_delay(middle), abs=0.05e-12)


def test_tables_keep_mid_codes_and_take_the_steps(shifts):
    base = capture.load_timing(BLOCKS)
    timing = edge_tables.timing_file(base, shifts, "synthetic code run")
    assert timing["strobe_rise_ps"][8][4] == base["strobe_rise_ps"][8][4]
    assert timing["strobe_fall_ps"][8][4] == base["strobe_fall_ps"][8][4]
    # 44 and 40 ps rising steps alternate with parity, 29 and 41 ps falling ones
    assert edge_tables.starve_steps_ps(timing, "rise")[:2] == pytest.approx([44.0, 36.0], abs=0.02)
    assert edge_tables.starve_steps_ps(timing, "fall")[:2] == pytest.approx([29.0, 41.0], abs=0.02)
    assert timing["strobe_rise_ps"][8][7] - timing["strobe_rise_ps"][8][4] == pytest.approx(9.0, abs=0.02)
    assert timing["strobe_fall_ps"][8][7] - timing["strobe_fall_ps"][8][4] == pytest.approx(-15.0, abs=0.02)
    assert timing["data_rise_ps"] == base["data_rise_ps"] and timing["eye_ps"] == base["eye_ps"]
    assert timing["source"] == "synthetic code run"


def test_committed_file_alternates_with_parity():
    timing = capture.load_timing(EDGES)
    assert "benches/logic/edge_tables.py" in timing["source"]
    for edge in ("rise", "fall"):
        steps = edge_tables.starve_steps_ps(timing, edge)
        assert 34.0 < min(steps) < 36.0 and 43.0 < max(steps) < 44.0
        assert all(steps[index] < steps[index + 1] for index in range(0, 14, 2))


# ------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------

def test_missing_vector_fails():
    plan = blocks.code_plan()
    waves = code_run(plan)
    del waves["v(clkb)"]
    with pytest.raises(edge_tables.EdgeTableError, match="v\\(clkb\\)"):
        edge_tables.single_ended_shifts(waves, plan, VDD)


def test_lost_edge_fails():
    plan = blocks.code_plan()
    with pytest.raises(edge_tables.EdgeTableError, match="pair in order"):
        edge_tables.single_ended_shifts(code_run(plan, drop_edge=True), plan, VDD)


def test_missing_codes_and_bad_supply_fail(shifts):
    base = capture.load_timing(BLOCKS)
    short = {edge: {key: value for key, value in table.items() if key != (15, 4)} for edge, table in shifts.items()}
    with pytest.raises(edge_tables.EdgeTableError, match="lack codes"):
        edge_tables.tables(base, short)
    with pytest.raises(edge_tables.EdgeTableError, match="supply"):
        edge_tables.single_ended_shifts(code_run(blocks.code_plan()), blocks.code_plan(), float("nan"))


def test_command_without_a_run_fails(tmp_path):
    run = subprocess.run([sys.executable, "benches/logic/edge_tables.py", "--run", str(tmp_path / "none"),
                          "--corner", "fast", "--base", str(BLOCKS), "--source", "none",
                          "--out", str(tmp_path / "out.json")], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0 and "does not exist" in run.stderr
    assert not (tmp_path / "out.json").exists()
