# ------------------------------------------------------------------------
# test_rx_offset.py: offset measurement of the receiver bench
# ------------------------------------------------------------------------

from pathlib import Path

import pytest

from model import spice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "rx_offset.sp"
RECEIVER = "xpre   dq_rx vref dq_pp dq_pn ib_pre vdd vss rx_preamp"


def shifted(shift_v):
    """The bench with a known shift added between the pad and the preamp."""
    text = BENCH.read_text()
    assert RECEIVER in text
    return text.replace(RECEIVER, f"vshift dq_in dq_rx {shift_v}\n"
                                  "xpre   dq_in vref dq_pp dq_pn ib_pre vdd vss rx_preamp")


def figures(tmp_path, text, capsys):
    tmp_path.mkdir(parents=True, exist_ok=True)
    deck = tmp_path / "rx_offset.sp"
    deck.write_text(text)
    spice.main([str(deck), "--corner", "tt", "--dir", str(tmp_path / "run")])
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


@pytest.mark.parametrize("shift_mv", [10, -6])
def test_a_known_shift_reads_as_offset_with_its_sign(tmp_path, capsys, shift_mv):
    # The converter's own offset at tt (about 1 mV) is read first and taken off.
    own = figures(tmp_path / "own", shifted(0.0), capsys)["offset_signed_mv"]
    found = figures(tmp_path / "shifted", shifted(shift_mv / 1000), capsys)
    assert abs(own) < 3.0
    assert found["offset_signed_mv"] - own == pytest.approx(-shift_mv, abs=0.5)
    assert found["offset_mv"] == pytest.approx(abs(found["offset_signed_mv"]), abs=1e-6)


def test_an_output_that_never_crosses_fails(tmp_path, capsys):
    with pytest.raises(spice.SpiceError, match="never crosses"):
        figures(tmp_path, shifted(0.2), capsys)


def test_a_missing_bench_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no deck"):
        spice.main([str(tmp_path / "absent.sp"), "--corner", "tt"])
