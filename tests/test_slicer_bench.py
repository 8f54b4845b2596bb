# ------------------------------------------------------------------------
# test_slicer_bench.py: slicer bench searches on a dead-band stand-in
# ------------------------------------------------------------------------

from pathlib import Path

import pytest

from model import spice

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests" / "cases" / "slicer_dead_band.sp"
BEHAVIOURAL = ROOT / "benches" / "behavioural"


def run_bench(folder, band_mv):
    """benches/slicer.sp at tt around a stand-in that resolves nothing under band_mv."""
    title, body = (ROOT / "benches" / "slicer.sp").read_text().split("\n", 1)
    body = (f".include {STAND_IN}\n.include {BEHAVIOURAL / 'bhv_dff.sp'}\n.include {BEHAVIOURAL / 'bhv_latch.sp'}\n"
            f".param band={band_mv * 1e-3}\n{body}")
    cells = "".join(f".include {path}\n" for path in spice.cell_files(body))
    return spice.values(spice.run(f"{title}\n{spice.header('tt')}{cells}{body}", folder, "slicer"))


# Bisection over the full swing in 12 steps resolves 0.3 mV.
def test_a_band_under_20_mv_is_found_with_every_aperture_step(tmp_path):
    figures = run_bench(tmp_path, 5.0)
    assert figures["smallest_input_mv"] == pytest.approx(5.0, abs=0.5)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=0.5)
    assert figures["small_steps_measured"] == 1
    assert "flip_20mv_rise_ps" in figures and figures["search_failures"] == 0


def test_a_band_over_60_mv_is_found_and_the_20_mv_steps_are_left_out(tmp_path):
    figures = run_bench(tmp_path, 100.0)
    assert figures["smallest_input_mv"] == pytest.approx(100.0, abs=0.5)
    assert figures["small_steps_measured"] == 0
    assert "flip_20mv_rise_ps" not in figures and "flip_200mv_rise_ps" in figures
    assert figures["search_failures"] == 0


# The full swing at tt is 1.2 V differential, so this stand-in follows the
# decision pattern but no search step short of the full swing.
def test_a_slicer_that_resolves_only_the_full_swing_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="search ended at its limit"):
        run_bench(tmp_path, 1195.0)
