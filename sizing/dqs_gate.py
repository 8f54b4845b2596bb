# ------------------------------------------------------------------------
# dqs_gate.py: first-cut sizes of the strobe gate
# ------------------------------------------------------------------------

LENGTH = 0.13
GRID = 0.1
GATE_F_PER_UM = 1.5e-15

# First delay cell (0.5 um and 1.0 um) and a short wire
DELAY_INPUT_F = 1.5 * GATE_F_PER_UM + 3e-15
OUTPUT_DELAY_S = 34e-12


def smallest(tables, load_f, delay_s):
    return tables.smallest_inverter(load_f, delay_s, GRID, 5, 40)


def sizes(tables):
    # output drivers into the delay line
    driver = smallest(tables, DELAY_INPUT_F, OUTPUT_DELAY_S)

    # The NAND stack is 1.5 drivers wide and its single pull-up 1.875, and
    # the NOR is the dual, so both outputs see matched rise and fall.
    nand_n = round(1.5 * driver, 3)
    nand_p = round(1.875 * driver, 3)
    nor_p = round(2.5 * driver, 3)
    nor_n = round(0.625 * driver, 3)

    rows = [
        ("xmtn", 0.5, "passes gate_en within 20 ps"),
        ("xmtp", 1.0, "twice xmtn for a full-swing pass"),
        ("xmln", 0.6, "drives the NOR input and the open inverter"),
        ("xmlp", 1.2, "twice xmln for a balanced threshold"),
        ("xmkp1", 0.3, "weak keeper, overridden by the pass gate"),
        ("xmkp2", 0.3, "keeper on while clk is high"),
        ("xmkn2", 0.15, "keeper on while clk is high"),
        ("xmkn1", 0.15, "weak keeper, overridden by the pass gate"),
        ("xmon", 0.8, "drives the NAND input, the divider reset and wire"),
        ("xmop", 1.6, "twice xmon for a balanced threshold"),
        ("xmna1", nand_n, "stacked pair, 1.5 times the driver"),
        ("xmna2", nand_n, "stacked pair, sized as xmna1"),
        ("xmpa1", nand_p, "single pull-up, balances the stacked pull-down"),
        ("xmpa2", 0.5, "holds nand high while closed, not timing"),
        ("xmgn", driver, f"{OUTPUT_DELAY_S * 1e12:.0f} ps into {DELAY_INPUT_F * 1e15:.1f} fF of delay line input"),
        ("xmgp", 2 * driver, "twice xmgn for equal edges"),
        ("xmpo1", nor_p, "stacked pair, the dual of xmna1"),
        ("xmpo2", nor_p, "stacked pair, sized as xmpo1"),
        ("xmno1", nor_n, "single pull-down, balances the stacked pull-up"),
        ("xmno2", 0.3, "holds nor low while closed, not timing"),
        ("xmgbn", driver, "matches xmgn"),
        ("xmgbp", 2 * driver, "matches xmgp"),
    ]
    return [{"instance": name, "w": width, "l": LENGTH, "reason": reason} for name, width, reason in rows]
