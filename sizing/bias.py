# ------------------------------------------------------------------------
# bias.py: sizes of the bias and starve references
# ------------------------------------------------------------------------

# ------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------

CORE_CURRENT   = 10e-6     # A per core branch
OUTPUT_CURRENT = 20e-6     # A per ib output
MIRROR_RATIO   = 2         # output over core branch
BETA_RATIO     = 4         # mn2 over mn1
CORE_LENGTH    = 1.0       # um, NMOS mirror devices
PMOS_LENGTH    = 0.5       # um, keeps pgate light for a fast start-up
NMOS_GM_ID     = 12.0      # mn1 and the output mirrors
PMOS_GM_ID     = 10.0      # mp1 and mp2

SHEET_RPPD     = 260.0     # ohm per square
HEAD_RPPD      = 35.0      # ohm um, each contact end
RESISTOR_WIDTH = 0.5       # um

# The table ignores the body effect of mn2 and the vds of each device, and
# its estimate of R gives 21.1 uA per output in the schematic at tt. R is
# raised 5% to bring the outputs to 20 uA (benches/bias.sp, tt).
RESISTOR_TRIM  = 1.05

# Starve reference
# xmt1 runs in weak inversion, where its Vgs falls fastest with temperature.
# The schematic's Vgs is about 11 mV under the table's, so xrt is 5% short
# of the table estimate. The output ratio sets 19.5 uA at tt.
STARVE_CURRENT = 8e-6      # A through xrt
SENSE_WIDTH    = 6.0       # um, xmt1
FOLLOWER_WIDTH = 2.0       # um, xmtf
TRICKLE_WIDTH  = 0.3       # um, xmti
STARVE_TRIM    = 0.95
STARVE_RATIO   = 2.075     # ib_delay over the xrt current


def inverse_gm_id(tables, device, length, current_per_um):
    """gm/ID at which the table gives this current density, by bisection."""
    low, high = 4.0, 24.0
    if not tables.id_per_w(device, length, high) <= current_per_um <= tables.id_per_w(device, length, low):
        raise ValueError(f"{device} l = {length} um cannot carry {current_per_um:.3g} A/um within gm/ID 4 to 24")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if tables.id_per_w(device, length, middle) > current_per_um:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def core(tables):
    """Core widths, resistor and operating point, in um, ohm and V."""
    density = tables.id_per_w("nmos", CORE_LENGTH, NMOS_GM_ID)
    unit = round(CORE_CURRENT / density, 2)

    # Weak side runs at 1/BETA_RATIO of the density of mn1
    gm_id_wide = inverse_gm_id(tables, "nmos", CORE_LENGTH, CORE_CURRENT / (BETA_RATIO * unit))
    drop = tables.vgs("nmos", CORE_LENGTH, NMOS_GM_ID) - tables.vgs("nmos", CORE_LENGTH, gm_id_wide)
    resistance = RESISTOR_TRIM * drop / CORE_CURRENT
    resistor_length = round((resistance - 2 * HEAD_RPPD / RESISTOR_WIDTH) * RESISTOR_WIDTH / SHEET_RPPD, 2)

    pmos = round(CORE_CURRENT / tables.id_per_w("pmos", PMOS_LENGTH, PMOS_GM_ID), 2)
    return {"unit": unit, "gm_id_wide": gm_id_wide, "drop": drop, "resistance": resistance,
            "resistor_length": resistor_length, "pmos": pmos}


def sizes(tables):
    found = core(tables)
    unit, pmos = found["unit"], found["pmos"]
    rows = [
        {"instance": "xmn1", "w": unit, "l": CORE_LENGTH,
         "reason": f"gm/ID {NMOS_GM_ID:g} at {CORE_CURRENT * 1e6:g} uA"},
        {"instance": "xmn2", "w": BETA_RATIO * unit, "l": CORE_LENGTH,
         "reason": f"{BETA_RATIO} x mn1, gm/ID {found['gm_id_wide']:.1f}"},
        {"instance": "xmp1", "w": pmos, "l": PMOS_LENGTH,
         "reason": f"gm/ID {PMOS_GM_ID:g} at {CORE_CURRENT * 1e6:g} uA"},
        {"instance": "xmp2", "w": pmos, "l": PMOS_LENGTH, "reason": "matches mp1"},
        {"instance": "xr1", "w": RESISTOR_WIDTH, "l": found["resistor_length"],
         "reason": f"{found['resistance'] / 1e3:.2f} kohm sets {CORE_CURRENT * 1e6:g} uA "
                   f"from a {found['drop'] * 1e3:.0f} mV drop"},
    ]
    # The outputs mirror their own diode, fed by a copy of mp1, to keep their
    # gate area off ngate and the core loop fast at start-up.
    rows += [
        {"instance": "xmp3", "w": MIRROR_RATIO * pmos, "l": PMOS_LENGTH,
         "reason": f"{MIRROR_RATIO} x mp1 into the output diode"},
        {"instance": "xmn3", "w": MIRROR_RATIO * unit, "l": CORE_LENGTH,
         "reason": f"{MIRROR_RATIO} x mn1, output diode at {OUTPUT_CURRENT * 1e6:g} uA"},
    ]
    for name in ("ib_pre_dq", "ib_lc_dq", "ib_pre_dqs", "ib_lc_dqs"):
        rows.append({"instance": f"xmo_{name}", "w": MIRROR_RATIO * unit, "l": CORE_LENGTH,
                     "reason": f"as mn3 for {OUTPUT_CURRENT * 1e6:g} uA"})
    return rows + starve(tables, unit, pmos)


def starve(tables, unit, pmos):
    """The threshold-referenced starve reference: Vgs of xmt1 across xrt, copied to ib_delay."""
    gm_id = inverse_gm_id(tables, "nmos", CORE_LENGTH, STARVE_CURRENT / SENSE_WIDTH)
    vgs = tables.vgs("nmos", CORE_LENGTH, gm_id)
    resistance = STARVE_TRIM * vgs / STARVE_CURRENT
    length = round((resistance - 2 * HEAD_RPPD / RESISTOR_WIDTH) * RESISTOR_WIDTH / SHEET_RPPD, 1)
    return [
        {"instance": "xmta", "w": pmos, "l": PMOS_LENGTH, "reason": "diode for the xrt current, as mp1"},
        {"instance": "xmtb", "w": pmos, "l": PMOS_LENGTH, "reason": "matches xmta"},
        {"instance": "xmtf", "w": FOLLOWER_WIDTH, "l": PMOS_LENGTH, "reason": "follower closing the loop"},
        {"instance": "xmt1", "w": SENSE_WIDTH, "l": CORE_LENGTH,
         "reason": f"gm/ID {gm_id:.1f} at {STARVE_CURRENT * 1e6:g} uA"},
        {"instance": "xrt", "w": RESISTOR_WIDTH, "l": length,
         "reason": f"{resistance / 1e3:.1f} kohm from a {vgs * 1e3:.0f} mV Vgs"},
        {"instance": "xmti", "w": TRICKLE_WIDTH, "l": PMOS_LENGTH, "reason": "start-up trickle from pgate"},
        {"instance": "xmtc", "w": pmos, "l": PMOS_LENGTH, "reason": "copy of the xrt current"},
        {"instance": "xmtd", "w": unit, "l": CORE_LENGTH, "reason": "diode as mn1"},
        {"instance": "xmo_ib_delay", "w": round(STARVE_RATIO * unit, 2), "l": CORE_LENGTH,
         "reason": f"{STARVE_RATIO:g} x xmtd"},
    ]


if __name__ == "__main__":
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from sizing.tables import Tables
    tables = Tables.load("tt")
    for row in sizes(tables):
        print(f"{row['instance']:<16} w {row['w']:>7.2f}  l {row['l']:>6.2f}  {row['reason']}")
