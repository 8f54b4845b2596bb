# ------------------------------------------------------------------------
# stimulus.py: PRBS7 and PWL sources for the bench DRAM driver
# ------------------------------------------------------------------------

UI        = 500e-12
TCK       = 1e-9
RAMP      = 125e-12
SEED      = 0b1111111
PREAMBLE  = 2                     # tCK of read preamble
PREAMBLES = ("static", "toggle")  # read preamble modes, the mode register bit's 0 and 1
PHASES    = (42, 85)


class StimulusError(ValueError):
    pass


# ------------------------------------------------------------------------
# PRBS7
# ------------------------------------------------------------------------

def prbs7(count, seed=SEED):
    """count bits of x^7 + x^6 + 1. The register shifts left, and each output bit is the new
    bit (bit 6 xor bit 5 of the register) that enters at bit 0."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise StimulusError(f"prbs7 count must be a whole number of at least 0, not {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or not 1 <= seed <= 0x7F:
        raise StimulusError(f"prbs7 seed must be 1 to 127 (0 locks the register), not {seed!r}")

    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def aggressor_bits(count, phase, seed=SEED):
    """The same PRBS7, started phase bits further into the sequence."""
    if isinstance(phase, bool) or not isinstance(phase, int) or phase < 0:
        raise StimulusError(f"aggressor phase must be a whole number of at least 0, not {phase!r}")
    return prbs7(count + phase, seed)[phase:]


# ------------------------------------------------------------------------
# PWL text
# ------------------------------------------------------------------------

def pwl(points):
    """PWL source text from (time, value) pairs, four pairs a line."""
    pairs = [f"{time:.6e} {value:g}" for time, value in points]
    lines = ["  ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def _check(start, ramp, ui):
    for name, value in (("start", start), ("ramp", ramp), ("ui", ui)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise StimulusError(f"{name} must be a number of seconds, not {value!r}")
    if ramp <= 0 or ui <= 0:
        raise StimulusError(f"ramp and ui must be positive (ramp {ramp}, ui {ui})")
    if ramp >= ui:
        raise StimulusError(f"a ramp of {ramp} s does not fit in a UI of {ui} s")
    if start - ramp / 2 - PREAMBLE * 2 * ui < 0:
        raise StimulusError(f"a burst at {start} s leaves no room for the preamble and the first ramp")


def _levels(steps, ramp):
    """Points of a waveform from (time, value) steps. Each step is a linear ramp centred on its time,
    so the 50% crossing falls exactly on the step time."""
    time, value = steps[0]
    points = [(0.0, value)]
    for time, new in steps[1:]:
        if new == value:
            continue
        points += [(time - ramp / 2, value), (time + ramp / 2, new)]
        value = new
    return points


def _bits(bits):
    if not isinstance(bits, (list, tuple)) or not bits or any(bit not in (0, 1) for bit in bits):
        raise StimulusError("bits must be a non-empty list of 0 and 1")
    return list(bits)


def dq_pwl(bits, start, ramp=RAMP, ui=UI):
    """(level, en) PWL text for the DQ driver. Bit k is driven from start + k*ui, and the driver
    is high impedance before start and after the last bit."""
    bits = _bits(bits)
    _check(start, ramp, ui)
    end = start + len(bits) * ui

    level = [(0.0, bits[0])] + [(start + index * ui, bit) for index, bit in enumerate(bits)]
    enable = [(0.0, 0), (start, 1), (end, 0)]
    return pwl(_levels(level, ramp)), pwl(_levels(enable, ramp))


def dqs_pwl(count, start, ramp=RAMP, ui=UI, preamble="static"):
    """(level_t, level_c, en) PWL text for the two DQS drivers of a burst of count bits.

    The drivers turn on 2 tCK ahead of start. In the static preamble DQS_t stays low until it
    rises at start. In the toggling preamble DQS_t turns on high and toggles at every UI, so it
    rises at start - 2 tCK and start - 1 tCK and falls half a tCK after each. In both, DQS_t
    rises at start and toggles at every bit boundary; after the last bit it makes one more rising
    and falling edge, stays low for 0.5 tCK and then both legs go to high impedance."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 2 or count % 2:
        raise StimulusError(f"a DQS burst needs an even bit count of at least 2, not {count!r}")
    if preamble not in PREAMBLES:
        raise StimulusError(f"the read preamble is one of {', '.join(PREAMBLES)}, not {preamble!r}")
    _check(start, ramp, ui)

    lead = PREAMBLE * 2
    on = start - lead * ui
    off = start + (count + 2) * ui
    first = -lead if preamble == "toggle" else 0
    true = [(0.0, 0)] + [(start + index * ui, 1 - index % 2) for index in range(first, count + 2)]
    complement = [(time, 1 - value) for time, value in true]
    enable = [(0.0, 0), (on, 1), (off, 0)]
    return pwl(_levels(true, ramp)), pwl(_levels(complement, ramp)), pwl(_levels(enable, ramp))


def lead_cycles(preamble):
    """Whole strobe cycles the preamble sends ahead of the first data edge."""
    if preamble not in PREAMBLES:
        raise StimulusError(f"the read preamble is one of {', '.join(PREAMBLES)}, not {preamble!r}")
    return PREAMBLE if preamble == "toggle" else 0


def aggressor_pwl(count, start, phase, seed=SEED, ramp=RAMP, ui=UI):
    """(level, en) PWL text for an aggressor DQ with the burst timing of the victim."""
    return dq_pwl(aggressor_bits(count, phase, seed), start, ramp, ui)
