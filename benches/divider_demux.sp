divider and demux testbench: BL16 bursts in both read preamble modes, R1 check
* ------------------------------------------------------------------------
* divider_demux.sp: word load and rck in both preamble modes
* ------------------------------------------------------------------------

.param rdata = 500
.param rclk  = 100
.param ropen = 1k

* ------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------

vdq    vdd_dq   0   {vdd}
vdqs   vdd_dqs  0   {vdd}
vgnd   vss      0   0

* ------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------

* data edges at 3 and 19 ns (static preamble) and 36 and 52 ns (toggling
* preamble), bit 0 first, the same two words a burst in each pair
vdp    dp_src   0   pwl(0.000n 0 2.950n 0 3.050n {vdd} 3.450n {vdd} 3.550n 0 3.950n 0
+ 4.050n {vdd} 4.950n {vdd} 5.050n 0 5.950n 0 6.050n {vdd} 6.450n {vdd}
+ 6.550n 0 6.950n 0 7.050n {vdd} 8.450n {vdd} 8.550n 0 9.950n 0
+ 10.050n {vdd} 10.450n {vdd} 10.550n 0 19.450n 0 19.550n {vdd} 20.450n {vdd}
+ 20.550n 0 20.950n 0 21.050n {vdd} 21.450n {vdd} 21.550n 0 22.450n 0
+ 22.550n {vdd} 23.450n {vdd} 23.550n 0 24.450n 0 24.550n {vdd} 25.950n {vdd}
+ 26.050n 0 26.450n 0 26.550n {vdd} 26.950n {vdd} 27.050n 0 35.950n 0
+ 36.050n {vdd} 36.450n {vdd} 36.550n 0 36.950n 0 37.050n {vdd} 37.950n {vdd}
+ 38.050n 0 38.950n 0 39.050n {vdd} 39.450n {vdd} 39.550n 0 39.950n 0
+ 40.050n {vdd} 41.450n {vdd} 41.550n 0 42.950n 0 43.050n {vdd} 43.450n {vdd}
+ 43.550n 0 52.450n 0 52.550n {vdd} 53.450n {vdd} 53.550n 0 53.950n 0
+ 54.050n {vdd} 54.450n {vdd} 54.550n 0 55.450n 0 55.550n {vdd} 56.450n {vdd}
+ 56.550n 0 57.450n 0 57.550n {vdd} 58.950n {vdd} 59.050n 0 59.450n 0
+ 59.550n {vdd} 59.950n {vdd} 60.050n 0 63.000n 0)
vdn    dn_src   0   pwl(0.000n {vdd} 2.950n {vdd} 3.050n 0 3.450n 0 3.550n {vdd} 3.950n {vdd}
+ 4.050n 0 4.950n 0 5.050n {vdd} 5.950n {vdd} 6.050n 0 6.450n 0
+ 6.550n {vdd} 6.950n {vdd} 7.050n 0 8.450n 0 8.550n {vdd} 9.950n {vdd}
+ 10.050n 0 10.450n 0 10.550n {vdd} 19.450n {vdd} 19.550n 0 20.450n 0
+ 20.550n {vdd} 20.950n {vdd} 21.050n 0 21.450n 0 21.550n {vdd} 22.450n {vdd}
+ 22.550n 0 23.450n 0 23.550n {vdd} 24.450n {vdd} 24.550n 0 25.950n 0
+ 26.050n {vdd} 26.450n {vdd} 26.550n 0 26.950n 0 27.050n {vdd} 35.950n {vdd}
+ 36.050n 0 36.450n 0 36.550n {vdd} 36.950n {vdd} 37.050n 0 37.950n 0
+ 38.050n {vdd} 38.950n {vdd} 39.050n 0 39.450n 0 39.550n {vdd} 39.950n {vdd}
+ 40.050n 0 41.450n 0 41.550n {vdd} 42.950n {vdd} 43.050n 0 43.450n 0
+ 43.550n {vdd} 52.450n {vdd} 52.550n 0 53.450n 0 53.550n {vdd} 53.950n {vdd}
+ 54.050n 0 54.450n 0 54.550n {vdd} 55.450n {vdd} 55.550n 0 56.450n 0
+ 56.550n {vdd} 57.450n {vdd} 57.550n 0 58.950n 0 59.050n {vdd} 59.450n {vdd}
+ 59.550n 0 59.950n 0 60.050n {vdd} 63.000n {vdd})
rdp    dp_src   dq_d    {rdata}
rdn    dn_src   dq_db   {rdata}

* sampling clocks, 250 ps after the data edges, nine rising edges a burst
* The ninth edge pair is the 1.5 tCK postamble toggle. The toggling bursts
* add two preamble cycles ahead of the first data edge, so they make
* eleven rising edges and sample low data four times before bit 0.
vck    ck_src   0   pwl(0.000n 0 3.225n 0 3.275n {vdd} 3.725n {vdd} 3.775n 0 4.225n 0
+ 4.275n {vdd} 4.725n {vdd} 4.775n 0 5.225n 0 5.275n {vdd} 5.725n {vdd}
+ 5.775n 0 6.225n 0 6.275n {vdd} 6.725n {vdd} 6.775n 0 7.225n 0
+ 7.275n {vdd} 7.725n {vdd} 7.775n 0 8.225n 0 8.275n {vdd} 8.725n {vdd}
+ 8.775n 0 9.225n 0 9.275n {vdd} 9.725n {vdd} 9.775n 0 10.225n 0
+ 10.275n {vdd} 10.725n {vdd} 10.775n 0 11.225n 0 11.275n {vdd} 11.725n {vdd}
+ 11.775n 0 19.225n 0 19.275n {vdd} 19.725n {vdd} 19.775n 0 20.225n 0
+ 20.275n {vdd} 20.725n {vdd} 20.775n 0 21.225n 0 21.275n {vdd} 21.725n {vdd}
+ 21.775n 0 22.225n 0 22.275n {vdd} 22.725n {vdd} 22.775n 0 23.225n 0
+ 23.275n {vdd} 23.725n {vdd} 23.775n 0 24.225n 0 24.275n {vdd} 24.725n {vdd}
+ 24.775n 0 25.225n 0 25.275n {vdd} 25.725n {vdd} 25.775n 0 26.225n 0
+ 26.275n {vdd} 26.725n {vdd} 26.775n 0 27.225n 0 27.275n {vdd} 27.725n {vdd}
+ 27.775n 0 34.225n 0 34.275n {vdd} 34.725n {vdd} 34.775n 0 35.225n 0
+ 35.275n {vdd} 35.725n {vdd} 35.775n 0 36.225n 0 36.275n {vdd} 36.725n {vdd}
+ 36.775n 0 37.225n 0 37.275n {vdd} 37.725n {vdd} 37.775n 0 38.225n 0
+ 38.275n {vdd} 38.725n {vdd} 38.775n 0 39.225n 0 39.275n {vdd} 39.725n {vdd}
+ 39.775n 0 40.225n 0 40.275n {vdd} 40.725n {vdd} 40.775n 0 41.225n 0
+ 41.275n {vdd} 41.725n {vdd} 41.775n 0 42.225n 0 42.275n {vdd} 42.725n {vdd}
+ 42.775n 0 43.225n 0 43.275n {vdd} 43.725n {vdd} 43.775n 0 44.225n 0
+ 44.275n {vdd} 44.725n {vdd} 44.775n 0 50.225n 0 50.275n {vdd} 50.725n {vdd}
+ 50.775n 0 51.225n 0 51.275n {vdd} 51.725n {vdd} 51.775n 0 52.225n 0
+ 52.275n {vdd} 52.725n {vdd} 52.775n 0 53.225n 0 53.275n {vdd} 53.725n {vdd}
+ 53.775n 0 54.225n 0 54.275n {vdd} 54.725n {vdd} 54.775n 0 55.225n 0
+ 55.275n {vdd} 55.725n {vdd} 55.775n 0 56.225n 0 56.275n {vdd} 56.725n {vdd}
+ 56.775n 0 57.225n 0 57.275n {vdd} 57.725n {vdd} 57.775n 0 58.225n 0
+ 58.275n {vdd} 58.725n {vdd} 58.775n 0 59.225n 0 59.275n {vdd} 59.725n {vdd}
+ 59.775n 0 60.225n 0 60.275n {vdd} 60.725n {vdd} 60.775n 0 63.000n 0)
vckb   ckb_src  0   pwl(0.000n {vdd} 3.225n {vdd} 3.275n 0 3.725n 0 3.775n {vdd} 4.225n {vdd}
+ 4.275n 0 4.725n 0 4.775n {vdd} 5.225n {vdd} 5.275n 0 5.725n 0
+ 5.775n {vdd} 6.225n {vdd} 6.275n 0 6.725n 0 6.775n {vdd} 7.225n {vdd}
+ 7.275n 0 7.725n 0 7.775n {vdd} 8.225n {vdd} 8.275n 0 8.725n 0
+ 8.775n {vdd} 9.225n {vdd} 9.275n 0 9.725n 0 9.775n {vdd} 10.225n {vdd}
+ 10.275n 0 10.725n 0 10.775n {vdd} 11.225n {vdd} 11.275n 0 11.725n 0
+ 11.775n {vdd} 19.225n {vdd} 19.275n 0 19.725n 0 19.775n {vdd} 20.225n {vdd}
+ 20.275n 0 20.725n 0 20.775n {vdd} 21.225n {vdd} 21.275n 0 21.725n 0
+ 21.775n {vdd} 22.225n {vdd} 22.275n 0 22.725n 0 22.775n {vdd} 23.225n {vdd}
+ 23.275n 0 23.725n 0 23.775n {vdd} 24.225n {vdd} 24.275n 0 24.725n 0
+ 24.775n {vdd} 25.225n {vdd} 25.275n 0 25.725n 0 25.775n {vdd} 26.225n {vdd}
+ 26.275n 0 26.725n 0 26.775n {vdd} 27.225n {vdd} 27.275n 0 27.725n 0
+ 27.775n {vdd} 34.225n {vdd} 34.275n 0 34.725n 0 34.775n {vdd} 35.225n {vdd}
+ 35.275n 0 35.725n 0 35.775n {vdd} 36.225n {vdd} 36.275n 0 36.725n 0
+ 36.775n {vdd} 37.225n {vdd} 37.275n 0 37.725n 0 37.775n {vdd} 38.225n {vdd}
+ 38.275n 0 38.725n 0 38.775n {vdd} 39.225n {vdd} 39.275n 0 39.725n 0
+ 39.775n {vdd} 40.225n {vdd} 40.275n 0 40.725n 0 40.775n {vdd} 41.225n {vdd}
+ 41.275n 0 41.725n 0 41.775n {vdd} 42.225n {vdd} 42.275n 0 42.725n 0
+ 42.775n {vdd} 43.225n {vdd} 43.275n 0 43.725n 0 43.775n {vdd} 44.225n {vdd}
+ 44.275n 0 44.725n 0 44.775n {vdd} 50.225n {vdd} 50.275n 0 50.725n 0
+ 50.775n {vdd} 51.225n {vdd} 51.275n 0 51.725n 0 51.775n {vdd} 52.225n {vdd}
+ 52.275n 0 52.725n 0 52.775n {vdd} 53.225n {vdd} 53.275n 0 53.725n 0
+ 53.775n {vdd} 54.225n {vdd} 54.275n 0 54.725n 0 54.775n {vdd} 55.225n {vdd}
+ 55.275n 0 55.725n 0 55.775n {vdd} 56.225n {vdd} 56.275n 0 56.725n 0
+ 56.775n {vdd} 57.225n {vdd} 57.275n 0 57.725n 0 57.775n {vdd} 58.225n {vdd}
+ 58.275n 0 58.725n 0 58.775n {vdd} 59.225n {vdd} 59.275n 0 59.725n 0
+ 59.775n {vdd} 60.225n {vdd} 60.275n 0 60.725n 0 60.775n {vdd} 63.000n {vdd})
rck    ck_src   clk     {rclk}
rckb   ckb_src  clkb    {rclk}

* gate open around each burst, closed for 3.5 ns between the bursts of a
* mode and 4.5 ns across the mode change
* A toggling burst opens the gate 1.25 ns ahead of its first preamble edge.
vopen  open_src 0   pwl(0 0 0.95n 0 1.05n {vdd} 12.45n {vdd} 12.55n 0
+                       15.95n 0 16.05n {vdd} 28.45n {vdd} 28.55n 0
+                       32.95n 0 33.05n {vdd} 45.45n {vdd} 45.55n 0
+                       48.95n 0 49.05n {vdd} 61.45n {vdd} 61.55n 0)
ropen  open_src open    {ropen}

* preamble mode, toggling from 32 ns
* tgl changes 3.5 ns after the gate closes, once the divider's reset has
* asserted (2.8 ns at slow), as a mode register write between reads does.
vtgl   tgl      0   pwl(0 0 31.95n 0 32.05n {vdd})

* ------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------

xsr    dq_d dq_db clk   dq_qr dq_qrb  vdd_dq vss  slicer
xsf    dq_d dq_db clkb  dq_qf dq_qfb  vdd_dq vss  slicer
xdmx   dq_qr dq_qf clk clkb load q7 q6 q5 q4 q3 q2 q1 q0  vdd_dq vss  demux
xdiv   clk clkb open tgl load rck  vdd_dqs vss  divider

* ------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------

* slicer to demux wire
cwr    dq_qr    vss  5f
cwf    dq_qf    vss  5f
* seven more demux clock gates and the byte wire on load
cwload load     vss  80f
* logic clock input and wire on rck
cwrck  rck      vss  40f
* logic inputs on q
cwq7   q7  vss  5f
cwq6   q6  vss  5f
cwq5   q5  vss  5f
cwq4   q4  vss  5f
cwq3   q3  vss  5f
cwq2   q2  vss  5f
cwq1   q1  vss  5f
cwq0   q0  vss  5f

.option method=gear
.tran 5p 63n

.control
set num_threads=1
run

let half = v(vdd_dq)[0] / 2
let n = length(time)
let later = time[1,n-1]

* burst windows, static preamble in bursts 1 and 2, toggling in 3 and 4
let bounds = vector(5)
let bounds[1] = 14n
let bounds[2] = 30.75n
let bounds[3] = 47.25n
let bounds[4] = 63n

* expected words in time order, q0 is the lowest bit
let expected = vector(8)
let expected[0] = 77
let expected[1] = 71
let expected[2] = 150
let expected[3] = 185
let expected[4] = 77
let expected[5] = 71
let expected[6] = 150
let expected[7] = 185

* rising strobe edge of each burst's first load
let first_load = vector(4)
let first_load[0] = 5
let first_load[1] = 5
let first_load[2] = 7
let first_load[3] = 7

* rck edges, load pulses and words of each burst
* Every rck edge more or fewer than two counts as one word error.
let rck_high = v(rck) gt half
let rck_step = rck_high[1,n-1] - rck_high[0,n-2]
let load_high = v(load) gt half
let load_step = load_high[1,n-1] - load_high[0,n-2]
let rck_count = vector(4)
let load_count = vector(4)
let word_errors = 0
foreach burst 1 2 3 4
  let begin = bounds[$burst - 1]
  let inside = (later gt begin) * (later lt bounds[$burst])
  let rck_rises = (rck_step gt 0.5) * inside
  let load_rises = (load_step gt 0.5) * inside
  let edges = floor(mean(rck_rises) * length(rck_rises) + 0.5)
  let loads = floor(mean(load_rises) * length(load_rises) + 0.5)
  let rck_count[$burst - 1] = edges
  let load_count[$burst - 1] = loads
  echo "rck_edges_burst$burst = $&edges"
  echo "load_pulses_burst$burst = $&loads"
  let word_errors = word_errors + abs(edges - 2)
  foreach edge 1 2
    if edges ge $edge
      meas tran t_rck when v(rck)=$&half rise=$edge td=$&begin
      let word = 0
      let weight = 1
      foreach bit 0 1 2 3 4 5 6 7
        meas tran level find v(q$bit) at=$&t_rck
        let word = word + (level gt half) * weight
        let weight = weight * 2
      end
      let number = ($burst - 1) * 2 + $edge
      echo "word$&number = $&word"
      let word_errors = word_errors + (word ne expected[number - 1])
    end
  end
end
echo "word_errors = $&word_errors"

* load setup and hold at the loading edge, rck after the next falling edge
* Each mode prints the worst of its four loads. A mode whose bursts lack a
* load pulse or an rck edge prints no timing, since a later burst's edge
* would be measured in its place.
let setup = vector(8)
let hold = vector(8)
let delay = vector(8)
let complete = vector(2)
let complete[0] = 1
let complete[1] = 1
foreach burst 1 2 3 4
  let begin = bounds[$burst - 1]
  let mode = floor(($burst - 1) / 2)
  foreach edge 1 2
    if (load_count[$burst - 1] ge $edge) * (rck_count[$burst - 1] ge $edge)
      let number = ($burst - 1) * 2 + $edge - 1
      let strobe_edge = first_load[$burst - 1] + 4 * ($edge - 1)
      meas tran t_clk_rise when v(clk)=$&half rise=$&strobe_edge td=$&begin
      meas tran t_clk_fall when v(clk)=$&half fall=$&strobe_edge td=$&begin
      meas tran t_load_rise when v(load)=$&half rise=$edge td=$&begin
      meas tran t_load_fall when v(load)=$&half fall=$edge td=$&begin
      meas tran t_rck_rise when v(rck)=$&half rise=$edge td=$&begin
      let setup[number] = t_clk_rise - t_load_rise
      let hold[number] = t_load_fall - t_clk_rise
      let delay[number] = t_rck_rise - t_clk_fall
    else
      let complete[mode] = 0
    end
  end
end
if complete[0]
  let load_setup_static = vecmin(setup[0,3])
  let load_hold_static = vecmin(hold[0,3])
  let rck_delay_static = vecmax(delay[0,3])
  echo "load_setup_static = $&load_setup_static"
  echo "load_hold_static = $&load_hold_static"
  echo "rck_delay_static = $&rck_delay_static"
else
  echo "no load timing in the static mode, a burst lacks a load pulse or an rck edge"
end
if complete[1]
  let load_setup_toggle = vecmin(setup[4,7])
  let load_hold_toggle = vecmin(hold[4,7])
  let rck_delay_toggle = vecmax(delay[4,7])
  echo "load_setup_toggle = $&load_setup_toggle"
  echo "load_hold_toggle = $&load_hold_toggle"
  echo "rck_delay_toggle = $&rck_delay_toggle"
else
  echo "no load timing in the toggling mode, a burst lacks a load pulse or an rck edge"
end

* slicer pair and demux energy over the first burst, 16 bits
meas tran charge_dq integ i(vdq) from=3n to=11n
let energy_per_bit = -charge_dq * v(vdd_dq)[0] / 16
echo "energy_per_bit = $&energy_per_bit"
meas tran charge_div integ i(vdqs) from=3n to=11n
let divider_energy_per_bit = -charge_div * v(vdd_dqs)[0] / 16
echo "divider_energy_per_bit = $&divider_energy_per_bit"
.endc

.end
