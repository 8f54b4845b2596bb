# ------------------------------------------------------------------------
# rx_lc.py: sizes of the level converter
# ------------------------------------------------------------------------

GRID = 0.05

UNIT_A = 20e-6
TAIL_UNITS = 5
MIRROR_LENGTH = 0.5
MIRROR_GM_ID = 11.5
SINK_LENGTH = 1.0
SINK_GM_ID = 8.0
PAIR_LENGTH = 0.13
PAIR_AREA_UM2 = 0.78
LOGIC_LENGTH = 0.13
INVERTER_WIDTH = 0.7
LOAD_SWING_V = 0.2
RESISTOR_WIDTH = 0.5
RPPD_OHM_PER_SQUARE = 260.0
OUTPUT_LOAD_F = 10e-15


def on_grid(width):
    return max(GRID, round(width / GRID) * GRID)


def sizes(tables):
    branch = TAIL_UNITS * UNIT_A / 2

    # bias and pair
    unit = on_grid(UNIT_A / tables.id_per_w("pmos", MIRROR_LENGTH, MIRROR_GM_ID))
    diode = on_grid(UNIT_A / tables.id_per_w("nmos", SINK_LENGTH, SINK_GM_ID))
    pair = on_grid(PAIR_AREA_UM2 / PAIR_LENGTH)
    sink = on_grid(diode * branch / UNIT_A)

    # loads
    ohms = LOAD_SWING_V / branch
    resistor = on_grid(ohms / RPPD_OHM_PER_SQUARE * RESISTOR_WIDTH)

    # output inverters
    delay_ps = tables.inverter_delay(INVERTER_WIDTH, INVERTER_WIDTH, OUTPUT_LOAD_F) * 1e12

    rows = [
        ("xmb", unit, MIRROR_LENGTH, f"gm/ID {MIRROR_GM_ID:g} for the 20 uA unit, tail headroom at slow"),
        ("xmpn", unit, MIRROR_LENGTH, "one unit into the sink diode"),
        ("xmnd", diode, SINK_LENGTH, "gm/ID 8 at 20 uA"),
        ("xmt", TAIL_UNITS * unit, MIRROR_LENGTH, "five units, 100 uA"),
        ("xm1", pair, PAIR_LENGTH, "0.78 um2 for offset"),
        ("xm2", pair, PAIR_LENGTH, "matches xm1"),
        ("xms1", sink, SINK_LENGTH, "half the tail"),
        ("xms2", sink, SINK_LENGTH, "matches xms1"),
        ("xmnr", INVERTER_WIDTH, LOGIC_LENGTH, "replica of the output inverter"),
        ("xmpr", INVERTER_WIDTH, LOGIC_LENGTH, "replica of the output inverter"),
        ("xrlp", RESISTOR_WIDTH, resistor, f"{ohms / 1e3:.0f} kohm, {LOAD_SWING_V:g} V at half the tail"),
        ("xrln", RESISTOR_WIDTH, resistor, "matches xrlp"),
        ("xmno", INVERTER_WIDTH, LOGIC_LENGTH, f"{delay_ps:.0f} ps into 10 fF from the inverter table"),
        ("xmpo", INVERTER_WIDTH, LOGIC_LENGTH, "equal to the NMOS, threshold near 0.5 V"),
        ("xmnob", INVERTER_WIDTH, LOGIC_LENGTH, "matches xmno"),
        ("xmpob", INVERTER_WIDTH, LOGIC_LENGTH, "matches xmpo"),
    ]
    return [{"instance": name, "w": width, "l": length, "reason": reason} for name, width, length, reason in rows]
