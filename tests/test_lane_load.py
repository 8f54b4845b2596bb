# ------------------------------------------------------------------------
# test_lane_load.py: the byte's clock load as one multiplied instance
# ------------------------------------------------------------------------

from pathlib import Path

import pytest

from model import spice

ROOT = Path(__file__).resolve().parents[1]
LANE = ROOT / "circuits" / "lane.sp"

# Stiff clocks, so that every copy of the load sees the same edges
DRIVE = """vvdd_load vdd_load 0 1.2
vclk  clk  0 pulse(0 1.2 0.5n 50p 50p 450p 1n)
vclkb clkb 0 pulse(1.2 0 0.5n 50p 50p 450p 1n)
vload load 0 pulse(0 1.2 1.2n 50p 50p 900p 2n)
"""


def charges(tmp_path, instance):
    """Charge drawn from vdd_load over two clock cycles and by one rising clk edge, in C."""
    cells = "".join(f'.include "{path}"\n' for path in spice.cell_files(LANE.read_text()))
    deck = (f"clock load\n{spice.header('tt')}{cells}.include \"{LANE}\"\n{DRIVE}{instance}\n"
            ".options method=gear klu\n.control\nset num_threads=1\ntran 2p 3.6n\n"
            "meas tran supply integ i(vvdd_load) from=1.5n to=3.5n\n"
            "meas tran edge integ i(vclk) from=2.45n to=2.7n\n.endc\n.end\n")
    found = spice.values(spice.run(deck, tmp_path, "load"))
    for name in ("supply", "edge"):
        if name not in found:
            raise AssertionError(f"the load run printed no {name}")
    return -found["supply"], -found["edge"]


def test_one_instance_with_m_draws_seven_loads_through_its_nested_cells(tmp_path):
    one = charges(tmp_path / "one", "xload clk clkb load vdd_load 0 bit_clock_load")
    seven = charges(tmp_path / "seven", "xload clk clkb load vdd_load 0 bit_clock_load m=7")

    # one copy draws charge both ways
    assert one[0] > 1e-15 and one[1] > 1e-15
    assert seven[0] == pytest.approx(7 * one[0], rel=1e-3)
    assert seven[1] == pytest.approx(7 * one[1], rel=1e-3)
