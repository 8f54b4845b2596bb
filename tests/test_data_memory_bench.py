# ------------------------------------------------------------------------
# test_data_memory_bench.py: data-path memory bench on stand-ins
# ------------------------------------------------------------------------

from pathlib import Path

import pytest

from model import spice

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests" / "cases" / "deskew_skewed.sp"
STAGE = ROOT / "benches" / "behavioural" / "bhv_stage.sp"
CASES = ("c0", "c31", "c32", "c63", "pd")


def run_bench(folder, skew_ns):
    """benches/data_memory.sp at tt on stand-ins, the deskew's rise later than its fall by skew_ns."""
    title, body = (ROOT / "benches" / "data_memory.sp").read_text().split("\n", 1)
    body = f".include {STAND_IN}\n.include {STAGE}\n.param skew_base={skew_ns} skew_slope=0\n{body}"
    stand_ins = ["pad_dq", "rx_preamp", "rx_lc", "slicer"]
    cells = "".join(f".include {path}\n" for path in spice.cell_files(body, stand_ins))
    return spice.values(spice.run(f"{title}\n{spice.header('tt')}{cells}{body}", folder, "data_memory"))


# The stand-ins hold no memory, so every first edge lands within 1 ps of
# its settled one, and the deskew's skew shows in the settled delays.
@pytest.mark.parametrize("skew_ps", [20.0, -20.0])
def test_first_edges_of_every_case_and_the_settled_skew(tmp_path, skew_ps):
    figures = run_bench(tmp_path, skew_ps * 1e-3)
    assert figures["measure_failures"] == 0
    for case in CASES:
        for edge in ("rise", "fall"):
            assert abs(figures[f"first_{edge}_{case}_ps"]) < 1.0
            assert abs(figures[f"first_{edge}_deskew_{case}_ps"]) < 1.0
    assert figures["first_edge_shift_max_ps"] < 1.0
    assert figures["first_rise_path_ps"] == figures["first_rise_c32_ps"]
    assert figures["rise_delay_ps"] - figures["fall_delay_ps"] == pytest.approx(skew_ps, rel=0.15)
