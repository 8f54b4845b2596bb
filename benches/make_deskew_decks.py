#!/usr/bin/env python3
# ------------------------------------------------------------------------
# make_deskew_decks.py: writes the deskew PRBS7 bench deck
# ------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.stimulus import prbs7  # noqa: E402

DECK = ROOT / "benches" / "deskew_prbs.sp"

UI_PS = 500
EDGE_PS = 100
LEAD_BITS = 4
WARM_BITS = 24
CODES = (0, 31, 32, 63)
SEED = 0b1111111


def pwl(bits, high, low):
    points = [(0, low)]
    level = 0
    for index, bit in enumerate(bits):
        start = index * UI_PS
        if bit != level:
            points.append((start, high if level else low))
            points.append((start + EDGE_PS, high if bit else low))
            level = bit
    return " ".join(f"{time}p {value}" for time, value in points)


def rows(values, width=8):
    return "\n".join("+ " + " ".join(values[i:i + width]) for i in range(0, len(values), width))


def deck():
    period = prbs7(127, SEED)
    pattern = [0] * LEAD_BITS + period[-WARM_BITS:] + period
    transitions = [index for index in range(1, len(pattern)) if pattern[index] != pattern[index - 1]]
    first = LEAD_BITS + WARM_BITS
    measured = [number for number, index in enumerate(transitions, 1) if index >= first]
    stop_ps = len(pattern) * UI_PS + 2000

    lines = []
    add = lines.append
    add("deskew_prbs: PRBS7 at 2 Gb/s through the deskew at codes 0, 31, 32, 63")
    add("* " + "-" * 72)
    add("* deskew_prbs.sp: deskew under PRBS7, written by make_deskew_decks.py")
    add("* " + "-" * 72)
    add("")
    add("* " + "-" * 72)
    add("* Supplies and clocks")
    add("* " + "-" * 72)
    add("")
    add("vdrv  vdrv  0 {vdd}")
    add("vslc  vslc  0 {vdd}")
    add("vss   vss   0 0")
    add("vhigh high  0 {vdd}")
    add("")
    add("* deskew step setting")
    add(".param setting=3")
    add("vstep1 step1 0 {vdd*floor(setting/2)}")
    add("vstep0 step0 0 {vdd*(setting-2*floor(setting/2))}")
    add("")
    add("* 1 GHz strobe for the slicer pairs, 100 ps edges, through kit inverters")
    add("vck   ckin  0 pulse({vdd} 0 250p 100p 100p 900p 2n)")
    add("vckb  ckbin 0 pulse(0 {vdd} 250p 100p 100p 900p 2n)")
    add("xnck  clk   ckin  vss  vss  sg13_lv_nmos w=4u l=0.13u")
    add("xpck  clk   ckin  vdrv vdrv sg13_lv_pmos w=8u l=0.13u")
    add("xnckb clkb  ckbin vss  vss  sg13_lv_nmos w=4u l=0.13u")
    add("xpckb clkb  ckbin vdrv vdrv sg13_lv_pmos w=8u l=0.13u")
    add("")
    add("* " + "-" * 72)
    add("* PRBS7 source, x^7 + x^6 + 1 from seed 1111111")
    add("* " + "-" * 72)
    add("")
    add(f"* {LEAD_BITS} zeros and the last {WARM_BITS} bits of the period lead into the measured")
    add("* period, so each measured bit has the history it has in a repeating PRBS7")
    add("vdata dat 0 pwl(")
    add(rows(pwl(pattern, "{vdd}", "0").split(" "), 12))
    add("+ )")
    add("vdatab datb 0 pwl(")
    add(rows(pwl(pattern, "0", "{vdd}").split(" "), 12))
    add("+ )")
    add("")
    add("* " + "-" * 72)
    add("* Devices under test, one a code")
    add("* " + "-" * 72)
    for code in CODES:
        bits = " ".join("high" if code >> bit & 1 else "vss" for bit in range(5, -1, -1))
        add("")
        add(f"* code {code}")
        add(f"vdd{code} vdd{code} 0 {{vdd}}")
        add(f"xndr{code}a in{code}  datb vss  vss  sg13_lv_nmos w=1u l=0.13u")
        add(f"xpdr{code}a in{code}  datb vdrv vdrv sg13_lv_pmos w=2u l=0.13u")
        add(f"xndr{code}b inb{code} dat  vss  vss  sg13_lv_nmos w=1u l=0.13u")
        add(f"xpdr{code}b inb{code} dat  vdrv vdrv sg13_lv_pmos w=2u l=0.13u")
        add(f"xdut{code} in{code} inb{code} {bits} step1 step0 out{code} outb{code} vdd{code} vss deskew")
        add(f"xslr{code} out{code} outb{code} clk  qr{code} qrb{code} vslc vss slicer")
        add(f"xslf{code} out{code} outb{code} clkb qf{code} qfb{code} vslc vss slicer")
        add(f"cw_out{code}  out{code}  vss 4f")
        add(f"cw_outb{code} outb{code} vss 4f")
        add(f"bdin{code}  din{code}  0 v=v(in{code})-v(inb{code})")
        add(f"bdout{code} dout{code} 0 v=v(out{code})-v(outb{code})")
    add("")
    add("* " + "-" * 72)
    add("* Run and measures")
    add("* " + "-" * 72)
    add("")
    add(".control")
    add("set num_threads=1")
    add(f"tran 2p {stop_ps}p 0 10p")
    add(f"let ui = {UI_PS}e-12")
    add(f"let lead = {LEAD_BITS}*ui")
    add("* bit boundary of each measured transition, and its crossing number")
    add(f"let first = {measured[0]}")
    add(f"let count = {len(measured)}")
    boundaries = [transitions[number - 1] for number in measured]
    add("let boundary = vector(count)")
    for position, index in enumerate(boundaries):
        add(f"let boundary[{position}] = {index}")
    add(f"let window_start = {first * UI_PS}e-12")
    add(f"let window_stop = {(len(pattern)) * UI_PS}e-12")
    add("let failures = 0")
    add("let supply = mean(v(high))")
    for code in CODES:
        add("")
        add(f"* code {code}")
        add("let rise_sum = 0")
        add("let fall_sum = 0")
        add("let rises = 0")
        add("let falls = 0")
        add("let early = 1")
        add("let late = -1")
        add("let k = 0")
        add("while k < count")
        add("  let number = first + k")
        add("  let t_in = -1")
        add("  let t_out = -1")
        add(f"  meas tran t_in when v(din{code})=0 cross=$&number")
        add(f"  meas tran t_out when v(dout{code})=0 cross=$&number")
        add("  let grid = boundary[k]*ui")
        add("  if t_in < grid | t_in > grid + ui | t_out < t_in | t_out > t_in + 4e-9")
        add("    let failures = failures + 1")
        add("  end")
        add("  let offset = t_out - grid")
        add("  if offset < early")
        add("    let early = offset")
        add("  end")
        add("  if offset > late")
        add("    let late = offset")
        add("  end")
        add("* odd crossings rise, since the pattern starts low")
        add("  if number - 2*floor(number/2) > 0.5")
        add("    let rise_sum = rise_sum + t_out - t_in")
        add("    let rises = rises + 1")
        add("  else")
        add("    let fall_sum = fall_sum + t_out - t_in")
        add("    let falls = falls + 1")
        add("  end")
        add("  let k = k + 1")
        add("end")
        add("let idd_avg = 1")
        add(f"meas tran idd_avg avg i(vdd{code}) from=$&window_start to=$&window_stop")
        add("if idd_avg >= 0")
        add("  let failures = failures + 1")
        add("end")
        add(f"let spread_{code} = (late - early)*1e12")
        add(f"let rise_{code} = rise_sum/rises*1e12")
        add(f"let fall_{code} = fall_sum/falls*1e12")
        add(f"let energy_{code} = -idd_avg*supply*ui*1e12")
        add(f"echo \"spread_code{code}_ps = $&spread_{code}\"")
        add(f"echo \"delay_rise_code{code}_ps = $&rise_{code}\"")
        add(f"echo \"delay_fall_code{code}_ps = $&fall_{code}\"")
        add(f"echo \"energy_code{code}_pj_per_bit = $&energy_{code}\"")
    add("")
    add("let step_rise = rise_32 - rise_31")
    add("let step_fall = fall_32 - fall_31")
    add("echo \"step_31_32_rise_ps = $&step_rise\"")
    add("echo \"step_31_32_fall_ps = $&step_fall\"")
    add("echo \"measure_failures = $&failures\"")
    add("if failures > 0")
    add("  echo \"Error: deskew_prbs lost or misplaced $&failures crossings\"")
    add("end")
    add(".endc")
    add(".end")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    DECK.write_text(deck())
    print(f"wrote {DECK.relative_to(ROOT)}")
