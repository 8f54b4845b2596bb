divider and demux testbench: two BL16 bursts with postamble, R1 check
* ------------------------------------------------------------------------
* divider_demux.sp: word load and rck across two bursts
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

* data edges at 3 ns and 19 ns, bit 0 first
vdp    dp_src   0   pwl(0.000n 0 2.950n 0 3.050n {vdd} 3.450n {vdd} 3.550n 0 3.950n 0
+ 4.050n {vdd} 4.950n {vdd} 5.050n 0 5.950n 0 6.050n {vdd} 6.450n {vdd}
+ 6.550n 0 6.950n 0 7.050n {vdd} 8.450n {vdd} 8.550n 0 9.950n 0
+ 10.050n {vdd} 10.450n {vdd} 10.550n 0 19.450n 0 19.550n {vdd} 20.450n {vdd}
+ 20.550n 0 20.950n 0 21.050n {vdd} 21.450n {vdd} 21.550n 0 22.450n 0
+ 22.550n {vdd} 23.450n {vdd} 23.550n 0 24.450n 0 24.550n {vdd} 25.950n {vdd}
+ 26.050n 0 26.450n 0 26.550n {vdd} 26.950n {vdd} 27.050n 0 30.000n 0)
vdn    dn_src   0   pwl(0.000n {vdd} 2.950n {vdd} 3.050n 0 3.450n 0 3.550n {vdd} 3.950n {vdd}
+ 4.050n 0 4.950n 0 5.050n {vdd} 5.950n {vdd} 6.050n 0 6.450n 0
+ 6.550n {vdd} 6.950n {vdd} 7.050n 0 8.450n 0 8.550n {vdd} 9.950n {vdd}
+ 10.050n 0 10.450n 0 10.550n {vdd} 19.450n {vdd} 19.550n 0 20.450n 0
+ 20.550n {vdd} 20.950n {vdd} 21.050n 0 21.450n 0 21.550n {vdd} 22.450n {vdd}
+ 22.550n 0 23.450n 0 23.550n {vdd} 24.450n {vdd} 24.550n 0 25.950n 0
+ 26.050n {vdd} 26.450n {vdd} 26.550n 0 26.950n 0 27.050n {vdd} 30.000n {vdd})
rdp    dp_src   dq_d    {rdata}
rdn    dn_src   dq_db   {rdata}

* sampling clocks, 250 ps after the data edges, nine rising edges a burst
* The ninth edge pair is the 1.5 tCK postamble toggle.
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
+ 27.775n 0 30.000n 0)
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
+ 27.775n {vdd} 30.000n {vdd})
rck    ck_src   clk     {rclk}

* static preamble mode
vtgl   tgl      0   0
rckb   ckb_src  clkb    {rclk}

* gate open around each burst, closed for 3.5 ns between them
vopen  open_src 0   pwl(0 0 0.95n 0 1.05n {vdd} 12.45n {vdd} 12.55n 0
+                       15.95n 0 16.05n {vdd} 28.45n {vdd} 28.55n 0)
ropen  open_src open    {ropen}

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
.tran 5p 30n

.control
set num_threads=1
run

* rck rising edges, split between the bursts at 15 ns
let half = v(vdd_dq)[0] / 2
let above = v(rck) gt half
let n = length(above)
let step = above[1,n-1] - above[0,n-2]
let later = time[1,n-1]
let first = (step gt 0.5) * (later lt 15n)
let second = (step gt 0.5) * (later gt 15n)
let rck_edges_burst1 = mean(first) * length(first)
let rck_edges_burst2 = mean(second) * length(second)
echo "rck_edges_burst1 = $&rck_edges_burst1"
echo "rck_edges_burst2 = $&rck_edges_burst2"

* words at each rck rising edge, q0 is the lowest bit
let expected = vector(4)
let expected[0] = 77
let expected[1] = 71
let expected[2] = 150
let expected[3] = 185
let word_errors = 0
let index = 0
foreach edge 1 2 3 4
  meas tran t_rck when v(rck)=$&half rise=$edge
  let word = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7
    meas tran level find v(q$bit) at=$&t_rck
    let word = word + (level gt half) * weight
    let weight = weight * 2
  end
  echo "word$edge = $&word"
  let word_errors = word_errors + (word ne expected[index])
  let index = index + 1
end
echo "word_errors = $&word_errors"

* load setup to rising edge 5, rck after falling edge 5
meas tran t_clk_rise5 when v(clk)=$&half rise=5
meas tran t_clk_fall5 when v(clk)=$&half fall=5
meas tran t_load_rise when v(load)=$&half rise=1
meas tran t_load_fall when v(load)=$&half fall=1
meas tran t_rck_rise when v(rck)=$&half rise=1
let load_setup = t_clk_rise5 - t_load_rise
let load_hold = t_load_fall - t_clk_rise5
let rck_delay = t_rck_rise - t_clk_fall5
echo "load_setup = $&load_setup"
echo "load_hold = $&load_hold"
echo "rck_delay = $&rck_delay"

* slicer pair and demux energy over the first burst, 16 bits
meas tran charge_dq integ i(vdq) from=3n to=11n
let energy_per_bit = -charge_dq * v(vdd_dq)[0] / 16
echo "energy_per_bit = $&energy_per_bit"
meas tran charge_div integ i(vdqs) from=3n to=11n
let divider_energy_per_bit = -charge_div * v(vdd_dqs)[0] / 16
echo "divider_energy_per_bit = $&divider_energy_per_bit"
.endc

.end
