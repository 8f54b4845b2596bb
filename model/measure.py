# ------------------------------------------------------------------------
# measure.py: waveform measurements for the lane figures
# ------------------------------------------------------------------------

from collections.abc import Mapping
from pathlib import Path

import numpy as np

PS = 1e-12
EDGES = ("rise", "fall")


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------

def _waveform(t, *signals):
    """Float copies of t and the signals; t strictly increasing, all finite, equal lengths."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError(f"a waveform needs a 1-D time vector of two points or more, got shape {t.shape}")
    if not np.all(np.isfinite(t)):
        raise MeasureError("the time vector holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        step = int(np.flatnonzero(np.diff(t) <= 0)[0])
        raise MeasureError(f"time does not increase at sample {step + 1} ({t[step]:.6g} s then {t[step + 1]:.6g} s)")
    arrays = []
    for number, signal in enumerate(signals):
        signal = np.asarray(signal, dtype=float)
        if signal.shape != t.shape:
            raise MeasureError(f"signal {number} has shape {signal.shape}, the time vector {t.shape}")
        if not np.all(np.isfinite(signal)):
            raise MeasureError(f"signal {number} holds NaN or infinite values")
        arrays.append(signal)
    return (t, *arrays)


def _bits(bits, what):
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError(f"{what} must be a flat list of 0 and 1")
    return bits.astype(int)


def _number(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not np.isfinite(value):
        raise MeasureError(f"{what} is not finite")
    return value


# ------------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------------

def read_wrdata(path, names, singlescale=False):
    """{name: (t, v)} from a wrdata file of the vectors in names, in order.

    Columns are t v1 t v2 ... by default and t v1 v2 ... with singlescale=True.
    A first line of vector names (set wr_vecnames) is skipped.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    if not path.is_file():
        raise MeasureError(f"no wrdata file at {path}")
    columns = 1 + len(names) if singlescale else 2 * len(names)

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {columns} for {len(names)} vectors")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            if number == 1 and not any(_numeric(word) for word in words):
                continue
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:80]}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite values")
    if not singlescale and np.any(table[:, 2::2] != table[:, :1]):
        row = int(np.flatnonzero(np.any(table[:, 2::2] != table[:, :1], axis=1))[0])
        raise MeasureError(f"{path}: the time columns differ in data row {row + 1}")
    found = {}
    for index, name in enumerate(names):
        t = table[:, 0] if singlescale else table[:, 2 * index]
        v = table[:, 1 + index] if singlescale else table[:, 2 * index + 1]
        try:
            found[name] = _waveform(t, v)
        except MeasureError as error:
            raise MeasureError(f"{path}, vector {name}: {error}") from None
    return found


def _numeric(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# ------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------

def crossings(t, v, level, edge):
    """Times where v crosses level on the given edge, linearly interpolated.

    A sample exactly at level belongs to neither side, so a touch without a
    crossing gives no time and a crossing through such a sample gives its time.
    """
    if edge not in EDGES:
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    t, v = _waveform(t, v)
    level = _number(level, "level")

    side = np.sign(v - level)
    placed = np.flatnonzero(side)
    change = np.flatnonzero(side[placed][:-1] != side[placed][1:])
    before = placed[change]
    wanted = side[before] < 0 if edge == "rise" else side[before] > 0
    before = before[wanted]
    after = before + 1
    return t[before] + (level - v[before]) * (t[after] - t[before]) / (v[after] - v[before])


def differential_crossings(t, vp, vn, edge):
    t, vp, vn = _waveform(t, vp, vn)
    return crossings(t, vp - vn, 0.0, edge)


# ------------------------------------------------------------------------
# Deserialized words and bit errors
# ------------------------------------------------------------------------

def transition_times(t, v, low, high, edge, after=None):
    """Time from low to high (a rise) or high to low (a fall) of each full edge of v, each pair
    taken from the last crossing of the first level ahead of the crossing of the second. Edges
    before after are left out."""
    if not high > low:
        raise MeasureError(f"transition levels must rise from low to high, got {low} and {high}")
    first, second = (low, high) if edge == "rise" else (high, low)
    starts = crossings(t, v, first, edge)
    ends = crossings(t, v, second, edge)
    if after is not None:
        ends = ends[ends > after]
    found = []
    for end in ends:
        earlier = starts[starts < end]
        if earlier.size:
            found.append(end - earlier[-1])
    if not found:
        raise MeasureError(f"no full {edge} from {low:g} to {high:g}")
    return np.array(found)


def sample_words(t, rck, qs, vdd):
    """[q0, ..., q7] at every rising crossing of rck through vdd/2, each compared with vdd/2."""
    if len(qs) != 8:
        raise MeasureError(f"expected 8 outputs q0..q7, got {len(qs)}")
    t, rck, *qs = _waveform(t, rck, *qs)
    vdd = _number(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, got {vdd}")

    edges = crossings(t, rck, vdd / 2, "rise")
    if edges.size == 0:
        raise MeasureError("rck never rises through vdd/2, so no word was read")
    levels = np.array([np.interp(edges, t, q) for q in qs])
    return (levels > vdd / 2).astype(int).T.tolist()


def compare_bits(words, sent_bits):
    """(errors, bits_compared); word k holds sent bits 8k..8k+7 with q0 first.

    A bit of a word beyond the sent bits counts as an error.
    """
    sent = _bits(sent_bits, "sent_bits")
    if len(words) == 0:
        return 0, 0
    if any(np.ndim(word) != 1 or len(word) != 8 for word in words):
        raise MeasureError("words must be a list of 8-bit lists")
    received = np.asarray(words)
    received = _bits(received.ravel(), "every word")

    expected = np.full(received.size, -1)
    covered = min(sent.size, received.size)
    expected[:covered] = sent[:covered]
    return int(np.count_nonzero(received != expected)), int(received.size)


# ------------------------------------------------------------------------
# Eye height
# ------------------------------------------------------------------------

def eye_height(t, v, bits, ui, first_bit_time, search_ps):
    """(height in V, sampling offset in s) of the best inner eye of a differential waveform.

    Bit k is sampled at first_bit_time + (k + 0.5) * ui + offset, the offset taken on a
    1 ps grid over the latency range +-search_ps and a full UI of phase. The inner eye at
    one offset is the lowest '1' sample minus the highest '0' sample, so inverted data
    gives a negative height.
    """
    t, v = _waveform(t, v)
    bits = _bits(bits, "bits")
    ui = _number(ui, "ui")
    first_bit_time = _number(first_bit_time, "first_bit_time")
    search_ps = _number(search_ps, "search_ps")
    if ui <= 0 or search_ps < 0:
        raise MeasureError(f"ui must be positive and search_ps not negative, got {ui} s and {search_ps} ps")
    if bits.all() or not bits.any():
        raise MeasureError("the bits need at least one '1' and one '0' to open an eye")

    reach = int(np.ceil(search_ps + ui / 2 / PS))
    offsets = np.arange(-reach, reach + 1) * PS
    centres = first_bit_time + (np.arange(bits.size) + 0.5) * ui

    # Check both ends of the search, because np.interp would quietly hold the end values.
    early = centres + offsets[0] < t[0]
    late = centres + offsets[-1] > t[-1]
    if early.any() or late.any():
        bit = int(np.flatnonzero(early | late)[0])
        raise MeasureError(f"bit {bit} at {centres[bit]:.6g} s +- {reach} ps has no sample in the waveform "
                           f"({t[0]:.6g} s to {t[-1]:.6g} s)")

    samples = np.interp(centres[None, :] + offsets[:, None], t, v)
    ones = samples[:, bits == 1].min(axis=1)
    zeros = samples[:, bits == 0].max(axis=1)
    heights = ones - zeros

    # Take the middle of the equal best heights, because flat tops tie over a wide range.
    best = np.flatnonzero(heights == heights.max())
    pick = best[best.size // 2]
    return float(heights[pick]), float(offsets[pick])


# ------------------------------------------------------------------------
# Energy per bit
# ------------------------------------------------------------------------

def energy_per_bit(t, currents, voltages, t_start, t_stop, bits, weights):
    """Weighted sum over supplies of the integral of v * i over the window, per bit, in J.

    currents are drawn from each supply (positive when the supply delivers), voltages are
    waveforms or constants, and the three collections are lists in one order or mappings
    with the same keys.
    """
    if isinstance(currents, Mapping):
        if not isinstance(voltages, Mapping) or not isinstance(weights, Mapping) \
                or set(currents) != set(voltages) or set(currents) != set(weights):
            raise MeasureError("currents, voltages and weights must name the same supplies")
        keys = list(currents)
        currents, voltages, weights = ([table[key] for key in keys] for table in (currents, voltages, weights))
    if not len(currents) or not len(currents) == len(voltages) == len(weights):
        raise MeasureError(f"need one voltage and one weight for every current, got "
                           f"{len(currents)}, {len(voltages)} and {len(weights)}")
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    bits = _number(bits, "bits")
    if t_stop <= t_start:
        raise MeasureError(f"the window is empty: t_stop {t_stop:.6g} s is not after t_start {t_start:.6g} s")
    if bits <= 0:
        raise MeasureError(f"bits must be positive, got {bits}")

    t = np.asarray(t, dtype=float)
    total = 0.0
    for number, (current, voltage, weight) in enumerate(zip(currents, voltages, weights)):
        if np.ndim(voltage) == 0:
            voltage = np.full(np.shape(t), _number(voltage, f"voltage {number}"))
        time, current, voltage = _waveform(t, current, voltage)
        if t_start < time[0] or t_stop > time[-1]:
            raise MeasureError(f"the window {t_start:.6g} s to {t_stop:.6g} s is not inside the waveform "
                               f"({time[0]:.6g} s to {time[-1]:.6g} s)")
        inside = (time > t_start) & (time < t_stop)
        grid = np.concatenate(([t_start], time[inside], [t_stop]))
        power = np.interp(grid, time, current) * np.interp(grid, time, voltage)
        total += _number(weight, f"weight {number}") * float(np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2))

    if total <= 0:
        raise MeasureError(f"the supplies delivered {total:.6g} J; currents must be positive when drawn from a supply")
    return total / bits


# ------------------------------------------------------------------------
# Clock high times
# ------------------------------------------------------------------------

def high_times(t, vp, vn):
    """(high, period) of every whole cycle of vp - vn, first cycle first.

    A cycle runs from one rising crossing to the next; its high time ends at the
    falling crossing between them. The first and last cycles are high[0], period[0]
    and high[-1], period[-1].
    """
    t, vp, vn = _waveform(t, vp, vn)
    rises = differential_crossings(t, vp, vn, "rise")
    falls = differential_crossings(t, vp, vn, "fall")
    if rises.size < 2:
        raise MeasureError(f"vp - vn rises {rises.size} times, so no whole cycle was seen")

    # Rises and falls alternate, and each cycle holds one fall.
    ends = falls[np.searchsorted(falls, rises[:-1])]
    return ends - rises[:-1], np.diff(rises)


# ------------------------------------------------------------------------
# Pulses, steps and transfer curves
# ------------------------------------------------------------------------

def pulse_width(t, vp, vn, after, sense):
    """Width of the first pulse of vp - vn that starts after the given time; a 'one' pulse runs
    from a rising to a falling zero crossing, a 'zero' pulse the other way."""
    if sense not in ("one", "zero"):
        raise MeasureError(f"sense must be 'one' or 'zero', got {sense!r}")
    t, vp, vn = _waveform(t, vp, vn)
    after = _number(after, "after")
    first, second = ("rise", "fall") if sense == "one" else ("fall", "rise")
    starts = differential_crossings(t, vp, vn, first)
    starts = starts[starts > after]
    if starts.size == 0:
        raise MeasureError(f"no {sense} pulse starts after {after:.6g} s")
    ends = differential_crossings(t, vp, vn, second)
    ends = ends[ends > starts[0]]
    if ends.size == 0:
        raise MeasureError(f"the {sense} pulse from {starts[0]:.6g} s never ends")
    return float(ends[0] - starts[0])


def step_response(t, x, y, begin, end, before, dt):
    """(y minus its level before the step, sampled every dt from `before` ahead of the step, and
    the size of the step in x) for the one step x makes between begin and end. The step time is
    where x crosses the middle of its levels at begin and end."""
    t, x, y = _waveform(t, x, y)
    begin, end = _number(begin, "begin"), _number(end, "end")
    before, dt = _number(before, "before"), _number(dt, "dt")
    if not t[0] <= begin < end <= t[-1] or dt <= 0 or before < 0:
        raise MeasureError(f"step window {begin:.6g} s to {end:.6g} s or its sampling does not fit the waveform")
    low, high = np.interp([begin, end], t, x)
    size = high - low
    if size == 0:
        raise MeasureError(f"x makes no step between {begin:.6g} s and {end:.6g} s")
    middle = (low + high) / 2
    found = crossings(t, x, middle, "rise" if size > 0 else "fall")
    found = found[(found > begin) & (found < end)]
    if found.size != 1:
        raise MeasureError(f"x crosses the middle of its step {found.size} times between {begin:.6g} s and {end:.6g} s")
    start = found[0] - before
    if start <= begin:
        raise MeasureError("the step comes too early in its window for the samples before it")
    quiet = (t >= begin) & (t <= start)
    base = float(np.mean(np.interp(np.linspace(begin, start, 50), t, y))) if quiet.any() else float(np.interp(start, t, y))
    grid = start + np.arange(int(np.floor((end - start) / dt)) + 1) * dt
    return np.interp(grid, t, y) - base, float(size)


def transfer(t, x, y, begin, end, grid):
    """y at each x of the grid, from the part of the waveform between begin and end, in which x
    must sweep over the whole grid in one direction."""
    t, x, y = _waveform(t, x, y)
    inside = (t >= _number(begin, "begin")) & (t <= _number(end, "end"))
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples in the sweep window")
    xs, ys = x[inside], y[inside]
    # Coupling from the circuit under test can put small ripple on a slow sweep, so backward
    # steps up to 1% of the span are allowed.
    span = xs.max() - xs.min()
    rising = xs[-1] >= xs[0]
    envelope = np.maximum.accumulate(xs) if rising else np.minimum.accumulate(xs)
    if span <= 0 or np.max(np.abs(envelope - xs)) > 0.01 * span:
        raise MeasureError("x does not sweep in one direction inside the window")
    grid = np.asarray(grid, dtype=float)
    if grid.min() < xs.min() or grid.max() > xs.max():
        raise MeasureError(f"the sweep covers {xs.min():.6g} to {xs.max():.6g}, not the grid {grid.min():.6g} to {grid.max():.6g}")
    order = np.argsort(xs, kind="stable")
    return np.interp(grid, xs[order], ys[order])


# ------------------------------------------------------------------------
# Slicer decisions
# ------------------------------------------------------------------------

def decisions(t, clocks, on, op, level, limit):
    """(side, time) of each decision: side 0 when `on` falls through level first after the clock
    edge, 1 when `op` does, -1 when neither does within limit; time from the clock edge."""
    t, on, op = _waveform(t, on, op)
    level, limit = _number(level, "level"), _number(limit, "limit")
    falls = [crossings(t, node, level, "fall") for node in (on, op)]
    found = []
    for clock in np.asarray(clocks, dtype=float):
        first = [times[(times > clock) & (times <= clock + limit)] for times in falls]
        times = [values[0] if values.size else np.inf for values in first]
        side = int(np.argmin(times))
        found.append((side, float(times[side] - clock)) if np.isfinite(times[side]) else (-1, np.inf))
    return found


def threshold(inputs, sides):
    """Input where a decision turns from 0 to 1: midway between the highest input decided 0 and the
    lowest decided 1. Near the turn a slicer can decide either way, so the two may overlap."""
    inputs = np.asarray(inputs, dtype=float)
    sides = _bits(sides, "sides")
    if inputs.shape != sides.shape or inputs.size < 2 or np.any(np.diff(inputs) <= 0):
        raise MeasureError("inputs must rise and match the sides one for one")
    if sides.all() or not sides.any():
        raise MeasureError("the decisions do not turn inside the input range")
    return float((inputs[sides == 0].max() + inputs[sides == 1].min()) / 2)


def aperture(offsets, times, sides, pushout):
    """(width, centre) of the data-edge offsets at which the decision takes more than pushout times
    its time far from the edge, and of the offset at which the new value stops being taken. sides
    are 1 where the new value is decided, and must start at 1 and end at 0."""
    offsets = np.asarray(offsets, dtype=float)
    times = np.asarray(times, dtype=float)
    sides = _bits(sides, "sides")
    if not offsets.shape == times.shape == sides.shape or offsets.size < 7 or np.any(np.diff(offsets) <= 0):
        raise MeasureError("offsets must rise and match times and sides one for one, seven or more")
    if sides[0] != 1 or sides[-1] != 0:
        raise MeasureError(f"the decisions do not run from new to old over the offsets: {sides.tolist()}")
    centre = -threshold(-offsets[::-1], sides[::-1])
    nominal = float(np.median(np.concatenate([times[:3], times[-3:]])))
    if not np.isfinite(nominal) or nominal <= 0:
        raise MeasureError("no decision time far from the data edge")
    limit = pushout * nominal
    slow = np.flatnonzero(~(times <= limit))
    if slow.size == 0:
        raise MeasureError(f"no decision takes more than {pushout} times {nominal:.3g} s; the grid is too coarse")
    first, last = slow[0], slow[-1]
    if first == 0 or last == offsets.size - 1:
        raise MeasureError("slow decisions reach the end of the offset range")

    def cross(inside, outside):
        if not np.isfinite(times[inside]):
            return offsets[inside]
        share = (times[inside] - limit) / (times[inside] - times[outside])
        return offsets[inside] + share * (offsets[outside] - offsets[inside])
    return float(cross(last, last + 1) - cross(first, first - 1)), centre


# ------------------------------------------------------------------------
# Eye at the slicer inputs
# ------------------------------------------------------------------------
# The lane and the model find the eye with the functions below. Each
# crossing is tied to the transition the driver sent, the eye is the
# envelope of those crossings over the burst, and the first rise after the
# idle is reported apart as well as counted.

def sent_transitions(bits, idle=0):
    """(bit, rise) arrays of every transition of a burst that follows an idle at `idle`: bit k
    differs from the bit before it, bit 0 from the idle level."""
    bits = _bits(bits, "bits")
    if idle not in (0, 1):
        raise MeasureError(f"idle must be 0 or 1, not {idle!r}")
    before = np.r_[idle, bits[:-1]]
    index = np.flatnonzero(bits != before)
    return index, bits[index] == 1


def paired_offsets(times, boundaries, longest, ui, what):
    """Each boundary's crossing less the boundary, pairing the crossings after the first boundary
    with the boundaries in order. Crossings beyond the last pair are left, so a return to the idle
    after the burst does not count. A lost or extra crossing inside the burst shifts every later
    pair and fails here, because no delay may be negative, beyond longest or a UI from the next."""
    times = np.sort(np.asarray(times, dtype=float))
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.ndim != 1 or boundaries.size == 0 or np.any(np.diff(boundaries) <= 0):
        raise MeasureError(f"{what}: the boundaries must be a rising list of times")
    found = times[times > boundaries[0]]
    if found.size < boundaries.size:
        raise MeasureError(f"{what}: {found.size} crossings for {boundaries.size} sent edges")
    offsets = found[:boundaries.size] - boundaries
    if np.any(offsets <= 0) or np.any(offsets > longest) or np.any(np.abs(np.diff(offsets)) >= ui):
        bad = int(np.flatnonzero((offsets <= 0) | (offsets > longest))[0]) if np.any((offsets <= 0) | (offsets > longest)) \
            else int(np.flatnonzero(np.abs(np.diff(offsets)) >= ui)[0]) + 1
        raise MeasureError(f"{what}: crossing {bad} lies {offsets[bad] / PS:.0f} ps from its sent edge, so a "
                           "crossing was lost or added")
    return offsets


def transition_offsets(t, vp, vn, bits, first_bit_time, ui, longest, idle=0):
    """(offsets, rise) of every sent transition of the burst in order: the crossing of vp - vn
    that the transition makes, less its boundary at the driver (first_bit_time + bit * ui).
    Element 0 is the first transition after the idle."""
    t, vp, vn = _waveform(t, vp, vn)
    ui, longest = _number(ui, "ui"), _number(longest, "longest")
    first_bit_time = _number(first_bit_time, "first_bit_time")
    index, rise = sent_transitions(bits, idle)
    if index.size == 0:
        raise MeasureError("the burst makes no transition")
    boundaries = first_bit_time + index * ui
    offsets = np.empty(index.size)
    for edge, chosen in (("rise", rise), ("fall", ~rise)):
        if chosen.any():
            offsets[chosen] = paired_offsets(differential_crossings(t, vp, vn, edge), boundaries[chosen],
                                             longest, ui, f"{edge} crossings")
    return offsets, rise


def eye_envelope(offsets, ui, early_guard=0.0, late_guard=0.0, first=None):
    """The eye of crossings tied to their transitions, in the frame of the offsets:
    early = max(x + g_early), late = ui + min(x - g_late), centre (early + late) / 2 and
    width late - early. With `first`, the index of the first rise after the idle, it also gives
    that crossing against the mean of the other rises and the width without it."""
    x = np.asarray(offsets, dtype=float)
    if x.ndim != 1 or x.size < 2 or not np.all(np.isfinite(x)):
        raise MeasureError("an eye needs two or more finite crossing offsets")
    ui = _number(ui, "ui")
    early_guard = np.broadcast_to(np.asarray(early_guard, dtype=float), x.shape)
    late_guard = np.broadcast_to(np.asarray(late_guard, dtype=float), x.shape)
    early = float(np.max(x + early_guard))
    late = ui + float(np.min(x - late_guard))
    found = {"early": early, "late": late, "centre": (early + late) / 2, "width": late - early}
    if first is not None:
        mask = np.zeros(x.size, bool)
        mask[first] = True
        rest = ~mask
        found["first_offset"] = float(x[first])
        found["width_without_first"] = ui + float(np.min(x[rest] - late_guard[rest])) - float(np.max(x[rest] + early_guard[rest]))
    return found


def edge_offsets(t, vp, vn, first_edge_time, count, ui, longest, lead=0):
    """{edge: offsets} of the first count rising and falling crossings of a forwarded strobe
    against their driver edges: rise k at first_edge_time + 2k ui, fall k one ui later.

    lead is the number of whole preamble cycles sent ahead of the first edge. Their crossings are
    paired and dropped, because a preamble edge can reach a late node after the first edge left
    the driver, and would otherwise pair with it and move every offset by a period."""
    if isinstance(lead, bool) or not isinstance(lead, int) or lead < 0:
        raise MeasureError(f"lead must be a whole number of preamble cycles, not {lead!r}")
    t, vp, vn = _waveform(t, vp, vn)
    found = {}
    for edge, parity in (("rise", 0), ("fall", 1)):
        boundaries = first_edge_time + (2 * np.arange(-lead, count) + parity) * ui
        found[edge] = paired_offsets(differential_crossings(t, vp, vn, edge), boundaries, longest, ui,
                                     f"strobe {edge} edges")[lead:]
    return found
