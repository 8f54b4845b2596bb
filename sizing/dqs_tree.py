# ------------------------------------------------------------------------
# dqs_tree.py: first-cut sizes of the strobe buffer tree
# ------------------------------------------------------------------------

LENGTH = 0.13
GRID = 0.1
GATE_F_PER_UM = 1.5e-15

# Clock pin gate width of each load, um
SLICER_CLOCK_UM = 5.0
DEMUX_CLOCK_UM = 3.0
DIVIDER_CLOCK_UM = 3.0
LOADS_PER_LEG = 8
WIRE_F = 120e-15

FIRST_N = 1.0
STAGES = 3
CROSS_SHARE = 1 / 3

# Every stage is twice the delay-optimal chain's width. The slicer's aperture
# at slow follows the clock edge at its pins: 94 ps with 99 ps 20-80% edges
# from the delay-optimal chain, 71 ps with 58 ps edges at twice the width
# (slicer block run at slow).
EDGE_SCALE = 2


def on_grid(width):
    return max(GRID, round(width / GRID) * GRID)


def leg_load_f():
    gates = LOADS_PER_LEG * (SLICER_CLOCK_UM + DEMUX_CLOCK_UM) + DIVIDER_CLOCK_UM
    return gates * GATE_F_PER_UM + WIRE_F


def sizes(tables):
    # fanout of a three-stage chain from the first inverter to the byte load
    first_f = FIRST_N * 3 * GATE_F_PER_UM
    fanout = (leg_load_f() / first_f) ** (1 / STAGES)
    optimal = [on_grid(FIRST_N * fanout ** stage) for stage in range(STAGES)]
    widths = [EDGE_SCALE * width for width in optimal]

    # edge at the pins, from the inverter table scaled to the last stage
    scale = widths[-1] / 4.0
    edge_ps = tables.inverter_delay(4.0, 8.0, leg_load_f() / scale) * 1e12

    rows = []
    reasons = ["first stage, light load on the delay line",
               f"fanout {fanout:.1f}",
               f"fanout {fanout:.1f} into {leg_load_f() * 1e15:.0f} fF, about {edge_ps:.0f} ps a stage"]
    for stage, (width, reason) in enumerate(zip(widths, reasons), start=1):
        rows.append((f"xm{stage}n", width, reason))
        rows.append((f"xm{stage}p", 2 * width, "PMOS twice the NMOS for equal edges"))
        rows.append((f"xm{stage}nb", width, f"matches xm{stage}n"))
        rows.append((f"xm{stage}pb", 2 * width, f"matches xm{stage}p"))

    cross = on_grid(optimal[1] * CROSS_SHARE)
    rows += [("xmx1n", cross, "a third of the delay-optimal second stage, aligns the crossings"),
             ("xmx1p", 2 * cross, "PMOS twice the NMOS"),
             ("xmx2n", cross, "matches xmx1n"),
             ("xmx2p", 2 * cross, "matches xmx1p")]
    return [{"instance": name, "w": round(width, 3), "l": LENGTH, "reason": reason} for name, width, reason in rows]
