# ------------------------------------------------------------------------
# demux.py: first-cut sizes of the 2:8 demux
# ------------------------------------------------------------------------

LENGTH = 0.13
GRID = 0.5
GATE_F_PER_UM = 1.5e-15
WIRE_F = 4e-15

FLOP_CLOCK_UM = 1.4
CHAIN_FLOPS = 7
REGISTER_FLOPS = 8

BUFFER_DELAY_S = 55e-12
GATE_DELAY_S = 65e-12
REGISTER_DELAY_S = 60e-12


def smallest(tables, load_f, delay_s):
    return tables.smallest_inverter(load_f, delay_s, GRID, 1, 16)


def sizes(tables):
    # loads
    chain_load = CHAIN_FLOPS * FLOP_CLOCK_UM * GATE_F_PER_UM + WIRE_F
    register_load = REGISTER_FLOPS * FLOP_CLOCK_UM * GATE_F_PER_UM + WIRE_F
    gate_load = register_load + 3 * GRID * 2 * GATE_F_PER_UM

    # local clock and gate
    buffer_n = smallest(tables, chain_load, BUFFER_DELAY_S)
    gate_n = smallest(tables, register_load, REGISTER_DELAY_S)
    nand_n = 2 * smallest(tables, gate_load, GATE_DELAY_S)
    nand_p = 0.75 * nand_n

    rows = [
        # flip-flop
        ("xm1", 0.4, "master gate passes a full level in 30 ps"),
        ("xm2", 0.4, "matches xm1"),
        ("xm3", 0.5, "forward inverter, drives the slave gate"),
        ("xm4", 0.8, "forward inverter, PMOS for equal edges"),
        ("xm5", 0.3, "keeper only restores charge"),
        ("xm6", 0.3, "keeper only restores charge"),
        ("xm7", 0.3, "keeper gate"),
        ("xm8", 0.3, "keeper gate"),
        ("xm9", 0.4, "slave gate as xm1"),
        ("xm10", 0.4, "slave gate as xm2"),
        ("xm11", 0.5, "output inverter into the next stage and 5 fF"),
        ("xm12", 1.0, "output inverter, PMOS twice the NMOS"),
        ("xm13", 0.3, "keeper only restores charge"),
        ("xm14", 0.3, "keeper only restores charge"),
        ("xm15", 0.3, "keeper gate"),
        ("xm16", 0.3, "keeper gate"),
        # local clock
        ("xm20", buffer_n, f"55 ps into {chain_load * 1e15:.0f} fF of seven flops"),
        ("xm21", 2 * buffer_n, "PMOS twice the NMOS"),
        ("xm22", buffer_n, "matches xm20 to load clkb as clk"),
        ("xm23", 2 * buffer_n, "matches xm21"),
        # register clock gate
        ("xm24", nand_n, "stacked pair at twice the inverter width, 65 ps into gb"),
        ("xm25", nand_n, "stacked pair at twice the inverter width"),
        ("xm26", nand_p, "parallel pull-up at 0.75 of the stack"),
        ("xm27", nand_p, "parallel pull-up at 0.75 of the stack"),
        ("xm28", gate_n, f"60 ps into {register_load * 1e15:.0f} fF of eight flops, 500 ps of slack"),
        ("xm29", 2 * gate_n, "PMOS twice the NMOS"),
    ]
    return [{"instance": name, "w": width, "l": LENGTH, "reason": reason} for name, width, reason in rows]
