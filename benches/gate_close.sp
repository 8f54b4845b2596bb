gate close testbench: divider reset against the last strobe edges, starve 15
* ------------------------------------------------------------------------
* gate_close.sp: gate closing just after the postamble
* ------------------------------------------------------------------------

.param rlogic = 1k

* ------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------
* The run starts from the operating point. The bias start-up takes
* microseconds from a supply ramp, far longer than the bursts.

vdqs   vdd_dqs   0  {vdd}
vload  vdd_load  0  {vdd}
vbias  vdd_bias  0  {vdd}
vddq   vddq      0  {vddq}
vpd    pd        0  0

* ------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------
* starve 15 for the longest strobe path, dcd 4 at the centre of its range

vcode_hi  code_hi  0  {vdd}
rstarve3  code_hi  starve3  {rlogic}
rstarve2  code_hi  starve2  {rlogic}
rstarve1  code_hi  starve1  {rlogic}
rstarve0  code_hi  starve0  {rlogic}
rdcd2     code_hi  dcd2     {rlogic}
rdcd1     0        dcd1     {rlogic}
rdcd0     0        dcd0     {rlogic}

* ------------------------------------------------------------------------
* Strobe
* ------------------------------------------------------------------------
* Four BL16 bursts 14 ns apart, first rising edge at 5, 19, 33 and 47 ns,
* each with a 2 tCK static preamble and a 1.5 tCK postamble.

vlevel_t level_t 0 pwl(0 0  4.9375n 0  5.0625n 1  5.4375n 1
+ 5.5625n 0  5.9375n 0  6.0625n 1  6.4375n 1
+ 6.5625n 0  6.9375n 0  7.0625n 1  7.4375n 1
+ 7.5625n 0  7.9375n 0  8.0625n 1  8.4375n 1
+ 8.5625n 0  8.9375n 0  9.0625n 1  9.4375n 1
+ 9.5625n 0  9.9375n 0  10.0625n 1  10.4375n 1
+ 10.5625n 0  10.9375n 0  11.0625n 1  11.4375n 1
+ 11.5625n 0  11.9375n 0  12.0625n 1  12.4375n 1
+ 12.5625n 0  12.9375n 0  13.0625n 1  13.4375n 1
+ 13.5625n 0  18.9375n 0  19.0625n 1  19.4375n 1
+ 19.5625n 0  19.9375n 0  20.0625n 1  20.4375n 1
+ 20.5625n 0  20.9375n 0  21.0625n 1  21.4375n 1
+ 21.5625n 0  21.9375n 0  22.0625n 1  22.4375n 1
+ 22.5625n 0  22.9375n 0  23.0625n 1  23.4375n 1
+ 23.5625n 0  23.9375n 0  24.0625n 1  24.4375n 1
+ 24.5625n 0  24.9375n 0  25.0625n 1  25.4375n 1
+ 25.5625n 0  25.9375n 0  26.0625n 1  26.4375n 1
+ 26.5625n 0  26.9375n 0  27.0625n 1  27.4375n 1
+ 27.5625n 0  32.9375n 0  33.0625n 1  33.4375n 1
+ 33.5625n 0  33.9375n 0  34.0625n 1  34.4375n 1
+ 34.5625n 0  34.9375n 0  35.0625n 1  35.4375n 1
+ 35.5625n 0  35.9375n 0  36.0625n 1  36.4375n 1
+ 36.5625n 0  36.9375n 0  37.0625n 1  37.4375n 1
+ 37.5625n 0  37.9375n 0  38.0625n 1  38.4375n 1
+ 38.5625n 0  38.9375n 0  39.0625n 1  39.4375n 1
+ 39.5625n 0  39.9375n 0  40.0625n 1  40.4375n 1
+ 40.5625n 0  40.9375n 0  41.0625n 1  41.4375n 1
+ 41.5625n 0  46.9375n 0  47.0625n 1  47.4375n 1
+ 47.5625n 0  47.9375n 0  48.0625n 1  48.4375n 1
+ 48.5625n 0  48.9375n 0  49.0625n 1  49.4375n 1
+ 49.5625n 0  49.9375n 0  50.0625n 1  50.4375n 1
+ 50.5625n 0  50.9375n 0  51.0625n 1  51.4375n 1
+ 51.5625n 0  51.9375n 0  52.0625n 1  52.4375n 1
+ 52.5625n 0  52.9375n 0  53.0625n 1  53.4375n 1
+ 53.5625n 0  53.9375n 0  54.0625n 1  54.4375n 1
+ 54.5625n 0  54.9375n 0  55.0625n 1  55.4375n 1
+ 55.5625n 0)
ven en 0 pwl(0 0  2.9375n 0  3.0625n 1  13.9375n 1
+ 14.0625n 0  16.9375n 0  17.0625n 1  27.9375n 1
+ 28.0625n 0  30.9375n 0  31.0625n 1  41.9375n 1
+ 42.0625n 0  44.9375n 0  45.0625n 1  55.9375n 1
+ 56.0625n 0)
blevel_c  level_c  0  v = 1 - v(level_t)
xdrv_t    dqs_pad_t  level_t  en  vddq  dram_driver
xdrv_c    dqs_pad_c  level_c  en  vddq  dram_driver

* ------------------------------------------------------------------------
* Gate enable
* ------------------------------------------------------------------------
* gate_en rises 1 ns before the first edge and falls 0.1, 0.3, 0.6 and
* 1.0 ns after the last falling edge reaches dqs_cm, taking 480 ps from
* pad to dqs_cm. The phase reached is measured and printed.

vgate_en gate_en_src 0 pwl(0 0  3.95n 0  4.05n {vdd}  14.03n {vdd}
+ 14.13n 0  17.95n 0  18.05n {vdd}  28.23n {vdd}
+ 28.33n 0  31.95n 0  32.05n {vdd}  42.53n {vdd}
+ 42.63n 0  45.95n 0  46.05n {vdd}  56.93n {vdd}
+ 57.03n 0)
rgate_en  gate_en_src  gate_en  {rlogic}

* static preamble mode
vtgl      tgl  0  0

* ------------------------------------------------------------------------
* Strobe path and bias
* ------------------------------------------------------------------------

xbias  ib_pre_dq ib_lc_dq ib_pre_dqs ib_lc_dqs ib_delay pd vdd_bias 0 bias
xdqs   dqs_pad_t dqs_pad_c gate_en tgl starve3 starve2 starve1 starve0 dcd2 dcd1 dcd0
+      clk clkb load rck ib_pre_dqs ib_lc_dqs ib_delay pd vdd_dqs vdd_load 0 lane_dqs

* ------------------------------------------------------------------------
* Clock load of the DQ bit
* ------------------------------------------------------------------------
* The eighth bit loads the spine as lane_dqs does for the other seven.

xload0 clk clkb load vdd_load 0 bit_clock_load

.option method=gear
.tran 5p 61n

.control
set num_threads=1
run

let n = length(time)
let half = v(vdd_dqs)[0] / 2
let later = time[1,n-1]

* load pulses and rck rising edges in each burst
let load_high = v(load) gt half
let load_step = load_high[1,n-1] - load_high[0,n-2]
let rck_high = v(rck) gt half
let rck_step = rck_high[1,n-1] - rck_high[0,n-2]
let burst_errors = 0
foreach burst 1 2 3 4
  let begin = 3.5n + ($burst - 1) * 14n
  let inside = (later gt begin) * (later lt begin + 14n)
  let load_rises = (load_step gt 0.5) * inside
  let rck_rises = (rck_step gt 0.5) * inside
  let loads = mean(load_rises) * length(load_rises)
  let edges = mean(rck_rises) * length(rck_rises)
  echo "load_pulses_close$burst = $&loads"
  echo "rck_edges_close$burst = $&edges"
  let burst_errors = burst_errors + (loads ne 2) + (edges ne 2)
end
echo "burst_errors = $&burst_errors"

* close phase at the gate, and reset against the last edge at the divider
foreach burst 1 2 3 4
  let begin = 3.5n + ($burst - 1) * 14n
  meas tran t_cm_fall when v(xdqs.dqs_cm)=$&half fall=9 td=$&begin
  meas tran t_en_fall when v(gate_en)=$&half fall=1 td=$&begin
  meas tran t_open_fall when v(xdqs.dqs_open)=$&half fall=1 td=$&begin
  meas tran t_clk_fall when v(clk)=$&half fall=9 td=$&begin
  meas tran t_rst_rise when v(xdqs.xdivider.rst)=$&half rise=1 td=$&t_open_fall
  let close_phase = t_en_fall - t_cm_fall
  let reset_after_close = t_rst_rise - t_open_fall
  let reset_margin = t_rst_rise - t_clk_fall
  echo "close_phase$burst = $&close_phase"
  echo "reset_after_close$burst = $&reset_after_close"
  echo "reset_margin$burst = $&reset_margin"
end

* strobe path from the gate output to the divider, ninth edge of burst 1
meas tran t_g_rise when v(xdqs.dqs_g)=$&half rise=9
meas tran t_clk_rise when v(clk)=$&half rise=9
meas tran t_g_fall when v(xdqs.dqs_g)=$&half fall=9
meas tran t_clk_fall9 when v(clk)=$&half fall=9
let path_rise = t_clk_rise - t_g_rise
let path_fall = t_clk_fall9 - t_g_fall
echo "path_rise = $&path_rise"
echo "path_fall = $&path_fall"
.endc

.end
