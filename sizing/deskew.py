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
STEP_SLOW_S = 20e-12
DNL_SLOW = 0.1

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
# with the wider stage. A minimum unit there is worth 0.455 of a step in
# the 64-code runs (0.82 before the wider stage), so its area grows by the
# inverse.
LAST_STAGE_RATIO = 2
LAST_NODE_WORTH = 0.455

LOGIC_N = 0.3
LOGIC_P = 0.6


# ------------------------------------------------------------------------
# Load placement
# ------------------------------------------------------------------------

def loads():
    """Control line of every cap_cmim unit on each loaded node.

    Each thermometer group is one unit on each of eight adjacent nodes, so
    every group delays both edges alike and a group step moves the load of
    every node by one unit at most.
    """
    table = {node: [] for node in range(1, LOADED_NODES + 1)}
    for group in range(7):
        for offset in range(8):
            table[(8 * group + offset) % LOADED_NODES + 1].append(f"th{group + 1}")
    for node in (9, 10, 13, 14):
        table[node].append("code2")
    for node in (11, 12):
        table[node].append("code1")
    table[15].append("code0")
    return table


def idles_high(chain, node):
    """True for a node that idles high: the true chain starts from inb, which idles high."""
    return node % 2 == 0 if chain == "s" else node % 2 == 1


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


def slow_figures(wn):
    """Largest step and the delay switched on the fullest node, at slow."""
    from sizing.tables import Tables

    slow = Tables.load("slow")
    unit = unit_delay(slow, wn) * CAP_SPREAD["slow"]
    fullest = max(len(lines) for lines in loads().values())
    if unit * (1 + DNL_SLOW) > STEP_SLOW_S:
        raise ValueError(f"deskew step at slow would be {unit * (1 + DNL_SLOW) * 1e12:.1f} ps")
    return unit * (1 + DNL_SLOW), unit * fullest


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


def last_node_side():
    return round(CAP_SIDE / LAST_NODE_WORTH ** 0.5, 2)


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
    for bit in (2, 1, 0):
        for name, width in ((f"xn_code{bit}b", LOGIC_N), (f"xp_code{bit}b", LOGIC_P)):
            rows.append((name, width, LENGTH, "static complement of a binary code bit for the PMOS switches, minimum size"))
    return rows


def sizes(tables):
    wn = stage_width(tables)
    step_slow, node_slow = slow_figures(wn)
    wp = 2 * wn
    switch = switch_width(tables)
    pswitch = pmos_switch_width(tables, switch)
    side = last_node_side()
    lsb = unit_delay(tables, wn)

    rows = decoder_rows()
    for chain in ("s", "sb"):
        for stage in range(1, STAGES):
            if stage == LOADED_NODES:
                rows.append((f"xn_{chain}{stage}", LAST_STAGE_RATIO * wn, LENGTH,
                             "drives the last loaded node and the output stage's gates"))
                rows.append((f"xp_{chain}{stage}", LAST_STAGE_RATIO * wp, LENGTH, "twice the NMOS, both edges within 1 ps"))
                continue
            rows.append((f"xn_{chain}{stage}", wn, LENGTH,
                         f"about {lsb * 1e12:.0f} ps per cap_cmim unit, range above 440 ps at fast, "
                         f"step {step_slow * 1e12:.0f} ps and {node_slow * 1e12:.0f} ps on a full node at slow"))
            rows.append((f"xp_{chain}{stage}", wp, LENGTH, "twice the NMOS, both edges within 1 ps"))
        rows.append((f"xn_{chain}{STAGES}", OUTPUT_RATIO * wn, LENGTH, f"drives the slicer pair, about {SLICER_PAIR_F * 1e15:.0f} fF, and holds its kickback"))
        rows.append((f"xp_{chain}{STAGES}", OUTPUT_RATIO * wp, LENGTH, "twice the NMOS, both edges within 1 ps"))
        for node, lines in loads().items():
            for line in lines:
                if node == LOADED_NODES:
                    rows.append((f"xc_{chain}{node}_{line}", side, side,
                                 f"one LSB on the node before the output stage, area 1/{LAST_NODE_WORTH} of the minimum unit"))
                else:
                    rows.append((f"xc_{chain}{node}_{line}", CAP_SIDE, CAP_SIDE, "minimum cap_cmim, one LSB"))
                if idles_high(chain, node):
                    rows.append((f"xs_{chain}{node}_{line}", pswitch, LENGTH,
                                 f"to vdd on a node idling high, two fingers, on-resistance of the {switch} um NMOS"))
                else:
                    rows.append((f"xs_{chain}{node}_{line}", switch, LENGTH, f"on-resistance times one unit near {SWITCH_RC_S * 1e12:.0f} ps"))
    return [{"instance": name, "w": width, "l": length, "reason": reason} for name, width, length, reason in rows]
