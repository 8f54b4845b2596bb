# ------------------------------------------------------------------------
# test_deskew_bench.py: deskew bench measures on a known stand-in
# ------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from model import spice

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests" / "cases" / "deskew_skewed.sp"
STAGE = ROOT / "benches" / "behavioural" / "bhv_stage.sp"


def run_bench(folder, skew_base_ns, skew_slope_ns):
    """benches/deskew.sp at tt around the skewed stand-in, the figures and the code lines."""
    title, body = (ROOT / "benches" / "deskew.sp").read_text().split("\n", 1)
    body = (f".include {STAND_IN}\n.include {STAGE}\n"
            f".param skew_base={skew_base_ns} skew_slope={skew_slope_ns}\n{body}")
    cells = "".join(f".include {path}\n" for path in spice.cell_files(body, ["slicer"]))
    log = spice.run(f"{title}\n{spice.header('tt')}{cells}{body}", folder, "deskew")
    codes = {int(match[1]): float(match[2]) for match in re.finditer(r"^code (\d+) .* rise_fall (\S+)", log, re.M)}
    return spice.values(log), codes


# The stand-in's shaped stages stretch a delay by up to 10% and carry 85 to
# 100% of a set skew, so the answers hold within 15% and 25%.
@pytest.mark.parametrize("base, slope", [(-0.010, 0.0004), (0.010, -0.0004)])
def test_steps_range_and_the_worse_edge_skew_either_way(tmp_path, base, slope):
    figures, codes = run_bench(tmp_path, base, slope)
    assert figures["measure_failures"] == 0
    rise_step = 8.0 + slope * 1e3
    assert figures["step_max_ps"] == pytest.approx(max(rise_step, 8.0), rel=0.15)
    assert figures["step_min_ps"] == pytest.approx(min(rise_step, 8.0), rel=0.15)
    assert figures["range_ps"] == pytest.approx(63 * min(rise_step, 8.0), rel=0.15)
    assert figures["dnl_max_lsb"] < 0.1
    assert sorted(codes) == list(range(64))
    assert codes[0] == pytest.approx(base * 1e3, rel=0.25)
    assert codes[63] == pytest.approx((base + 63 * slope) * 1e3, rel=0.25)
    assert figures["rise_fall_max_ps"] == pytest.approx(abs(codes[63]))


def test_an_edge_that_leaves_its_slot_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench(tmp_path, 5.0, 0.0)
