deskew_prbs: PRBS7 at 2 Gb/s through the deskew at codes 0, 31, 32, 63
* ------------------------------------------------------------------------
* deskew_prbs.sp: deskew under PRBS7, written by make_deskew_decks.py
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Supplies and clocks
* ------------------------------------------------------------------------

vdrv  vdrv  0 {vdd}
vslc  vslc  0 {vdd}
vss   vss   0 0
vhigh high  0 {vdd}

* deskew step setting
.param setting=3
vstep1 step1 0 {vdd*floor(setting/2)}
vstep0 step0 0 {vdd*(setting-2*floor(setting/2))}

* 1 GHz strobe for the slicer pairs, 100 ps edges, through kit inverters
vck   ckin  0 pulse({vdd} 0 250p 100p 100p 900p 2n)
vckb  ckbin 0 pulse(0 {vdd} 250p 100p 100p 900p 2n)
xnck  clk   ckin  vss  vss  sg13_lv_nmos w=4u l=0.13u
xpck  clk   ckin  vdrv vdrv sg13_lv_pmos w=8u l=0.13u
xnckb clkb  ckbin vss  vss  sg13_lv_nmos w=4u l=0.13u
xpckb clkb  ckbin vdrv vdrv sg13_lv_pmos w=8u l=0.13u

* ------------------------------------------------------------------------
* PRBS7 source, x^7 + x^6 + 1 from seed 1111111
* ------------------------------------------------------------------------

* 4 zeros and the last 24 bits of the period lead into the measured
* period, so each measured bit has the history it has in a repeating PRBS7
vdata dat 0 pwl(
+ 0p 0 2000p 0 2100p {vdd} 2500p {vdd} 2600p 0 3000p 0
+ 3100p {vdd} 4500p {vdd} 4600p 0 5500p 0 5600p {vdd} 6500p {vdd}
+ 6600p 0 7500p 0 7600p {vdd} 8000p {vdd} 8100p 0 8500p 0
+ 8600p {vdd} 9000p {vdd} 9100p 0 9500p 0 9600p {vdd} 10000p {vdd}
+ 10100p 0 10500p 0 10600p {vdd} 14000p {vdd} 14100p 0 17000p 0
+ 17100p {vdd} 17500p {vdd} 17600p 0 20000p 0 20100p {vdd} 21000p {vdd}
+ 21100p 0 23000p 0 23100p {vdd} 23500p {vdd} 23600p 0 24000p 0
+ 24100p {vdd} 24500p {vdd} 24600p 0 26000p 0 26100p {vdd} 28000p {vdd}
+ 28100p 0 29000p 0 29100p {vdd} 29500p {vdd} 29600p 0 31000p 0
+ 31100p {vdd} 31500p {vdd} 31600p 0 32000p 0 32100p {vdd} 33000p {vdd}
+ 33100p 0 34000p 0 34100p {vdd} 35500p {vdd} 35600p 0 36000p 0
+ 36100p {vdd} 36500p {vdd} 36600p 0 37000p 0 37100p {vdd} 37500p {vdd}
+ 37600p 0 38500p 0 38600p {vdd} 41000p {vdd} 41100p 0 41500p 0
+ 41600p {vdd} 42000p {vdd} 42100p 0 44000p 0 44100p {vdd} 45500p {vdd}
+ 45600p 0 47000p 0 47100p {vdd} 47500p {vdd} 47600p 0 48500p 0
+ 48600p {vdd} 49000p {vdd} 49100p 0 50000p 0 50100p {vdd} 51000p {vdd}
+ 51100p 0 51500p 0 51600p {vdd} 52500p {vdd} 52600p 0 53000p 0
+ 53100p {vdd} 53500p {vdd} 53600p 0 54000p 0 54100p {vdd} 55000p {vdd}
+ 55100p 0 55500p 0 55600p {vdd} 57500p {vdd} 57600p 0 58000p 0
+ 58100p {vdd} 59000p {vdd} 59100p 0 60500p 0 60600p {vdd} 61500p {vdd}
+ 61600p 0 62000p 0 62100p {vdd} 62500p {vdd} 62600p 0 63500p 0
+ 63600p {vdd} 64000p {vdd} 64100p 0 64500p 0 64600p {vdd} 66000p {vdd}
+ 66100p 0 66500p 0 66600p {vdd} 68000p {vdd} 68100p 0 69000p 0
+ 69100p {vdd} 70000p {vdd} 70100p 0 71000p 0 71100p {vdd} 71500p {vdd}
+ 71600p 0 72000p 0 72100p {vdd} 72500p {vdd} 72600p 0 73000p 0
+ 73100p {vdd} 73500p {vdd} 73600p 0 74000p 0 74100p {vdd}
+ )
vdatab datb 0 pwl(
+ 0p {vdd} 2000p {vdd} 2100p 0 2500p 0 2600p {vdd} 3000p {vdd}
+ 3100p 0 4500p 0 4600p {vdd} 5500p {vdd} 5600p 0 6500p 0
+ 6600p {vdd} 7500p {vdd} 7600p 0 8000p 0 8100p {vdd} 8500p {vdd}
+ 8600p 0 9000p 0 9100p {vdd} 9500p {vdd} 9600p 0 10000p 0
+ 10100p {vdd} 10500p {vdd} 10600p 0 14000p 0 14100p {vdd} 17000p {vdd}
+ 17100p 0 17500p 0 17600p {vdd} 20000p {vdd} 20100p 0 21000p 0
+ 21100p {vdd} 23000p {vdd} 23100p 0 23500p 0 23600p {vdd} 24000p {vdd}
+ 24100p 0 24500p 0 24600p {vdd} 26000p {vdd} 26100p 0 28000p 0
+ 28100p {vdd} 29000p {vdd} 29100p 0 29500p 0 29600p {vdd} 31000p {vdd}
+ 31100p 0 31500p 0 31600p {vdd} 32000p {vdd} 32100p 0 33000p 0
+ 33100p {vdd} 34000p {vdd} 34100p 0 35500p 0 35600p {vdd} 36000p {vdd}
+ 36100p 0 36500p 0 36600p {vdd} 37000p {vdd} 37100p 0 37500p 0
+ 37600p {vdd} 38500p {vdd} 38600p 0 41000p 0 41100p {vdd} 41500p {vdd}
+ 41600p 0 42000p 0 42100p {vdd} 44000p {vdd} 44100p 0 45500p 0
+ 45600p {vdd} 47000p {vdd} 47100p 0 47500p 0 47600p {vdd} 48500p {vdd}
+ 48600p 0 49000p 0 49100p {vdd} 50000p {vdd} 50100p 0 51000p 0
+ 51100p {vdd} 51500p {vdd} 51600p 0 52500p 0 52600p {vdd} 53000p {vdd}
+ 53100p 0 53500p 0 53600p {vdd} 54000p {vdd} 54100p 0 55000p 0
+ 55100p {vdd} 55500p {vdd} 55600p 0 57500p 0 57600p {vdd} 58000p {vdd}
+ 58100p 0 59000p 0 59100p {vdd} 60500p {vdd} 60600p 0 61500p 0
+ 61600p {vdd} 62000p {vdd} 62100p 0 62500p 0 62600p {vdd} 63500p {vdd}
+ 63600p 0 64000p 0 64100p {vdd} 64500p {vdd} 64600p 0 66000p 0
+ 66100p {vdd} 66500p {vdd} 66600p 0 68000p 0 68100p {vdd} 69000p {vdd}
+ 69100p 0 70000p 0 70100p {vdd} 71000p {vdd} 71100p 0 71500p 0
+ 71600p {vdd} 72000p {vdd} 72100p 0 72500p 0 72600p {vdd} 73000p {vdd}
+ 73100p 0 73500p 0 73600p {vdd} 74000p {vdd} 74100p 0
+ )

* ------------------------------------------------------------------------
* Devices under test, one a code
* ------------------------------------------------------------------------

* code 0
vdd0 vdd0 0 {vdd}
xndr0a in0  datb vss  vss  sg13_lv_nmos w=1u l=0.13u
xpdr0a in0  datb vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xndr0b inb0 dat  vss  vss  sg13_lv_nmos w=1u l=0.13u
xpdr0b inb0 dat  vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xdut0 in0 inb0 vss vss vss vss vss vss step1 step0 out0 outb0 vdd0 vss deskew
xslr0 out0 outb0 clk  qr0 qrb0 vslc vss slicer
xslf0 out0 outb0 clkb qf0 qfb0 vslc vss slicer
cw_out0  out0  vss 4f
cw_outb0 outb0 vss 4f
bdin0  din0  0 v=v(in0)-v(inb0)
bdout0 dout0 0 v=v(out0)-v(outb0)

* code 31
vdd31 vdd31 0 {vdd}
xndr31a in31  datb vss  vss  sg13_lv_nmos w=1u l=0.13u
xpdr31a in31  datb vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xndr31b inb31 dat  vss  vss  sg13_lv_nmos w=1u l=0.13u
xpdr31b inb31 dat  vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xdut31 in31 inb31 vss high high high high high step1 step0 out31 outb31 vdd31 vss deskew
xslr31 out31 outb31 clk  qr31 qrb31 vslc vss slicer
xslf31 out31 outb31 clkb qf31 qfb31 vslc vss slicer
cw_out31  out31  vss 4f
cw_outb31 outb31 vss 4f
bdin31  din31  0 v=v(in31)-v(inb31)
bdout31 dout31 0 v=v(out31)-v(outb31)

* code 32
vdd32 vdd32 0 {vdd}
xndr32a in32  datb vss  vss  sg13_lv_nmos w=1u l=0.13u
xpdr32a in32  datb vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xndr32b inb32 dat  vss  vss  sg13_lv_nmos w=1u l=0.13u
xpdr32b inb32 dat  vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xdut32 in32 inb32 high vss vss vss vss vss step1 step0 out32 outb32 vdd32 vss deskew
xslr32 out32 outb32 clk  qr32 qrb32 vslc vss slicer
xslf32 out32 outb32 clkb qf32 qfb32 vslc vss slicer
cw_out32  out32  vss 4f
cw_outb32 outb32 vss 4f
bdin32  din32  0 v=v(in32)-v(inb32)
bdout32 dout32 0 v=v(out32)-v(outb32)

* code 63
vdd63 vdd63 0 {vdd}
xndr63a in63  datb vss  vss  sg13_lv_nmos w=1u l=0.13u
xpdr63a in63  datb vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xndr63b inb63 dat  vss  vss  sg13_lv_nmos w=1u l=0.13u
xpdr63b inb63 dat  vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xdut63 in63 inb63 high high high high high high step1 step0 out63 outb63 vdd63 vss deskew
xslr63 out63 outb63 clk  qr63 qrb63 vslc vss slicer
xslf63 out63 outb63 clkb qf63 qfb63 vslc vss slicer
cw_out63  out63  vss 4f
cw_outb63 outb63 vss 4f
bdin63  din63  0 v=v(in63)-v(inb63)
bdout63 dout63 0 v=v(out63)-v(outb63)

* ------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------

.control
set num_threads=1
tran 2p 79500p 0 10p
let ui = 500e-12
let lead = 4*ui
* bit boundary of each measured transition, and its crossing number
let first = 14
let count = 64
let boundary = vector(count)
let boundary[0] = 28
let boundary[1] = 34
let boundary[2] = 35
let boundary[3] = 40
let boundary[4] = 42
let boundary[5] = 46
let boundary[6] = 47
let boundary[7] = 48
let boundary[8] = 49
let boundary[9] = 52
let boundary[10] = 56
let boundary[11] = 58
let boundary[12] = 59
let boundary[13] = 62
let boundary[14] = 63
let boundary[15] = 64
let boundary[16] = 66
let boundary[17] = 68
let boundary[18] = 71
let boundary[19] = 72
let boundary[20] = 73
let boundary[21] = 74
let boundary[22] = 75
let boundary[23] = 77
let boundary[24] = 82
let boundary[25] = 83
let boundary[26] = 84
let boundary[27] = 88
let boundary[28] = 91
let boundary[29] = 94
let boundary[30] = 95
let boundary[31] = 97
let boundary[32] = 98
let boundary[33] = 100
let boundary[34] = 102
let boundary[35] = 103
let boundary[36] = 105
let boundary[37] = 106
let boundary[38] = 107
let boundary[39] = 108
let boundary[40] = 110
let boundary[41] = 111
let boundary[42] = 115
let boundary[43] = 116
let boundary[44] = 118
let boundary[45] = 121
let boundary[46] = 123
let boundary[47] = 124
let boundary[48] = 125
let boundary[49] = 127
let boundary[50] = 128
let boundary[51] = 129
let boundary[52] = 132
let boundary[53] = 133
let boundary[54] = 136
let boundary[55] = 138
let boundary[56] = 140
let boundary[57] = 142
let boundary[58] = 143
let boundary[59] = 144
let boundary[60] = 145
let boundary[61] = 146
let boundary[62] = 147
let boundary[63] = 148
let window_start = 14000e-12
let window_stop = 77500e-12
let failures = 0
let supply = mean(v(high))

* code 0
let rise_sum = 0
let fall_sum = 0
let rises = 0
let falls = 0
let early = 1
let late = -1
let k = 0
while k < count
  let number = first + k
  let t_in = -1
  let t_out = -1
  meas tran t_in when v(din0)=0 cross=$&number
  meas tran t_out when v(dout0)=0 cross=$&number
  let grid = boundary[k]*ui
  if t_in < grid | t_in > grid + ui | t_out < t_in | t_out > t_in + 4e-9
    let failures = failures + 1
  end
  let offset = t_out - grid
  if offset < early
    let early = offset
  end
  if offset > late
    let late = offset
  end
* odd crossings rise, since the pattern starts low
  if number - 2*floor(number/2) > 0.5
    let rise_sum = rise_sum + t_out - t_in
    let rises = rises + 1
  else
    let fall_sum = fall_sum + t_out - t_in
    let falls = falls + 1
  end
  let k = k + 1
end
let idd_avg = 1
meas tran idd_avg avg i(vdd0) from=$&window_start to=$&window_stop
if idd_avg >= 0
  let failures = failures + 1
end
let spread_0 = (late - early)*1e12
let rise_0 = rise_sum/rises*1e12
let fall_0 = fall_sum/falls*1e12
let energy_0 = -idd_avg*supply*ui*1e12
echo "spread_code0_ps = $&spread_0"
echo "delay_rise_code0_ps = $&rise_0"
echo "delay_fall_code0_ps = $&fall_0"
echo "energy_code0_pj_per_bit = $&energy_0"

* code 31
let rise_sum = 0
let fall_sum = 0
let rises = 0
let falls = 0
let early = 1
let late = -1
let k = 0
while k < count
  let number = first + k
  let t_in = -1
  let t_out = -1
  meas tran t_in when v(din31)=0 cross=$&number
  meas tran t_out when v(dout31)=0 cross=$&number
  let grid = boundary[k]*ui
  if t_in < grid | t_in > grid + ui | t_out < t_in | t_out > t_in + 4e-9
    let failures = failures + 1
  end
  let offset = t_out - grid
  if offset < early
    let early = offset
  end
  if offset > late
    let late = offset
  end
* odd crossings rise, since the pattern starts low
  if number - 2*floor(number/2) > 0.5
    let rise_sum = rise_sum + t_out - t_in
    let rises = rises + 1
  else
    let fall_sum = fall_sum + t_out - t_in
    let falls = falls + 1
  end
  let k = k + 1
end
let idd_avg = 1
meas tran idd_avg avg i(vdd31) from=$&window_start to=$&window_stop
if idd_avg >= 0
  let failures = failures + 1
end
let spread_31 = (late - early)*1e12
let rise_31 = rise_sum/rises*1e12
let fall_31 = fall_sum/falls*1e12
let energy_31 = -idd_avg*supply*ui*1e12
echo "spread_code31_ps = $&spread_31"
echo "delay_rise_code31_ps = $&rise_31"
echo "delay_fall_code31_ps = $&fall_31"
echo "energy_code31_pj_per_bit = $&energy_31"

* code 32
let rise_sum = 0
let fall_sum = 0
let rises = 0
let falls = 0
let early = 1
let late = -1
let k = 0
while k < count
  let number = first + k
  let t_in = -1
  let t_out = -1
  meas tran t_in when v(din32)=0 cross=$&number
  meas tran t_out when v(dout32)=0 cross=$&number
  let grid = boundary[k]*ui
  if t_in < grid | t_in > grid + ui | t_out < t_in | t_out > t_in + 4e-9
    let failures = failures + 1
  end
  let offset = t_out - grid
  if offset < early
    let early = offset
  end
  if offset > late
    let late = offset
  end
* odd crossings rise, since the pattern starts low
  if number - 2*floor(number/2) > 0.5
    let rise_sum = rise_sum + t_out - t_in
    let rises = rises + 1
  else
    let fall_sum = fall_sum + t_out - t_in
    let falls = falls + 1
  end
  let k = k + 1
end
let idd_avg = 1
meas tran idd_avg avg i(vdd32) from=$&window_start to=$&window_stop
if idd_avg >= 0
  let failures = failures + 1
end
let spread_32 = (late - early)*1e12
let rise_32 = rise_sum/rises*1e12
let fall_32 = fall_sum/falls*1e12
let energy_32 = -idd_avg*supply*ui*1e12
echo "spread_code32_ps = $&spread_32"
echo "delay_rise_code32_ps = $&rise_32"
echo "delay_fall_code32_ps = $&fall_32"
echo "energy_code32_pj_per_bit = $&energy_32"

* code 63
let rise_sum = 0
let fall_sum = 0
let rises = 0
let falls = 0
let early = 1
let late = -1
let k = 0
while k < count
  let number = first + k
  let t_in = -1
  let t_out = -1
  meas tran t_in when v(din63)=0 cross=$&number
  meas tran t_out when v(dout63)=0 cross=$&number
  let grid = boundary[k]*ui
  if t_in < grid | t_in > grid + ui | t_out < t_in | t_out > t_in + 4e-9
    let failures = failures + 1
  end
  let offset = t_out - grid
  if offset < early
    let early = offset
  end
  if offset > late
    let late = offset
  end
* odd crossings rise, since the pattern starts low
  if number - 2*floor(number/2) > 0.5
    let rise_sum = rise_sum + t_out - t_in
    let rises = rises + 1
  else
    let fall_sum = fall_sum + t_out - t_in
    let falls = falls + 1
  end
  let k = k + 1
end
let idd_avg = 1
meas tran idd_avg avg i(vdd63) from=$&window_start to=$&window_stop
if idd_avg >= 0
  let failures = failures + 1
end
let spread_63 = (late - early)*1e12
let rise_63 = rise_sum/rises*1e12
let fall_63 = fall_sum/falls*1e12
let energy_63 = -idd_avg*supply*ui*1e12
echo "spread_code63_ps = $&spread_63"
echo "delay_rise_code63_ps = $&rise_63"
echo "delay_fall_code63_ps = $&fall_63"
echo "energy_code63_pj_per_bit = $&energy_63"

let step_rise = rise_32 - rise_31
let step_fall = fall_32 - fall_31
echo "step_31_32_rise_ps = $&step_rise"
echo "step_31_32_fall_ps = $&step_fall"
echo "measure_failures = $&failures"
if failures > 0
  echo "Error: deskew_prbs lost or misplaced $&failures crossings"
end
.endc
.end
