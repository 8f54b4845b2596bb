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

# The first cut from C*V/2/I put the starve current at 2.5 references for
# a 45 ps step. The delay bench measured a larger step than that estimate
# and the ratio was set from it.
STARVE_RATIO = 1.7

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
    starve_p = on_grid(STARVE_RATIO * reference_p)
    starve_n = on_grid(STARVE_RATIO * reference_n)

    # cell
    stage_ps = tables.inverter_delay(CELL_N, 2 * CELL_N, 3 * CELL_N * 1.5e-15 * 2) * 1e12

    rows = [
        ("xmrp", reference_p, LONG, f"diode at gm/ID {REFERENCE_GM_ID_P:g} for the 20 uA reference"),
        ("xmrm", reference_p, LONG, "copies the reference into the NMOS diode"),
        ("xmrn", reference_n, LONG, f"diode at gm/ID {REFERENCE_GM_ID_N:g}, sets the starve sink gate"),
        ("xmcn", CELL_N, SHORT, f"signal inverter, about {stage_ps:.0f} ps into the next cell"),
        ("xmcp", 2 * CELL_N, SHORT, "twice xmcn for equal edges"),
        ("xmbn", BYPASS_SHARE * CELL_N, SHORT, "bypass, three times xmcn so the stack costs little"),
        ("xmbp", BYPASS_SHARE * 2 * CELL_N, SHORT, "bypass, three times xmcp"),
        ("xmsn", starve_n, LONG, f"starve sink, {STARVE_RATIO:g} references for a 45 ps step"),
        ("xmsp", starve_p, LONG, f"starve source, {STARVE_RATIO:g} references for a 45 ps step"),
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
