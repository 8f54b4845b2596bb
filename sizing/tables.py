# ------------------------------------------------------------------------
# tables.py: gm/ID and inverter delay tables of sg13_lv
# ------------------------------------------------------------------------

import argparse
import fcntl
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.spice import SpiceError, corner, header, run  # noqa: E402

# ------------------------------------------------------------------------
# Grids
# ------------------------------------------------------------------------

DEVICES         = ("nmos", "pmos")
LENGTHS         = (0.13, 0.18, 0.26, 0.5, 1.0)                # um
GM_ID_RANGE     = (4.0, 24.0)                                 # 1/V
WIDTH           = 5.0                                         # um
FINGERS         = 2
VGS_TOP         = 1.5                                         # V
VGS_STEP        = 0.005                                       # V

INVERTER_WN     = (0.5, 1.0, 2.0, 4.0, 8.0)                   # um
INVERTER_WP     = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0)             # um
INVERTER_LOAD   = (2e-15, 5e-15, 10e-15, 20e-15, 50e-15, 100e-15)
INVERTER_LENGTH = 0.13                                        # um
INPUT_EDGE      = 50e-12                                      # s, 0 to vdd

MOS_KEYS        = ("lengths", "vgs", "id", "gm", "gds", "cgg", "width", "vds")
INVERTER_KEYS   = ("wn", "wp", "load", "delay")


class TableError(RuntimeError):
    pass


def folder(corner_name):
    return ROOT / "build" / "sizing" / corner_name


def run_folder(corner_name):
    return ROOT / "build" / "runs" / "sizing" / f"tables_{corner_name}"


# ------------------------------------------------------------------------
# Device sweep
# ------------------------------------------------------------------------

# The kit's PSP103 OSDI model publishes its operating point, so ids, gm
# and gds are saved per sweep point as @n.X.nsg13_lv_Y[...]. Its cgg is
# the intrinsic part only. The overlap terms cgsol and cgdol are added,
# which matches Im(i(vg)) / (2 pi f) of an AC run to within 0.1%.

def device_name(device, index):
    return f"n.x{device[0]}{index}.nsg13_lv_{device}"


def mos_deck(corner_name):
    lines = ["sizing gm/ID sweep", header(corner_name).rstrip()]

    # PMOS mirrored below ground, source and bulk at 0
    lines += [".param vds_half={vdd/2}",
              "vsw gn 0 0",
              "egp gp 0 gn 0 -1",
              "vdn dn 0 {vds_half}",
              "vdp dp 0 {-vds_half}"]
    for index, length in enumerate(LENGTHS):
        lines.append(f"xn{index} dn gn 0 0 sg13_lv_nmos w={WIDTH}u l={length}u ng={FINGERS}")
        lines.append(f"xp{index} dp gp 0 0 sg13_lv_pmos w={WIDTH}u l={length}u ng={FINGERS}")

    vectors = []
    for device in DEVICES:
        for index in range(len(LENGTHS)):
            name = device_name(device, index)
            vectors += [f"@{name}[{key}]" for key in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")]
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(vectors),
              f"dc vsw 0 {VGS_TOP} {VGS_STEP}",
              "wrdata mos.txt " + " ".join(vectors),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path):
    if not path.is_file():
        raise TableError(f"ngspice wrote no data file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(names):
        raise TableError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def sweep_mos(corner_name):
    work = run_folder(corner_name)
    run(mos_deck(corner_name), work, "mos")
    columns = read_columns(work / "mos.txt")
    vgs = columns[next(name for name in columns if "sweep" in name or name == "gn")]

    shape = (len(DEVICES), len(LENGTHS), len(vgs))
    table = {key: np.zeros(shape) for key in ("id", "gm", "gds", "cgg")}
    for d, device in enumerate(DEVICES):
        for index in range(len(LENGTHS)):
            name = device_name(device, index)
            column = lambda key: columns[f"@{name}[{key}]"]
            table["id"][d, index] = np.abs(column("ids"))
            table["gm"][d, index] = np.abs(column("gm"))
            table["gds"][d, index] = np.abs(column("gds"))
            table["cgg"][d, index] = column("cgg") + column("cgsol") + column("cgdol")

    table.update(lengths=np.array(LENGTHS), vgs=vgs, width=np.array(WIDTH),
                 vds=np.array(corner(corner_name)["vdd"] / 2))
    return table


# ------------------------------------------------------------------------
# Inverter delay sweep
# ------------------------------------------------------------------------

def inverter_grid():
    return [(wn, wp, load) for wn in INVERTER_WN for wp in INVERTER_WP for load in INVERTER_LOAD]


def inverter_deck(corner_name):
    rise, fall, stop = 0.2e-9, 3.2e-9, 6.2e-9
    lines = ["sizing inverter delay sweep", header(corner_name).rstrip(),
             "vsup vdd 0 {vdd}",
             f"vin in 0 pwl(0 0 {rise} 0 {rise + INPUT_EDGE} {{vdd}} {fall} {{vdd}} {fall + INPUT_EDGE} 0)"]

    # A 50 ps input edge is about what an FO4 stage gives
    for index, (wn, wp, load) in enumerate(inverter_grid()):
        lines.append(f"xn{index} o{index} in 0 0 sg13_lv_nmos w={wn}u l={INVERTER_LENGTH}u ng=1")
        lines.append(f"xp{index} o{index} in vdd vdd sg13_lv_pmos w={wp}u l={INVERTER_LENGTH}u ng=1")
        lines.append(f"c{index} o{index} 0 {load:.4g}")

    outputs = " ".join(f"v(o{index})" for index in range(len(inverter_grid())))
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save v(in) {outputs}",
              f"tran 1p {stop} 0 2p",
              f"wrdata inverter.txt v(in) {outputs}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", (rise, fall)


def crossing(time, wave, level, start, rising):
    after = time >= start
    t, v = time[after], wave[after]
    above = v >= level if rising else v <= level
    hits = np.nonzero(above)[0]
    if not len(hits) or hits[0] == 0:
        return None
    k = hits[0]
    return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])


def sweep_inverter(corner_name):
    work = run_folder(corner_name)
    deck, (rise, fall) = inverter_deck(corner_name)
    run(deck, work, "inverter")
    columns = read_columns(work / "inverter.txt")
    time = columns["time"]
    vdd = corner(corner_name)["vdd"]
    half = vdd / 2

    wave_in = columns["v(in)"]
    in_rise = crossing(time, wave_in, half, 0, True)
    in_fall = crossing(time, wave_in, half, rise + INPUT_EDGE, False)

    delay = np.zeros((len(INVERTER_WN), len(INVERTER_WP), len(INVERTER_LOAD)))
    for index, (wn, wp, load) in enumerate(inverter_grid()):
        wave = columns[f"v(o{index})"]
        out_fall = crossing(time, wave, half, in_rise, False)
        out_rise = crossing(time, wave, half, in_fall, True)
        if out_fall is None or out_rise is None or out_fall > fall:
            raise TableError(f"inverter wn={wn} wp={wp} load={load:.3g} did not switch within the window")
        i, j, k = INVERTER_WN.index(wn), INVERTER_WP.index(wp), INVERTER_LOAD.index(load)
        delay[i, j, k] = 0.5 * ((out_fall - in_rise) + (out_rise - in_fall))

    return {"wn": np.array(INVERTER_WN), "wp": np.array(INVERTER_WP),
            "load": np.array(INVERTER_LOAD), "delay": delay}


def sweep(corner_name, only_if_missing=False):
    """Sweep both tables at one corner and save them as .npz."""
    corner(corner_name)
    target = folder(corner_name)
    target.mkdir(parents=True, exist_ok=True)

    # Block modules may call this at once, and they share one run folder
    with open(target / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if only_if_missing and (target / "mos.npz").is_file() and (target / "inverter.npz").is_file():
            return target
        save(target / "mos.npz", sweep_mos(corner_name))
        save(target / "inverter.npz", sweep_inverter(corner_name))
    return target


def save(path, table):
    # Written beside the target and renamed, so a reader never sees half a file
    partial = path.with_suffix(".partial")
    with open(partial, "wb") as handle:
        np.savez(handle, **table)
    os.replace(partial, path)


# ------------------------------------------------------------------------
# Lookups
# ------------------------------------------------------------------------

def read_npz(path, keys):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table {path} is missing; run python3 sizing/tables.py --corner NAME")
    try:
        with np.load(path) as data:
            table = {key: np.array(data[key]) for key in data.files}
    except Exception as error:
        raise TableError(f"table {path} cannot be read ({error}); delete it and sweep again") from None
    missing = [key for key in keys if key not in table]
    if missing:
        raise TableError(f"table {path} lacks {', '.join(missing)}; delete it and sweep again")
    return table


def increasing(axis, name, path):
    axis = np.asarray(axis, dtype=float)
    if axis.ndim != 1 or len(axis) < 2 or np.any(np.diff(axis) <= 0):
        raise TableError(f"table {path}: axis {name} is not strictly increasing")


class Tables:
    def __init__(self, mos, inverter, source="tables"):
        self.source = source
        for name in ("lengths", "vgs"):
            increasing(mos[name], name, source)
        for name in ("wn", "wp", "load"):
            increasing(inverter[name], name, source)

        self.lengths = np.asarray(mos["lengths"], dtype=float)
        self.vgs_axis = np.asarray(mos["vgs"], dtype=float)
        self.width = float(mos["width"])
        self.vds = float(mos["vds"])
        shape = (len(DEVICES), len(self.lengths), len(self.vgs_axis))
        for key in ("id", "gm", "gds", "cgg"):
            if np.shape(mos[key]) != shape:
                raise TableError(f"table {source}: {key} has shape {np.shape(mos[key])}, expected {shape}")
        self.mos = {key: np.asarray(mos[key], dtype=float) for key in ("id", "gm", "gds", "cgg")}

        self.wn = np.asarray(inverter["wn"], dtype=float)
        self.wp = np.asarray(inverter["wp"], dtype=float)
        self.load_axis = np.asarray(inverter["load"], dtype=float)
        self.delay = np.asarray(inverter["delay"], dtype=float)
        if self.delay.shape != (len(self.wn), len(self.wp), len(self.load_axis)):
            raise TableError(f"table {source}: delay shape {self.delay.shape} does not match its axes")

    @classmethod
    def read(cls, path):
        """Read the tables in one folder; raise TableError if they are missing or garbled."""
        path = Path(path)
        mos = read_npz(path / "mos.npz", MOS_KEYS)
        inverter = read_npz(path / "inverter.npz", INVERTER_KEYS)
        return cls(mos, inverter, str(path))

    @classmethod
    def load(cls, corner_name="tt"):
        """The tables of one corner, swept first if they are missing."""
        corner(corner_name)
        path = folder(corner_name)
        if not ((path / "mos.npz").is_file() and (path / "inverter.npz").is_file()):
            sweep(corner_name, only_if_missing=True)
        return cls.read(path)

    # Per-length curves on the strong-inversion branch

    def curve(self, device, index):
        if device not in DEVICES:
            raise ValueError(f"device must be one of {DEVICES}, not {device!r}")
        d = DEVICES.index(device)
        current = self.mos["id"][d, index]
        gm = self.mos["gm"][d, index]
        with np.errstate(divide="ignore", invalid="ignore"):
            gm_id = np.where(current > 0, gm / current, 0.0)

        # Leakage bends gm/ID down near vgs = 0, so keep the monotonic branch above the peak
        peak = int(np.argmax(gm_id))
        branch = slice(peak, None)
        return {"gm_id": gm_id[branch][::-1],
                "id_per_w": current[branch][::-1] / self.width,
                "vgs": self.vgs_axis[branch][::-1],
                "ft": (gm / (2 * np.pi * self.mos["cgg"][d, index]))[branch][::-1],
                "gain": (gm / self.mos["gds"][d, index])[branch][::-1]}

    def lookup(self, quantity, device, l_um, gm_id):
        if device not in DEVICES:
            raise ValueError(f"device must be one of {DEVICES}, not {device!r}")
        l_um, gm_id = float(l_um), float(gm_id)
        if not self.lengths[0] - 1e-9 <= l_um <= self.lengths[-1] + 1e-9:
            raise ValueError(f"l = {l_um} um is outside the table ({self.lengths[0]} to {self.lengths[-1]} um)")
        if not GM_ID_RANGE[0] <= gm_id <= GM_ID_RANGE[1]:
            raise ValueError(f"gm/ID = {gm_id} /V is outside {GM_ID_RANGE[0]} to {GM_ID_RANGE[1]} /V")

        def at(index):
            curve = self.curve(device, index)
            axis = curve["gm_id"]
            if not axis[0] <= gm_id <= axis[-1]:
                raise ValueError(f"{device} l = {self.lengths[index]} um reaches gm/ID {axis[0]:.2f} to "
                                 f"{axis[-1]:.2f} /V only, not {gm_id}")
            return np.interp(gm_id, axis, curve[quantity])

        # Interpolate between grid lengths in log(l)
        upper = int(np.searchsorted(self.lengths, l_um - 1e-9))
        upper = min(max(upper, 0), len(self.lengths) - 1)
        if abs(self.lengths[upper] - l_um) < 1e-9 or upper == 0:
            return float(at(upper))
        lower = upper - 1
        share = np.log(l_um / self.lengths[lower]) / np.log(self.lengths[upper] / self.lengths[lower])
        return float((1 - share) * at(lower) + share * at(upper))

    def id_per_w(self, device, l_um, gm_id):
        """Drain current per um of width at vds = vdd/2, A/um."""
        return self.lookup("id_per_w", device, l_um, gm_id)

    def vgs(self, device, l_um, gm_id):
        """Gate-source voltage magnitude, V."""
        return self.lookup("vgs", device, l_um, gm_id)

    def ft(self, device, l_um, gm_id):
        """gm / (2 pi cgg), Hz."""
        return self.lookup("ft", device, l_um, gm_id)

    def gain(self, device, l_um, gm_id):
        """Intrinsic gain gm/gds."""
        return self.lookup("gain", device, l_um, gm_id)

    def smallest_inverter(self, load_f, delay_s, grid_um, first, last):
        """Smallest NMOS width on the grid, from first to last grid steps, whose inverter with a
        PMOS twice as wide meets delay_s into load_f."""
        for step in range(first, last + 1):
            width = round(grid_um * step, 3)
            if self.inverter_delay(width, 2 * width, load_f) <= delay_s:
                return width
        raise ValueError(f"no inverter up to {grid_um * last:g} um meets {delay_s:g} s into {load_f:g} F")

    def inverter_delay(self, wn_um, wp_um, load_f):
        """50% delay of an l = 0.13 um inverter, mean of both edges, s."""
        point = []
        for value, axis, name in ((wn_um, self.wn, "wn"), (wp_um, self.wp, "wp"),
                                  (load_f, self.load_axis, "load")):
            value = float(value)
            if not axis[0] * (1 - 1e-9) <= value <= axis[-1] * (1 + 1e-9):
                raise ValueError(f"{name} = {value:g} is outside the table ({axis[0]:g} to {axis[-1]:g})")
            point.append(value)

        # Trilinear in log(w) and linear in load
        def weights(value, axis, logarithmic):
            upper = min(max(int(np.searchsorted(axis, value)), 1), len(axis) - 1)
            low, high = axis[upper - 1], axis[upper]
            if logarithmic:
                share = np.log(value / low) / np.log(high / low)
            else:
                share = (value - low) / (high - low)
            share = min(max(share, 0.0), 1.0)
            return ((upper - 1, 1 - share), (upper, share))

        total = 0.0
        for i, a in weights(point[0], self.wn, True):
            for j, b in weights(point[1], self.wp, True):
                for k, c in weights(point[2], self.load_axis, False):
                    total += a * b * c * self.delay[i, j, k]
        return float(total)


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

def summary(tables, corner_name):
    lines = [f"corner {corner_name}, vds = {tables.vds:.3f} V, w = {tables.width:g} um, ng = {FINGERS}",
             f"{'device':<6} {'l um':>5} {'gm/ID':>6} {'id/W uA/um':>11} {'vgs V':>7} {'fT GHz':>8} {'gm/gds':>7}"]
    for device in DEVICES:
        for length in (0.13, 0.5):
            for gm_id in (8, 12, 16):
                lines.append(f"{device:<6} {length:>5.2f} {gm_id:>6} "
                             f"{tables.id_per_w(device, length, gm_id) * 1e6:>11.2f} "
                             f"{tables.vgs(device, length, gm_id):>7.3f} "
                             f"{tables.ft(device, length, gm_id) / 1e9:>8.2f} "
                             f"{tables.gain(device, length, gm_id):>7.1f}")
    lines.append("inverter l = 0.13 um, 50% delay, mean of both edges")
    for wn, wp, load in ((1, 2, 5e-15), (2, 4, 10e-15), (4, 8, 20e-15)):
        lines.append(f"  wn {wn:g} um, wp {wp:g} um, {load * 1e15:g} fF: "
                     f"{tables.inverter_delay(wn, wp, load) * 1e12:.1f} ps")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Sweep the sg13_lv gm/ID and inverter delay tables.")
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(argv)
    try:
        sweep(options.corner)
        tables = Tables.read(folder(options.corner))
        print(summary(tables, options.corner))
    except (SpiceError, TableError, ValueError) as error:
        sys.exit(f"tables: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
