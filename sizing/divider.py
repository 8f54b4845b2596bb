# ------------------------------------------------------------------------
# divider.py: first-cut sizes of the word divider
# ------------------------------------------------------------------------

LENGTH = 0.13
GRID = 0.5

GATE_F_PER_UM = 1.5e-15
FLOP_CLOCK_UM = 1.4
CLOCKED_FLOPS = 5
LOCAL_WIRE_F = 2e-15

LOAD_WIRE_F = 80e-15
RCK_WIRE_F = 40e-15
LOCAL_DELAY_S = 45e-12
DRIVER_DELAY_S = 70e-12
RCK_DELAY_S = 60e-12

# reset delay
RPPD_OHM_PER_SQUARE = 260.0
CMIM_F_PER_UM2 = 1.5e-15
RESET_RES_WIDTH = 0.5
RESET_CAP_SIDE = 10.0
RESET_RC_S = 2.03e-9


def smallest(tables, load_f, delay_s):
    return tables.smallest_inverter(load_f, delay_s, GRID, 1, 16)


def sizes(tables):
    # local clock
    clock_load = CLOCKED_FLOPS * FLOP_CLOCK_UM * GATE_F_PER_UM + LOCAL_WIRE_F
    clock_n = smallest(tables, clock_load, LOCAL_DELAY_S)

    # output drivers
    # load must settle within the 500 ps low phase after falling edge 4k,
    # so its path is sized for speed rather than energy
    load_n = smallest(tables, LOAD_WIRE_F, DRIVER_DELAY_S)
    load_pre = smallest(tables, 3 * load_n * GATE_F_PER_UM, LOCAL_DELAY_S)
    rck_n = smallest(tables, RCK_WIRE_F, RCK_DELAY_S)

    # reset delay
    # The RC must outlast the slowest gate-to-divider strobe path, so its
    # resistor length follows from the time constant and the cap.
    reset_cap = CMIM_F_PER_UM2 * RESET_CAP_SIDE ** 2
    reset_res = RESET_RC_S / reset_cap
    reset_res_length = round(reset_res / RPPD_OHM_PER_SQUARE * RESET_RES_WIDTH)

    rows = [
        # flip-flop with reset
        ("xm1", 0.4, "master gate passes a full level in 30 ps"),
        ("xm2", 0.4, "matches xm1"),
        ("xm3", 0.8, "reset nand, stacked pair"),
        ("xm4", 0.8, "reset nand, stacked pair"),
        ("xm5", 0.8, "reset nand pull-up"),
        ("xm6", 0.8, "reset nand pull-up"),
        ("xm7", 0.3, "keeper only restores charge"),
        ("xm8", 0.3, "keeper only restores charge"),
        ("xm9", 0.3, "keeper gate"),
        ("xm10", 0.3, "keeper gate"),
        ("xm11", 0.4, "slave gate as xm1"),
        ("xm12", 0.4, "slave gate as xm2"),
        ("xm13", 0.5, "reset nor pull-down"),
        ("xm14", 0.5, "reset nor pull-down"),
        ("xm15", 1.6, "reset nor stacked pull-up, 3.2 times the pull-down"),
        ("xm16", 1.6, "reset nor stacked pull-up"),
        ("xm17", 0.5, "keeper inverter, also the qb output"),
        ("xm18", 1.0, "keeper inverter, PMOS twice the NMOS"),
        ("xm19", 0.3, "keeper gate"),
        ("xm20", 0.3, "keeper gate"),
        # local clock and reset
        ("xm30", clock_n, f"45 ps into {clock_load * 1e15:.1f} fF of five flops"),
        ("xm31", 2 * clock_n, "PMOS twice the NMOS"),
        ("xm32", clock_n, "matches xm30 to load clkb as clk"),
        ("xm33", 2 * clock_n, "matches xm31"),
        # reset delay and reset
        ("xm70", 4 * GRID, "about 1 kohm, small beside the delay resistor"),
        ("xr1", RESET_RES_WIDTH, f"{reset_res / 1e3:.0f} kohm, with xc1 sets the reset delay", reset_res_length),
        ("xc1", RESET_CAP_SIDE, f"{reset_cap * 1e15:.0f} fF of cmim", RESET_CAP_SIDE),
        ("xm71", GRID, "empties xc1 within 0.5 ns of open rising"),
        ("xm72", 0.3, "minimum, limits current on the slow ramp"),
        ("xm73", 0.6, "twice xm72 for a mid-supply threshold"),
        ("xm34", GRID, "releases the reset about 100 ps after open rises"),
        ("xm74", GRID, "matches xm34"),
        ("xm35", 2 * GRID, "stacked pull-up, assertion is not timed"),
        ("xm75", 2 * GRID, "stacked pull-up"),
        ("xm36", GRID, "reset changes only between bursts"),
        ("xm37", 2 * GRID, "PMOS twice the NMOS"),
        # mask logic
        ("xm38", GRID, "arm nand, counts at a quarter of the strobe"),
        ("xm39", GRID, "arm nand"),
        ("xm40", GRID, "arm nand pull-up"),
        ("xm41", GRID, "arm nand pull-up"),
        ("xm42", GRID, "mask nand"),
        ("xm43", GRID, "mask nand"),
        ("xm44", GRID, "mask nand pull-up"),
        ("xm45", GRID, "mask nand pull-up"),
        # preamble mode select, static between bursts
        ("xm80", 0.3, "static select, minimum"),
        ("xm81", 0.6, "PMOS twice the NMOS"),
        ("xm82", GRID, "decoder input pass, a half period of slack"),
        ("xm83", GRID, "full-swing pass"),
        ("xm84", GRID, "decoder input pass"),
        ("xm85", GRID, "full-swing pass"),
        ("xm86", GRID, "decoder input pass"),
        ("xm87", GRID, "full-swing pass"),
        ("xm88", GRID, "decoder input pass"),
        ("xm89", GRID, "full-swing pass"),
        ("xm90", GRID, "decoder input pass"),
        ("xm91", GRID, "full-swing pass"),
        ("xm92", GRID, "decoder input pass"),
        ("xm93", GRID, "full-swing pass"),
        # word load
        ("xm46", 3 * GRID, "next-load decode, three-stack at three times the unit"),
        ("xm47", 3 * GRID, "three-stack"),
        ("xm48", 3 * GRID, "three-stack"),
        ("xm49", 2 * GRID, "parallel pull-up"),
        ("xm50", 2 * GRID, "parallel pull-up"),
        ("xm51", 2 * GRID, "parallel pull-up"),
        ("xm60", GRID, "decode inverter, a half period of slack"),
        ("xm61", 2 * GRID, "PMOS twice the NMOS"),
        ("xm62", load_pre, "45 ps into the driver gate"),
        ("xm63", 2 * load_pre, "PMOS twice the NMOS"),
        ("xm52", load_n, "70 ps into the 80 fF of eight demux gates and wire"),
        ("xm53", 2 * load_n, "PMOS twice the NMOS"),
        # rck
        ("xm54", 2 * GRID, "stacked pair"),
        ("xm55", 2 * GRID, "stacked pair"),
        ("xm56", 2 * GRID, "parallel pull-up"),
        ("xm57", 2 * GRID, "parallel pull-up"),
        ("xm64", GRID, "decode inverter, a half period of slack"),
        ("xm65", 2 * GRID, "PMOS twice the NMOS"),
        ("xm66", GRID, "first buffer, driver gate about 9 fF"),
        ("xm67", 2 * GRID, "PMOS twice the NMOS"),
        ("xm58", rck_n, "60 ps into the 40 fF of the logic input and wire"),
        ("xm59", 2 * rck_n, "PMOS twice the NMOS"),
    ]
    return [{"instance": row[0], "w": row[1], "l": row[3] if len(row) > 3 else LENGTH, "reason": row[2]}
            for row in rows]
