# ------------------------------------------------------------------------
# slicer.py: first-cut sizes of the StrongARM slicer
# ------------------------------------------------------------------------

LENGTH = 0.13
GRID = 0.5

TAIL_PEAK_A = 1.0e-3
LATCH_LOAD_F = 10e-15
LATCH_DELAY_S = 35e-12


def on_grid(width):
    return max(GRID, round(width / GRID) * GRID)


def sizes(tables):
    # tail
    tail = on_grid(TAIL_PEAK_A / tables.id_per_w("nmos", LENGTH, 4.0))

    # input and regenerative pairs
    pair = on_grid(tail * 2 / 3)
    cross_n = on_grid(pair * 0.75)

    # SR latch set devices
    latch = next(width for width in (GRID * step for step in range(1, 17))
                 if tables.inverter_delay(width, width, LATCH_LOAD_F) <= LATCH_DELAY_S)

    rows = [
        ("xm0", tail, "gm/ID 4 for 1 mA peak, holds the pair current at the slow common mode"),
        ("xm1", pair, "2/3 of the tail, resolves 20 mV at slow"),
        ("xm2", pair, "matches xm1"),
        ("xm3", cross_n, "0.75 of the input pair"),
        ("xm4", cross_n, "matches xm3"),
        ("xm5", 1.0, "restores the winning side, half the NMOS pair strength"),
        ("xm6", 1.0, "matches xm5"),
        ("xm7", 0.6, "output precharge well within the 500 ps low phase"),
        ("xm8", 0.6, "matches xm7"),
        ("xm9", 0.4, "clears the input-side node so no decision is remembered"),
        ("xm10", 0.4, "matches xm9"),
        ("xm11", latch, "set pull-up, 35 ps into 10 fF from the inverter table"),
        ("xm15", latch, "matches xm11"),
        ("xm12", GRID, "feedback pull-up only holds, kept small to unload q"),
        ("xm16", GRID, "matches xm12"),
        ("xm13", latch, "stacked pull-down at the set pull-up width"),
        ("xm14", latch, "stacked pull-down at the set pull-up width"),
        ("xm17", latch, "matches xm13"),
        ("xm18", latch, "matches xm14"),
    ]
    return [{"instance": name, "w": width, "l": LENGTH, "reason": reason} for name, width, reason in rows]
