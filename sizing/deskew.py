# ------------------------------------------------------------------------
# deskew.py: first-cut sizes of the per-bit deskew
# ------------------------------------------------------------------------

LENGTH = 0.13
GRID = 0.05

# ------------------------------------------------------------------------
# Targets and kit facts
# ------------------------------------------------------------------------

CODES = 63
RANGE_FAST_S = 440e-12

LOADED_NODES = 16
STAGES = 17
CAP_SIDE = 1.14
CAP_UNIT_F = 2.13e-15
CAP_SPREAD = {"tt": 1.0, "slow": 1.1, "fast": 0.9}
SLICER_PAIR_F = 17e-15
OUTPUT_RATIO = 4
SWITCH_RC_S = 10e-12

# The table inverter sees a 50 ps input edge. In the chain every stage is
# driven by a loaded neighbour, so a unit of cap costs more than the table
# slope. The factor comes from the 64-code run at typical (11.1 ps per
# unit at wn 0.45 um against 7.7 ps from the table).
CHAIN_FACTOR = 1.46

# The PMOS switch takes the NMOS switch's width times the table's NMOS to
# PMOS current ratio at gm/ID 4, and a measured factor. In deep triode the
# PMOS loses less than the ratio says, and 0.8 of it (0.6 um as two fingers
# on one drain) gave the smallest rise minus fall in the deskew bench at
# slow: 3.9 ps, against 4.8 ps at 0.7 um and 6.1 ps at 0.5 um.
PMOS_SWITCH_FACTOR = 0.8

# The last loaded node also carries the output stage's gates, four times a
# stage's, so the stage driving it is twice as wide. At single width a lone
# one of 256 ps on sb12 left sb16 216 ps wide at ss_bcs, against 230 ps
# with the wider stage.
LAST_STAGE_RATIO = 2

LOGIC_N = 0.3
LOGIC_P = 0.6

# Each unit is three parts with a switch of its own, x, z and y, and the
# step settings use y, x and z, y and z, or all three. x is the minimum
# cap_cmim, so the unit is 4.35 times the minimum and the stages are four
# times the width found for a minimum unit. In setting 3 that gave a
# largest step of 19.45 ps at slow and 463 ps of range at fast in the
# 64-code runs.
SHARES = {"x": 0.23, "z": 0.36, "y": 0.41}
STAGE_RATIO = 4
CMIM_AREA_F = 1.5e-15
CMIM_EDGE_F = 0.04e-15

# The wider stage 16 and the output stage's gates hide part of a unit's
# load on the last two nodes. In the 64-code runs the s16 units at 2.5
# times the unit and the s15 units at 1.03 gave steps within 4% of the
# others.
NODE_WORTH = {15: 1.03, 16: 2.5}


# ------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------

def unit_delay(tables, wn):
    """Delay of one switched unit on a stage node of width wn, wp = 2 wn."""
    slope = (tables.inverter_delay(0.5, 1.0, 20e-15) - tables.inverter_delay(0.5, 1.0, 5e-15)) / 15e-15
    return slope * 0.5 / wn * CAP_UNIT_F * CHAIN_FACTOR


def stage_width(tables, corner_name="tt"):
    """Widest stage on the grid whose range still reaches the fast target."""
    from sizing.tables import Tables

    fast = Tables.load("fast") if corner_name != "fast" else tables
    ratio = unit_delay(fast, 0.5) * CAP_SPREAD["fast"] / unit_delay(tables, 0.5)
    target = RANGE_FAST_S / CODES / ratio
    widths = [round(GRID * step, 2) for step in range(6, 21)]
    return max(width for width in widths if unit_delay(tables, width) >= target)


def switch_width(tables):
    """Switch whose on-resistance against one unit stays near 10 ps."""
    # A closed switch sits in deep triode, where the channel conductance is
    # close to the saturation gm at the same overdrive. gm at gm/ID 4 stands
    # in for 1/R_on.
    conductance = 4.0 * tables.id_per_w("nmos", LENGTH, 4.0)
    width = CAP_UNIT_F / SWITCH_RC_S / conductance
    return max(0.15, round(round(width / GRID) * GRID, 2))


def pmos_switch_width(tables, nmos_width):
    """PMOS switch of the NMOS switch's on-resistance, two fingers on one drain."""
    ratio = tables.id_per_w("nmos", LENGTH, 4.0) / tables.id_per_w("pmos", LENGTH, 4.0)
    return round(round(nmos_width * ratio * PMOS_SWITCH_FACTOR / GRID) * GRID, 2)


def cmim_f(side):
    return CMIM_AREA_F * side * side + CMIM_EDGE_F * 4 * side


def part_sides(scale=1.0):
    """Sides of the x, z and y squares of a unit of scale times the unit, on a 5 nm grid."""
    unit = cmim_f(CAP_SIDE) / SHARES["x"] * scale
    sides = {}
    for part, share in SHARES.items():
        target = share * unit
        side = (-4 * CMIM_EDGE_F + (16 * CMIM_EDGE_F ** 2 + 4 * CMIM_AREA_F * target) ** 0.5) / (2 * CMIM_AREA_F)
        sides[part] = CAP_SIDE if part == "x" and scale == 1.0 else round(round(side / 0.005) * 0.005, 3)
    return sides


def part_switches(sides, switch):
    """Switch widths in proportion to each part, so every part has the x part's RC."""
    return {part: round(switch * cmim_f(side) / cmim_f(CAP_SIDE), 2) for part, side in sides.items()}


def decoder_rows():
    names = {
        "th1": ["xn_th1a", "xn_th1b", "xn_th1c", "xp_th1a", "xp_th1b", "xp_th1c"],
        "th2": ["xn_th2a", "xn_th2b", "xp_th2a", "xp_th2b"],
        "th3": ["xn_th3a", "xn_th3b", "xn_th3c", "xp_th3a", "xp_th3b", "xp_th3c"],
        "th4": ["xn_th4a", "xp_th4a"],
        "th5": ["xn_th5a", "xn_th5b", "xn_th5c", "xp_th5a", "xp_th5b", "xp_th5c"],
        "th6": ["xn_th6a", "xn_th6b", "xp_th6a", "xp_th6b"],
        "th7": ["xn_th7a", "xn_th7b", "xn_th7c", "xp_th7a", "xp_th7b", "xp_th7c"],
    }
    rows = []
    for line, devices in names.items():
        for name in devices + [f"xn_{line}", f"xp_{line}"]:
            width = LOGIC_N if name.startswith("xn") else LOGIC_P
            rows.append((name, width, LENGTH, "static decoder gate on static codes, minimum size"))
    setting = ["xn_step0b", "xp_step0b", "xn_zoffa", "xn_zoffb", "xp_zoffa", "xp_zoffb", "xn_zon", "xp_zon",
               "xn_yoffa", "xn_yoffb", "xp_yoffa", "xp_yoffb", "xn_yon", "xp_yon",
               "xn_a", "xn_b", "xp_a", "xp_b", "xn_out", "xp_out"]
    for name in setting:
        width = LOGIC_N if name.startswith("xn") else LOGIC_P
        rows.append((name, width, LENGTH, "static step-setting decoder and hold gate, minimum size"))
    return rows


def unit_rows(tag, sides, switches, pmos_ratio):
    rows = []
    for part in SHARES:
        rows.append((f"xc{tag}_{part}", sides[part], sides[part], f"{SHARES[part]} of the unit"))
        rows.append((f"xs{tag}_{part}", switches[part], LENGTH, "to vss on a node idling low, RC of the x part's switch"))
        rows.append((f"xsp{tag}_{part}", round(pmos_ratio * switches[part], 2), LENGTH,
                     "to vdd on a node idling high, two fingers, on-resistance of the NMOS switch"))
    return rows


def sizes(tables):
    wn = STAGE_RATIO * stage_width(tables)
    wp = 2 * wn
    switch = switch_width(tables)
    pmos_ratio = pmos_switch_width(tables, switch) / switch

    rows = decoder_rows()
    for chain in ("s", "sb"):
        for stage in range(1, STAGES):
            if stage == LOADED_NODES:
                rows.append((f"xn_{chain}{stage}", LAST_STAGE_RATIO * wn, LENGTH,
                             "drives the last loaded node and the output stage's gates"))
                rows.append((f"xp_{chain}{stage}", LAST_STAGE_RATIO * wp, LENGTH, "twice the NMOS, both edges within 1 ps"))
                continue
            rows.append((f"xn_{chain}{stage}", wn, LENGTH, "four times the first-cut width, for units 4.35 times the minimum"))
            rows.append((f"xp_{chain}{stage}", wp, LENGTH, "twice the NMOS, both edges within 1 ps"))
        rows.append((f"xn_{chain}{STAGES}", OUTPUT_RATIO * wn, LENGTH, f"drives the slicer pair, about {SLICER_PAIR_F * 1e15:.0f} fF, and holds its kickback"))
        rows.append((f"xp_{chain}{STAGES}", OUTPUT_RATIO * wp, LENGTH, "twice the NMOS, both edges within 1 ps"))
    base = part_sides()
    rows += unit_rows("", base, part_switches(base, switch), pmos_ratio)
    for node, worth in NODE_WORTH.items():
        sides = part_sides(worth)
        rows += unit_rows(str(node), sides, part_switches(sides, switch), pmos_ratio)
    return [{"instance": name, "w": width, "l": length, "reason": reason} for name, width, length, reason in rows]
