gate close testbench: divider reset against the last strobe edges in both preamble modes, starve 15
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
* Four BL16 bursts 14 ns apart, first data edge at 5, 19, 33 and 47 ns,
* each with a 2 tCK static preamble and a 1.5 tCK postamble, then four
* 16 ns apart at 64, 80, 96 and 112 ns with the toggling preamble. Their
* drivers turn on with DQS_t high, so the first preamble edge comes 2 tCK
* ahead of the first data edge.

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
+ 55.5625n 0  61.9375n 0  62.0625n 1  62.4375n 1
+ 62.5625n 0  62.9375n 0  63.0625n 1  63.4375n 1
+ 63.5625n 0  63.9375n 0  64.0625n 1  64.4375n 1
+ 64.5625n 0  64.9375n 0  65.0625n 1  65.4375n 1
+ 65.5625n 0  65.9375n 0  66.0625n 1  66.4375n 1
+ 66.5625n 0  66.9375n 0  67.0625n 1  67.4375n 1
+ 67.5625n 0  67.9375n 0  68.0625n 1  68.4375n 1
+ 68.5625n 0  68.9375n 0  69.0625n 1  69.4375n 1
+ 69.5625n 0  69.9375n 0  70.0625n 1  70.4375n 1
+ 70.5625n 0  70.9375n 0  71.0625n 1  71.4375n 1
+ 71.5625n 0  71.9375n 0  72.0625n 1  72.4375n 1
+ 72.5625n 0  77.9375n 0  78.0625n 1  78.4375n 1
+ 78.5625n 0  78.9375n 0  79.0625n 1  79.4375n 1
+ 79.5625n 0  79.9375n 0  80.0625n 1  80.4375n 1
+ 80.5625n 0  80.9375n 0  81.0625n 1  81.4375n 1
+ 81.5625n 0  81.9375n 0  82.0625n 1  82.4375n 1
+ 82.5625n 0  82.9375n 0  83.0625n 1  83.4375n 1
+ 83.5625n 0  83.9375n 0  84.0625n 1  84.4375n 1
+ 84.5625n 0  84.9375n 0  85.0625n 1  85.4375n 1
+ 85.5625n 0  85.9375n 0  86.0625n 1  86.4375n 1
+ 86.5625n 0  86.9375n 0  87.0625n 1  87.4375n 1
+ 87.5625n 0  87.9375n 0  88.0625n 1  88.4375n 1
+ 88.5625n 0  93.9375n 0  94.0625n 1  94.4375n 1
+ 94.5625n 0  94.9375n 0  95.0625n 1  95.4375n 1
+ 95.5625n 0  95.9375n 0  96.0625n 1  96.4375n 1
+ 96.5625n 0  96.9375n 0  97.0625n 1  97.4375n 1
+ 97.5625n 0  97.9375n 0  98.0625n 1  98.4375n 1
+ 98.5625n 0  98.9375n 0  99.0625n 1  99.4375n 1
+ 99.5625n 0  99.9375n 0  100.0625n 1  100.4375n 1
+ 100.5625n 0  100.9375n 0  101.0625n 1  101.4375n 1
+ 101.5625n 0  101.9375n 0  102.0625n 1  102.4375n 1
+ 102.5625n 0  102.9375n 0  103.0625n 1  103.4375n 1
+ 103.5625n 0  103.9375n 0  104.0625n 1  104.4375n 1
+ 104.5625n 0  109.9375n 0  110.0625n 1  110.4375n 1
+ 110.5625n 0  110.9375n 0  111.0625n 1  111.4375n 1
+ 111.5625n 0  111.9375n 0  112.0625n 1  112.4375n 1
+ 112.5625n 0  112.9375n 0  113.0625n 1  113.4375n 1
+ 113.5625n 0  113.9375n 0  114.0625n 1  114.4375n 1
+ 114.5625n 0  114.9375n 0  115.0625n 1  115.4375n 1
+ 115.5625n 0  115.9375n 0  116.0625n 1  116.4375n 1
+ 116.5625n 0  116.9375n 0  117.0625n 1  117.4375n 1
+ 117.5625n 0  117.9375n 0  118.0625n 1  118.4375n 1
+ 118.5625n 0  118.9375n 0  119.0625n 1  119.4375n 1
+ 119.5625n 0  119.9375n 0  120.0625n 1  120.4375n 1
+ 120.5625n 0)
ven en 0 pwl(0 0  2.9375n 0  3.0625n 1  13.9375n 1
+ 14.0625n 0  16.9375n 0  17.0625n 1  27.9375n 1
+ 28.0625n 0  30.9375n 0  31.0625n 1  41.9375n 1
+ 42.0625n 0  44.9375n 0  45.0625n 1  55.9375n 1
+ 56.0625n 0  61.9375n 0  62.0625n 1  72.9375n 1
+ 73.0625n 0  77.9375n 0  78.0625n 1  88.9375n 1
+ 89.0625n 0  93.9375n 0  94.0625n 1  104.9375n 1
+ 105.0625n 0  109.9375n 0  110.0625n 1  120.9375n 1
+ 121.0625n 0)
blevel_c  level_c  0  v = 1 - v(level_t)
xdrv_t    dqs_pad_t  level_t  en  vddq  dram_driver
xdrv_c    dqs_pad_c  level_c  en  vddq  dram_driver

* ------------------------------------------------------------------------
* Gate enable
* ------------------------------------------------------------------------
* gate_en rises 1 ns before the first edge at the pad, a preamble edge in
* the toggling bursts, and falls 0.1, 0.3, 0.6 and 1.0 ns after the last
* falling edge reaches dqs_cm in each set of four, taking 480 ps from pad
* to dqs_cm. The phase reached is measured and printed.

vgate_en gate_en_src 0 pwl(0 0  3.95n 0  4.05n {vdd}  14.03n {vdd}
+ 14.13n 0  17.95n 0  18.05n {vdd}  28.23n {vdd}
+ 28.33n 0  31.95n 0  32.05n {vdd}  42.53n {vdd}
+ 42.63n 0  45.95n 0  46.05n {vdd}  56.93n {vdd}
+ 57.03n 0  60.95n 0  61.05n {vdd}  73.03n {vdd}
+ 73.13n 0  76.95n 0  77.05n {vdd}  89.23n {vdd}
+ 89.33n 0  92.95n 0  93.05n {vdd}  105.53n {vdd}
+ 105.63n 0  108.95n 0  109.05n {vdd}  121.93n {vdd}
+ 122.03n 0)
rgate_en  gate_en_src  gate_en  {rlogic}

* preamble mode, toggling from 60.5 ns
* tgl changes 3.5 ns after the gate closes, once the divider's reset has
* asserted (2.8 ns at slow), as a mode register write between reads does.
vtgl      tgl  0  pwl(0 0  60.45n 0  60.55n {vdd})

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
.tran 5p 126n

.control
set num_threads=1
run

let n = length(time)
let half = v(vdd_dqs)[0] / 2
let later = time[1,n-1]

* burst windows, static preamble in bursts 1 to 4, toggling in 5 to 8
let bounds = vector(9)
let bounds[0] = 3.5n
let bounds[1] = 17.5n
let bounds[2] = 31.5n
let bounds[3] = 45.5n
let bounds[4] = 60n
let bounds[5] = 76n
let bounds[6] = 92n
let bounds[7] = 108n
let bounds[8] = 124n

* strobe edges a burst, the last falling one ends the postamble
let edges_sent = vector(8)
foreach burst 1 2 3 4
  let edges_sent[$burst - 1] = 9
  let edges_sent[$burst + 3] = 11
end

* strobe edges, load pulses and rck rising edges in each burst
* A strobe edge lost or added at the gate counts as a burst error, because
* the divider would then load on the wrong edges.
let clk_high = v(clk) gt half
let clk_step = clk_high[1,n-1] - clk_high[0,n-2]
let load_high = v(load) gt half
let load_step = load_high[1,n-1] - load_high[0,n-2]
let rck_high = v(rck) gt half
let rck_step = rck_high[1,n-1] - rck_high[0,n-2]
let burst_errors = 0
foreach burst 1 2 3 4 5 6 7 8
  let begin = bounds[$burst - 1]
  let inside = (later gt begin) * (later lt bounds[$burst])
  let clk_rises = (clk_step gt 0.5) * inside
  let load_rises = (load_step gt 0.5) * inside
  let rck_rises = (rck_step gt 0.5) * inside
  let strobes = floor(mean(clk_rises) * length(clk_rises) + 0.5)
  let loads = floor(mean(load_rises) * length(load_rises) + 0.5)
  let edges = floor(mean(rck_rises) * length(rck_rises) + 0.5)
  echo "strobe_edges_close$burst = $&strobes"
  echo "load_pulses_close$burst = $&loads"
  echo "rck_edges_close$burst = $&edges"
  let burst_errors = burst_errors + (strobes ne edges_sent[$burst - 1]) + (loads ne 2) + (edges ne 2)
end
echo "burst_errors = $&burst_errors"

* open against the first edge, close phase at the gate, and reset against
* the last edge at the divider
foreach burst 1 2 3 4 5 6 7 8
  let begin = bounds[$burst - 1]
  let last = edges_sent[$burst - 1]
  meas tran t_open_rise when v(xdqs.dqs_open)=$&half rise=1 td=$&begin
  meas tran t_cm_rise when v(xdqs.dqs_cm)=$&half rise=1 td=$&begin
  meas tran t_cm_fall when v(xdqs.dqs_cm)=$&half fall=$&last td=$&begin
  meas tran t_en_fall when v(gate_en)=$&half fall=1 td=$&begin
  meas tran t_open_fall when v(xdqs.dqs_open)=$&half fall=1 td=$&begin
  meas tran t_clk_fall when v(clk)=$&half fall=$&last td=$&begin
  meas tran t_rst_rise when v(xdqs.xdivider.rst)=$&half rise=1 td=$&t_open_fall
  let open_lead = t_cm_rise - t_open_rise
  let close_phase = t_en_fall - t_cm_fall
  let reset_after_close = t_rst_rise - t_open_fall
  let reset_margin = t_rst_rise - t_clk_fall
  echo "open_lead$burst = $&open_lead"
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
