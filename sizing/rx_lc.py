# ------------------------------------------------------------------------
# rx_lc.py: first-cut sizes of the level converter
# ------------------------------------------------------------------------

GRID = 0.05

UNIT_A = 20e-6
TAIL_UNITS = 5
KEEP_UNITS = 1
MIRROR_LENGTH = 0.5
MIRROR_GM_ID = 8.0
PAIR_LENGTH = 0.13
PAIR_AREA_UM2 = 0.78
NMOS_DIODE_LENGTH = 0.26
PMOS_DIODE_LENGTH = 0.18
DIODE_GM_ID = 8.0
OUTPUT_LOAD_F = 10e-15

# The p side reaches its pull-up through two mirror poles, so pb dips less
# far past the output threshold for a one than nb rises. out's inverter
# takes a 3 um pull-up, which moves its threshold up to meet the shallower
# dip; with the 2 um pull-up out's lone one was 38 ps narrower than outb's
# at ss_bcs (benches/rx_lc_lone.sp, schematic preamp).
OUTPUT_PULLUP = 3.0

# feedback resistor
SHEET_RPPD = 260.0
FEEDBACK_OHM = 8.3e3
RESISTOR_WIDTH = 0.5


def on_grid(width):
    return max(GRID, round(width / GRID) * GRID)


def sizes(tables):
    branch = (TAIL_UNITS / 2 + KEEP_UNITS) * UNIT_A

    # bias and pair
    unit = on_grid(UNIT_A / tables.id_per_w("pmos", MIRROR_LENGTH, MIRROR_GM_ID))
    pair = on_grid(PAIR_AREA_UM2 / PAIR_LENGTH)

    # mirrors, all 1:1, long enough for offset
    diode_n = on_grid(branch / tables.id_per_w("nmos", NMOS_DIODE_LENGTH, DIODE_GM_ID))
    diode_p = on_grid(branch / tables.id_per_w("pmos", PMOS_DIODE_LENGTH, DIODE_GM_ID))
    pole_n = tables.ft("nmos", NMOS_DIODE_LENGTH, DIODE_GM_ID) / 3e9
    pole_p = tables.ft("pmos", PMOS_DIODE_LENGTH, DIODE_GM_ID) / 2e9

    # transimpedance and output inverters
    inverter_n = 1.0
    inverter_p = 2.0
    delay_ps = tables.inverter_delay(inverter_n, inverter_p, OUTPUT_LOAD_F) * 1e12
    resistor_length = round(FEEDBACK_OHM / SHEET_RPPD * RESISTOR_WIDTH)

    rows = [
        ("xmb", unit, MIRROR_LENGTH, "gm/ID 8 for the 20 uA unit"),
        ("xmt", TAIL_UNITS * unit, MIRROR_LENGTH, "100 uA tail"),
        ("xm1", pair, PAIR_LENGTH, "0.78 um2 for offset, gm/ID near 12"),
        ("xm2", pair, PAIR_LENGTH, "matches xm1"),
        ("xmk1", KEEP_UNITS * unit, MIRROR_LENGTH, "keeps 20 uA in the diode the pair steers off"),
        ("xmk2", KEEP_UNITS * unit, MIRROR_LENGTH, "matches xmk1"),
        ("xmn1", diode_n, NMOS_DIODE_LENGTH, f"gm/ID 8 at 70 uA, three gates put the pole near {pole_n:.1f} GHz"),
        ("xmn2", diode_n, NMOS_DIODE_LENGTH, "matches xmn1"),
        ("xmn3", diode_n, NMOS_DIODE_LENGTH, "pulls p down with the diode current"),
        ("xmn5", diode_n, NMOS_DIODE_LENGTH, "matches xmn3"),
        ("xmn4", diode_n, NMOS_DIODE_LENGTH, "feeds the PMOS diode"),
        ("xmn6", diode_n, NMOS_DIODE_LENGTH, "matches xmn4"),
        ("xmp4", diode_p, PMOS_DIODE_LENGTH, f"gm/ID 8 at 70 uA, two gates put the pole near {pole_p:.1f} GHz"),
        ("xmp6", diode_p, PMOS_DIODE_LENGTH, "matches xmp4"),
        ("xmp3", diode_p, PMOS_DIODE_LENGTH, "pulls p up with the diode current"),
        ("xmp5", diode_p, PMOS_DIODE_LENGTH, "matches xmp3"),
        ("xmtn", 2 * inverter_n, 0.13, "twice the output inverter for a low input impedance"),
        ("xmtp", 2 * inverter_p, 0.13, "twice the NMOS for the output inverter's threshold"),
        ("xmtnb", 2 * inverter_n, 0.13, "matches xmtn"),
        ("xmtpb", 2 * inverter_p, 0.13, "matches xmtp"),
        ("xrf", RESISTOR_WIDTH, resistor_length, f"{FEEDBACK_OHM / 1e3:.1f} kohm keeps pb short of the rails"),
        ("xrfb", RESISTOR_WIDTH, resistor_length, "matches xrf"),
        ("xmsn", 4 * 2 * inverter_n, 0.13, "power-down switch, four times the inverter device"),
        ("xmsp", 4 * 2 * inverter_p, 0.13, "power-down switch, four times the inverter device"),
        ("xmsnb", 4 * 2 * inverter_n, 0.13, "matches xmsn"),
        ("xmspb", 4 * 2 * inverter_p, 0.13, "matches xmsp"),
        ("xmno", inverter_n, 0.13, f"{delay_ps:.0f} ps into 10 fF from the inverter table"),
        ("xmpo", OUTPUT_PULLUP, 0.13, "raised threshold meets pb's shallower dip for a one"),
        ("xmnob", inverter_n, 0.13, "matches xmno"),
        ("xmpob", inverter_p, 0.13, "matches xmpo"),
        ("xmpdn", 0.3, 0.13, "pd inverter, drives the switches and holds"),
        ("xmpdp", 0.6, 0.13, "twice the NMOS"),
        ("xmhp", 2.0, 0.13, "holds pb high against mirrors left on in power-down"),
        ("xmhn", 1.0, 0.13, "holds nb low against mirrors left on in power-down"),
    ]
    return [{"instance": name, "w": on_grid(width), "l": length, "reason": reason} for name, width, length, reason in rows]
