# ------------------------------------------------------------------------
# rx_preamp.py: first-cut sizes of the DQ and DQS preamp
# ------------------------------------------------------------------------

GRID = 0.05

UNIT_A = 20e-6
MIRROR_LENGTH = 0.5
MIRROR_GM_ID = 8.0
PAIR_LENGTH = 0.13
PAIR_GM_ID = 18.0
FEEDBACK_GM_ID = 14.0
SINK_LENGTH = 1.0
SINK_GM_ID = 8.0
INDUCTOR_LENGTH = 1.0
INDUCTOR_GM_ID = 5.0

# currents in bias units of 20 uA
TAIL_IN = 6.0
TAIL_OUT = 5.0
TAIL_FEEDBACK = 0.5

# Each sink carries its stage's whole tail and feedback current plus half a
# unit in the input stage, so the active inductor stays on and the input
# pair stays saturated at either end of the pad range.
SINK_IN = TAIL_IN + TAIL_FEEDBACK + 0.5
SINK_OUT = TAIL_OUT


def on_grid(width):
    return max(GRID, round(width / GRID) * GRID)


def sizes(tables):
    # bias unit and tails
    unit = on_grid(UNIT_A / tables.id_per_w("pmos", MIRROR_LENGTH, MIRROR_GM_ID))

    # input pairs
    pair_in = on_grid(TAIL_IN * UNIT_A / 2 / tables.id_per_w("pmos", PAIR_LENGTH, PAIR_GM_ID))
    pair_out = on_grid(TAIL_OUT * UNIT_A / 2 / tables.id_per_w("pmos", PAIR_LENGTH, PAIR_GM_ID))
    pair_feedback = on_grid(TAIL_FEEDBACK * UNIT_A / 2 / tables.id_per_w("pmos", PAIR_LENGTH, FEEDBACK_GM_ID))

    # sinks and active inductors
    sink = on_grid(UNIT_A / tables.id_per_w("nmos", SINK_LENGTH, SINK_GM_ID))
    inductor = on_grid(UNIT_A / tables.id_per_w("nmos", INDUCTOR_LENGTH, INDUCTOR_GM_ID))
    inductor_in = SINK_IN - (TAIL_IN + TAIL_FEEDBACK) / 2
    inductor_out = SINK_OUT - TAIL_OUT / 2

    pmos = [
        ("xmb", unit, "gm/ID 8 for the 20 uA unit, L 0.5 for matching"),
        ("xmpra", unit, "one unit into the input stage load replica"),
        ("xmprb", unit, "one unit into the output stage load replica"),
        ("xmpn", unit, "one unit into the sink diode"),
        ("xmta", TAIL_IN * unit, "120 uA input tail"),
        ("xmtb", TAIL_OUT * unit, "100 uA output tail"),
        ("xmtf", TAIL_FEEDBACK * unit, "10 uA feedback tail, loop gain near 0.4"),
    ]
    rows = [(name, on_grid(width), MIRROR_LENGTH, reason) for name, width, reason in pmos]
    rows += [
        ("xm1", pair_in, PAIR_LENGTH, "gm/ID 18 for gain, 4 um2 for a 1.6 mV pair sigma"),
        ("xm2", pair_in, PAIR_LENGTH, "matches xm1"),
        ("xm3", pair_out, PAIR_LENGTH, "gm/ID 18 at 50 uA"),
        ("xm4", pair_out, PAIR_LENGTH, "matches xm3"),
        ("xm5", pair_feedback, PAIR_LENGTH, "gm/ID 14 at 5 uA"),
        ("xm6", pair_feedback, PAIR_LENGTH, "matches xm5"),
        ("xmnd", sink, SINK_LENGTH, "gm/ID 8 at 20 uA, long for matching"),
        ("xmna1", on_grid(SINK_IN * sink), SINK_LENGTH, "140 uA, tail and feedback plus margin"),
        ("xmna2", on_grid(SINK_IN * sink), SINK_LENGTH, "matches xmna1"),
        ("xmnb1", on_grid(SINK_OUT * sink), SINK_LENGTH, "100 uA, the whole output tail"),
        ("xmnb2", on_grid(SINK_OUT * sink), SINK_LENGTH, "matches xmnb1"),
        ("xmara", inductor, INDUCTOR_LENGTH, "gm/ID 5 at 20 uA, sets the inductor density"),
        ("xmarb", inductor, INDUCTOR_LENGTH, "matches xmara"),
        ("xmaa1", on_grid(inductor_in * inductor), INDUCTOR_LENGTH, "75 uA, low gm/ID keeps the stage gain"),
        ("xmaa2", on_grid(inductor_in * inductor), INDUCTOR_LENGTH, "matches xmaa1"),
        ("xmab1", on_grid(inductor_out * inductor), INDUCTOR_LENGTH, "50 uA at the replica density"),
        ("xmab2", on_grid(inductor_out * inductor), INDUCTOR_LENGTH, "matches xmab1"),
    ]
    return [{"instance": name, "w": width, "l": length, "reason": reason} for name, width, length, reason in rows]
