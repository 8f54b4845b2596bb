# ------------------------------------------------------------------------
# capture.py: capture rule of the lane against a timing file
# ------------------------------------------------------------------------

import json
import math
import random
from pathlib import Path

STARVE_CODES  = 16
DCD_CODES     = 8
DESKEW_CODES  = 64
STEP_SETTINGS = 4
FIRST_EDGES   = 4
SEED          = 20261219
FIRST_TABLES  = {"static": "strobe_first_ps", "toggle": "strobe_first_toggle_ps"}
KEYS          = ("corner", "source", "ui_ps", "strobe_rise_ps", "strobe_fall_ps", "strobe_first_ps",
                 "strobe_first_toggle_ps", "data_rise_ps", "data_fall_ps", "eye_ps")


class TimingError(ValueError):
    pass


# ------------------------------------------------------------------------
# Timing file
# ------------------------------------------------------------------------

def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TimingError(f"{what} must be a finite number, not {value!r}")
    return float(value)


def _row(values, length, what):
    if not isinstance(values, list) or len(values) != length:
        raise TimingError(f"{what} must be a list of {length} numbers")
    return [_number(value, f"{what}[{index}]") for index, value in enumerate(values)]


def _table(values, what):
    if not isinstance(values, list) or len(values) != STARVE_CODES:
        raise TimingError(f"{what} must hold {STARVE_CODES} starve rows of {DCD_CODES} dcd codes")
    return [_row(row, DCD_CODES, f"{what}[{index}]") for index, row in enumerate(values)]


def _data(values, what):
    # a single list of numbers is a table from before the step settings, with no setting to read it at
    if isinstance(values, list) and len(values) == DESKEW_CODES and not any(isinstance(row, list) for row in values):
        raise TimingError(f"{what} is one table of {DESKEW_CODES} codes, the format before the deskew step "
                          f"settings; it must hold {STEP_SETTINGS} tables, one a setting (0 to {STEP_SETTINGS - 1})")
    if not isinstance(values, list) or len(values) != STEP_SETTINGS:
        raise TimingError(f"{what} must hold {STEP_SETTINGS} tables of {DESKEW_CODES} deskew codes, one a step setting")
    return [_row(row, DESKEW_CODES, f"{what}[{index}]") for index, row in enumerate(values)]


def _first(values, what):
    if not isinstance(values, dict) or set(values) != {"rise", "fall"}:
        raise TimingError(f"{what} must hold exactly rise and fall")
    return {edge: _row(values[edge], FIRST_EDGES, f"{what}.{edge}") for edge in ("rise", "fall")}


def check_timing(timing):
    """A checked copy of a timing file: every key there, every table of the right shape."""
    if not isinstance(timing, dict):
        raise TimingError("a timing file must be a JSON object")
    missing = [key for key in KEYS if key not in timing]
    if missing:
        raise TimingError(f"the timing file has no {', '.join(missing)}")
    for key in ("corner", "source"):
        if not isinstance(timing[key], str) or not timing[key]:
            raise TimingError(f"{key} must be a non-empty string")

    ui_ps = _number(timing["ui_ps"], "ui_ps")
    if ui_ps <= 0:
        raise TimingError(f"ui_ps must be positive, not {ui_ps}")
    eye = _row(timing["eye_ps"], 2, "eye_ps")
    if eye[1] <= eye[0]:
        raise TimingError(f"eye_ps must open (early {eye[0]} ps, late {eye[1]} ps)")

    return {
        "corner": timing["corner"],
        "source": timing["source"],
        "ui_ps": ui_ps,
        "strobe_rise_ps": _table(timing["strobe_rise_ps"], "strobe_rise_ps"),
        "strobe_fall_ps": _table(timing["strobe_fall_ps"], "strobe_fall_ps"),
        "strobe_first_ps": _first(timing["strobe_first_ps"], "strobe_first_ps"),
        "strobe_first_toggle_ps": _first(timing["strobe_first_toggle_ps"], "strobe_first_toggle_ps"),
        "data_rise_ps": _data(timing["data_rise_ps"], "data_rise_ps"),
        "data_fall_ps": _data(timing["data_fall_ps"], "data_fall_ps"),
        "eye_ps": eye,
    }


def load_timing(path):
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"timing file {path} does not exist")
    try:
        timing = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TimingError(f"timing file {path} is not valid JSON ({error})") from None
    return check_timing(timing)


# ------------------------------------------------------------------------
# Capture rule
# ------------------------------------------------------------------------

def _code(value, count, what):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < count:
        raise TimingError(f"{what} must be a whole code from 0 to {count - 1}, not {value!r}")
    return value


def first_table(preamble):
    """Key of the first-edge table for a read preamble mode."""
    if preamble not in FIRST_TABLES:
        raise TimingError(f"the read preamble is one of {', '.join(FIRST_TABLES)}, not {preamble!r}")
    return FIRST_TABLES[preamble]


def data_delay_ps(timing, deskew, step):
    """Mean of the rising and falling data delays at a deskew code in a step setting."""
    deskew = _code(deskew, DESKEW_CODES, "deskew")
    step = _code(step, STEP_SETTINGS, "step")
    return (timing["data_rise_ps"][step][deskew] + timing["data_fall_ps"][step][deskew]) / 2


def sample_position_ps(timing, skew_ps, starve, dcd, deskew, step, bit, *, preamble):
    """Position of the strobe edge that samples bit `bit` of a burst, within that bit's own UI.
    Even bits take the rising edge and odd bits the falling edge; the first four of each carry
    the first-edge offsets of the preamble mode."""
    table = first_table(preamble)
    starve = _code(starve, STARVE_CODES, "starve")
    dcd = _code(dcd, DCD_CODES, "dcd")
    edge = "rise" if bit % 2 == 0 else "fall"
    strobe_ps = timing[f"strobe_{edge}_ps"][starve][dcd]
    if 0 <= bit // 2 < FIRST_EDGES:
        strobe_ps += timing[table][edge][bit // 2]
    return strobe_ps - skew_ps - data_delay_ps(timing, deskew, step)


def bit_offset(timing, position_ps):
    """The whole m for which the position lies inside the eye m UI on, or None."""
    early, late = timing["eye_ps"]
    ui_ps = timing["ui_ps"]
    offset = math.floor((position_ps - early) / ui_ps)
    if early <= position_ps - offset * ui_ps <= late:
        return offset
    return None


def capture(timing, sent, skew_ps, starve, dcd, deskew, step, rng, *, preamble):
    """The bits that one lane reads over a burst of `sent`; a sample outside the eye, or one
    that falls on a bit outside the burst, reads from rng."""
    first_table(preamble)
    read = []
    for bit in range(len(sent)):
        position = sample_position_ps(timing, skew_ps, starve, dcd, deskew, step, bit, preamble=preamble)
        offset = bit_offset(timing, position)
        if offset is not None and 0 <= bit + offset < len(sent):
            read.append(sent[bit + offset])
        else:
            read.append(rng.getrandbits(1))
    return read


def generator(seed=SEED):
    """The fixed-seed generator for samples outside the eye."""
    return random.Random(seed)
