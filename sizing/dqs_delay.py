# ------------------------------------------------------------------------
# dqs_delay.py: first-cut sizes of the starved strobe delay
# ------------------------------------------------------------------------

SHORT = 0.13
LONG = 0.5
GRID = 0.1
REFERENCE_A = 20e-6

# Mirror devices sit at moderate inversion for matching
REFERENCE_GM_ID_P = 6.0
REFERENCE_GM_ID_N = 8.0

# The starve devices are sized against a 40 uA sink diode and a 120 uA source
# diode. The source diode carries the 30 PMOS starve gates, the larger load,
# and must settle within 20 ns of the supply ramp at slow.
SINK_RATIO = 2
SOURCE_RATIO = 6

# The diodes themselves carry four times that. The drains of the starved
# cells leave their idle levels when a burst starts and pull the starve gates
# through their overlap, and at one times the bias took about 2.5 ns to
# recover, which moved the first data edges after the toggling preamble by
# 5 ps at slow. Four times the diode current cut that to under 1 ps.
RECOVERY = 4

# Starve devices as a share of their diode. The shares were set from the
# delay bench for 42 ps steps with equal rise and fall steps at typical.
STARVE_N_SHARE = 0.83
STARVE_P_SHARE = 0.243

# The first starved cell sees a sharp input edge and steps about 12 ps more
# than the rest, so its starve devices are wider.
FIRST_CELL_RATIO = 1.15

CELL_N = 0.5
BYPASS_SHARE = 3
TRIM_BASE_N = 0.8
TRIM_UNIT_N = 0.15


def on_grid(width):
    return max(GRID, round(width / GRID) * GRID)


def sizes(tables):
    # starve reference
    reference_p = on_grid(REFERENCE_A / tables.id_per_w("pmos", LONG, REFERENCE_GM_ID_P))
    reference_n = on_grid(REFERENCE_A / tables.id_per_w("nmos", LONG, REFERENCE_GM_ID_N))
    sink = SINK_RATIO * reference_n
    source = SOURCE_RATIO * reference_p
    starve_n = on_grid(STARVE_N_SHARE * sink)
    starve_p = on_grid(STARVE_P_SHARE * source)

    # cell
    stage_ps = tables.inverter_delay(CELL_N, 2 * CELL_N, 3 * CELL_N * 1.5e-15 * 2) * 1e12

    rows = [
        ("xmrp", reference_p, LONG, f"diode at gm/ID {REFERENCE_GM_ID_P:g} for the 20 uA reference"),
        ("xmrm", RECOVERY * SINK_RATIO * reference_p, LONG, "copies eight times the reference into the sink diode"),
        ("xmrn", RECOVERY * sink, LONG, f"sink diode at gm/ID {REFERENCE_GM_ID_N:g}"),
        ("xmrk", RECOVERY * 3 * sink, LONG, "three sink diodes, feeds the source diode"),
        ("xmrq", RECOVERY * source, LONG, "source diode, three times xmrm"),
        ("xmcn", CELL_N, SHORT, f"signal inverter, about {stage_ps:.0f} ps into the next cell"),
        ("xmcp", 2 * CELL_N, SHORT, "twice xmcn for equal edges"),
        ("xmbn", BYPASS_SHARE * CELL_N, SHORT, "bypass, three times xmcn so the stack costs little"),
        ("xmbp", BYPASS_SHARE * 2 * CELL_N, SHORT, "bypass, three times xmcp"),
        ("xmsn", starve_n, LONG, f"starve sink, {STARVE_N_SHARE:g} of a quarter of the sink diode"),
        ("xmsp", starve_p, LONG, f"starve source, {STARVE_P_SHARE:g} of a quarter of the source diode"),
        ("xmtn", on_grid(FIRST_CELL_RATIO * starve_n), LONG, "first cell starve sink"),
        ("xmtp", on_grid(FIRST_CELL_RATIO * starve_p), LONG, "first cell starve source"),
        ("xmfn", CELL_N, SHORT, "fixed cell, as xmcn"),
        ("xmfp", 2 * CELL_N, SHORT, "fixed cell, as xmcp"),
        ("xmtan", TRIM_BASE_N, SHORT, "output pull-down, drives the tree input"),
        ("xmtap", 2 * TRIM_BASE_N, SHORT, "output pull-up, twice xmtan"),
    ]

    # dcd trim legs, binary in units of the minimum width
    for bit in (2, 1, 0):
        width_n = TRIM_UNIT_N * 2 ** bit
        width_p = 2 * width_n
        rows += [(f"xmtan{bit}", width_n, SHORT, f"dcd{bit} pull-down leg, weight {2 ** bit}"),
                 (f"xmtas{bit}", width_n, SHORT, f"dcd{bit} switch"),
                 (f"xmtap{bit}", width_p, SHORT, f"dcd{bit} pull-up leg, weight {2 ** bit}"),
                 (f"xmtaq{bit}", width_p, SHORT, f"dcd{bit} switch"),
                 (f"xmtbn{bit}", width_n, SHORT, f"matches xmtan{bit}"),
                 (f"xmtbs{bit}", width_n, SHORT, f"matches xmtas{bit}"),
                 (f"xmtbp{bit}", width_p, SHORT, f"matches xmtap{bit}"),
                 (f"xmtbq{bit}", width_p, SHORT, f"matches xmtaq{bit}")]
    rows += [("xmtbn", TRIM_BASE_N, SHORT, "matches xmtan"),
             ("xmtbp", 2 * TRIM_BASE_N, SHORT, "matches xmtap")]
    return [{"instance": name, "w": round(width, 3), "l": length, "reason": reason}
            for name, width, length, reason in rows]
