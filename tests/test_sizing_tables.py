# ------------------------------------------------------------------------
# test_sizing_tables.py: lookups on synthetic gm/ID tables
# ------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing.tables import DEVICES, Tables, TableError  # noqa: E402

LENGTHS = np.array([0.13, 0.18, 0.26, 0.5, 1.0])
VTH = 0.4
WIDTH = 5.0
GDS_SHARE = 0.05


# ------------------------------------------------------------------------
# Square-law device
# ------------------------------------------------------------------------

# id = k / l * (vgs - vth)^2 per um of width, so gm/ID = 2 / vov and
# id/W = k / l * (2 / (gm/ID))^2 in closed form.

def square_law(k=100e-6):
    vgs = np.linspace(VTH + 0.02, 1.5, 400)
    overdrive = vgs - VTH
    shape = (len(DEVICES), len(LENGTHS), len(vgs))
    current = np.zeros(shape)
    for index, length in enumerate(LENGTHS):
        current[:, index] = k / length * overdrive ** 2 * WIDTH

    # Subthreshold stand-in below vth, so gm/ID peaks and the lookup must skip it
    leakage = np.linspace(0.0, VTH, 40, endpoint=False)
    vgs = np.concatenate([leakage, vgs])
    low = np.full(shape[:2] + (len(leakage),), 1e-9)
    current = np.concatenate([low, current], axis=2)

    gm = np.gradient(current, vgs, axis=2)
    gm[:, :, : len(leakage)] = 1e-9
    for index, length in enumerate(LENGTHS):
        gm[:, index, len(leakage):] = 2 * 100e-6 / length * (vgs[len(leakage):] - VTH) * WIDTH

    mos = {"lengths": LENGTHS.copy(), "vgs": vgs, "id": current, "gm": gm,
           "gds": gm * GDS_SHARE, "cgg": np.full(gm.shape, 10e-15),
           "width": np.array(WIDTH), "vds": np.array(0.6)}
    inverter = {"wn": np.array([1.0, 2.0, 4.0]), "wp": np.array([1.0, 2.0, 4.0]),
                "load": np.array([1e-15, 11e-15])}
    wn, wp, load = np.meshgrid(inverter["wn"], inverter["wp"], inverter["load"], indexing="ij")
    inverter["delay"] = 1e-12 + 1e3 * load / wn + 0 * wp
    return mos, inverter


def write(folder, mos, inverter):
    np.savez(folder / "mos.npz", **mos)
    np.savez(folder / "inverter.npz", **inverter)


# ------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------

@pytest.mark.parametrize("gm_id", [4.0, 8.0, 12.0, 16.0])
@pytest.mark.parametrize("length", [0.13, 0.5, 1.0])
def test_square_law_lookup(tmp_path, gm_id, length):
    write(tmp_path, *square_law())
    tables = Tables.read(tmp_path)
    overdrive = 2 / gm_id
    assert tables.id_per_w("nmos", length, gm_id) == pytest.approx(100e-6 / length * overdrive ** 2, rel=1e-3)
    assert tables.vgs("pmos", length, gm_id) == pytest.approx(VTH + overdrive, rel=1e-3)
    assert tables.gain("nmos", length, gm_id) == pytest.approx(1 / GDS_SHARE, rel=1e-6)


def test_ft_from_gm_and_cgg(tmp_path):
    write(tmp_path, *square_law())
    tables = Tables.read(tmp_path)
    gm = 12 * tables.id_per_w("nmos", 0.26, 12) * WIDTH
    assert tables.ft("nmos", 0.26, 12) == pytest.approx(gm / (2 * np.pi * 10e-15), rel=1e-3)


def test_length_between_grid_points(tmp_path):
    write(tmp_path, *square_law())
    tables = Tables.read(tmp_path)
    low, high = tables.id_per_w("nmos", 0.26, 10), tables.id_per_w("nmos", 0.5, 10)
    assert low > tables.id_per_w("nmos", 0.35, 10) > high


def test_inverter_delay(tmp_path):
    write(tmp_path, *square_law())
    tables = Tables.read(tmp_path)
    assert tables.inverter_delay(2.0, 1.0, 11e-15) == pytest.approx(1e-12 + 1e3 * 11e-15 / 2.0)
    assert tables.inverter_delay(2.0, 3.0, 6e-15) == pytest.approx(1e-12 + 1e3 * 6e-15 / 2.0)


# ------------------------------------------------------------------------
# Argument order and axes
# ------------------------------------------------------------------------

def test_swapped_arguments_fail(tmp_path):
    write(tmp_path, *square_law())
    tables = Tables.read(tmp_path)
    with pytest.raises(ValueError, match="outside"):
        tables.id_per_w("nmos", 12, 0.13)
    with pytest.raises(ValueError, match="device"):
        tables.vgs(0.13, "nmos", 12)
    with pytest.raises(ValueError, match="outside"):
        tables.inverter_delay(11e-15, 2.0, 1.0)


def test_swapped_axis_fails(tmp_path):
    mos, inverter = square_law()
    mos["lengths"] = mos["lengths"][::-1].copy()
    write(tmp_path, mos, inverter)
    with pytest.raises(TableError, match="lengths"):
        Tables.read(tmp_path)


def test_swapped_array_shape_fails(tmp_path):
    mos, inverter = square_law()
    mos["id"] = np.swapaxes(mos["id"], 1, 2).copy()
    write(tmp_path, mos, inverter)
    with pytest.raises(TableError, match="shape"):
        Tables.read(tmp_path)


# ------------------------------------------------------------------------
# Missing and garbled files
# ------------------------------------------------------------------------

def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="missing"):
        Tables.read(tmp_path)


def test_garbled_table(tmp_path):
    write(tmp_path, *square_law())
    (tmp_path / "mos.npz").write_bytes(b"not a table")
    with pytest.raises(TableError, match="cannot be read"):
        Tables.read(tmp_path)


def test_table_missing_a_key(tmp_path):
    mos, inverter = square_law()
    del mos["gds"]
    write(tmp_path, mos, inverter)
    with pytest.raises(TableError, match="gds"):
        Tables.read(tmp_path)
