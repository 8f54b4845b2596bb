# ------------------------------------------------------------------------
# rx_lc.py: first-cut sizes of the level converter
# ------------------------------------------------------------------------

GRID = 0.05

UNIT_A = 20e-6
TAIL_UNITS = 5
MIRROR_LENGTH = 0.5
MIRROR_GM_ID = 8.0
PAIR_LENGTH = 0.13
PAIR_AREA_UM2 = 0.78
DIODE_LENGTH = 0.26
DIODE_GM_ID = 10.0
PMOS_DIODE_LENGTH = 0.13
OUTPUT_RATIO = 2
OUTPUT_LOAD_F = 10e-15


def on_grid(width):
    return max(GRID, round(width / GRID) * GRID)


def sizes(tables):
    branch = TAIL_UNITS * UNIT_A / 2

    # bias and pair
    unit = on_grid(UNIT_A / tables.id_per_w("pmos", MIRROR_LENGTH, MIRROR_GM_ID))
    pair = on_grid(PAIR_AREA_UM2 / PAIR_LENGTH)

    # mirrors
    diode_n = on_grid(branch / tables.id_per_w("nmos", DIODE_LENGTH, DIODE_GM_ID))
    diode_p = on_grid(branch / tables.id_per_w("pmos", PMOS_DIODE_LENGTH, DIODE_GM_ID))

    # output inverters
    inverter_n = 1.0
    inverter_p = 2.0
    delay_ps = tables.inverter_delay(inverter_n, inverter_p, OUTPUT_LOAD_F) * 1e12

    rows = [
        ("xmb", unit, MIRROR_LENGTH, "gm/ID 8 for the 20 uA unit"),
        ("xmt", TAIL_UNITS * unit, MIRROR_LENGTH, "100 uA tail"),
        ("xm1", pair, PAIR_LENGTH, "0.78 um2 for offset, gm/ID near 12"),
        ("xm2", pair, PAIR_LENGTH, "matches xm1"),
        ("xmn1", diode_n, DIODE_LENGTH, "gm/ID 10 at 50 uA"),
        ("xmn2", diode_n, DIODE_LENGTH, "matches xmn1"),
        ("xmn3", OUTPUT_RATIO * diode_n, DIODE_LENGTH, "twice the diode current into p"),
        ("xmn5", OUTPUT_RATIO * diode_n, DIODE_LENGTH, "matches xmn3"),
        ("xmn4", diode_n, DIODE_LENGTH, "feeds the PMOS diode"),
        ("xmn6", diode_n, DIODE_LENGTH, "matches xmn4"),
        ("xmp4", diode_p, PMOS_DIODE_LENGTH, "gm/ID 10 at 50 uA"),
        ("xmp6", diode_p, PMOS_DIODE_LENGTH, "matches xmp4"),
        ("xmp3", OUTPUT_RATIO * diode_p, PMOS_DIODE_LENGTH, "twice the diode current into p"),
        ("xmp5", OUTPUT_RATIO * diode_p, PMOS_DIODE_LENGTH, "matches xmp3"),
        ("xmno", inverter_n, 0.13, f"{delay_ps:.0f} ps into 10 fF from the inverter table"),
        ("xmpo", inverter_p, 0.13, "twice the NMOS for a centred threshold"),
        ("xmnob", inverter_n, 0.13, "matches xmno"),
        ("xmpob", inverter_p, 0.13, "matches xmpo"),
        ("xmpdn", 0.3, 0.13, "pd inverter, drives only the hold gate"),
        ("xmpdp", 0.6, 0.13, "twice the NMOS"),
        ("xmhn", 0.3, 0.13, "holds n high in power-down, minimum for the least drain load"),
        ("xmhp", 0.3, 0.13, "holds p low in power-down, minimum for the least drain load"),
    ]
    return [{"instance": name, "w": on_grid(width), "l": length, "reason": reason} for name, width, length, reason in rows]
