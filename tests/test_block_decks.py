# ------------------------------------------------------------------------
# test_block_decks.py: every block deck run once at typical
# ------------------------------------------------------------------------

import os

import numpy as np
import pytest

from model import blocks, eye, spice, timing

# One typical corner of block runs serves every test below.


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    # every core, since the tests run one at a time and these block runs are most of their time
    jobs, blocks.JOBS = blocks.JOBS, os.cpu_count() or blocks.JOBS
    try:
        return blocks.run("tt", tmp_path_factory.mktemp("blocks_tt"))
    finally:
        blocks.JOBS = jobs


def test_every_deck_runs_and_reports_its_cpu_time(typical):
    _, figures = typical
    names = [bench.name for bench in blocks.benches(spice.corner_values("tt"))[0]]
    seconds = [figures[f"{name}_cpu_seconds"] for name in names]
    assert all(value > 0 for value in seconds)
    assert figures["block_cpu_seconds"] == pytest.approx(sum(seconds))


def test_the_block_file_holds_every_entry_the_model_reads(typical):
    found, _ = typical
    eye.check_blocks(found)
    timing.from_blocks(found)
    assert found["corner"] == "tt"


def test_the_tables_run_the_right_way(typical):
    found, figures = typical
    for edge in ("rise", "fall"):
        strobe = np.array(found[f"strobe_{edge}_ps"])
        data = np.array(found[f"data_{edge}_ps"])
        assert strobe.shape == (16, 8) and data.shape == (4, 64)
        # more starve and more deskew code both mean more delay
        assert np.all(np.diff(strobe[:, blocks.DCD_MID]) > 0)
        assert np.all(np.diff(data, axis=1) > 0)
        # finer settings span less delay about the same code 32
        spans = data[:, -1] - data[:, 0]
        assert np.all(np.diff(spans) > 0) and np.all(data[:, blocks.DESKEW_MID] == data[0, blocks.DESKEW_MID])
        assert strobe[blocks.STARVE_MID][blocks.DCD_MID] == pytest.approx(found["strobe_mid_ps"][edge], abs=10)
    assert 0 < figures["bias_settling_ns"] < blocks.BIAS_SETTLE * 1e9


def test_the_preamp_and_slicer_figures_are_in_range(typical):
    found, _ = typical
    step = np.array(found["preamp"]["step_mv"])
    assert step[0] == pytest.approx(0, abs=0.05 * step.max()) and step[-1] > 0.5 * step.max() > 0
    assert np.all(np.diff(found["preamp"]["dc_out_mv"]) >= 0)
    slicer = found["slicer"]
    assert 0 < slicer["aperture_ps"] < 200 and 0 < slicer["clk_to_q_ps"] < 500
    assert slicer["aperture_ps"] == max(slicer["aperture_rise_ps"], slicer["aperture_fall_ps"])
    assert 0 < slicer["sampling_offset_rise_ps"] < 100 and 0 < slicer["sampling_offset_fall_ps"] < 100
    assert slicer["input_slope_mv_per_ps"] > 0
