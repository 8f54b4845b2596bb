deskew: delay against code at all 64 codes, both edges
* ------------------------------------------------------------------------
* deskew.sp: deskew delay, step, range and edge skew over all codes
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------

.param slot=4n

* step setting, 0 to 3
.param setting=3

vdd   vdd   0 {vdd}
vdrv  vdrv  0 {vdd}
vss   vss   0 0

* ------------------------------------------------------------------------
* Data source
* ------------------------------------------------------------------------

* One pulse a code slot, 800 ps wide. The first edges after a code
* change are the ones measured, since an open unit's plate already rests
* at its idle level. The pulse starts 500 ps after the change, once the
* decoder lines have settled; at 300 ps the first rise after the change
* from code 63 to 0 came 5.5 ps late at slow. The slot leaves about
* 490 ps after the latest output edge (setting 3, code 63 at slow) before
* the next change.
vdata  dat  0 pulse(0 {vdd} 0.5n 100p 100p 0.7n {slot})
vdatab datb 0 pulse({vdd} 0 0.5n 100p 100p 0.7n {slot})

* rx_lc output stand-in, kit inverters
xndr1 in   datb vss  vss  sg13_lv_nmos w=1u l=0.13u
xpdr1 in   datb vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xndr2 inb  dat  vss  vss  sg13_lv_nmos w=1u l=0.13u
xpdr2 inb  dat  vdrv vdrv sg13_lv_pmos w=2u l=0.13u

* ------------------------------------------------------------------------
* Code counter
* ------------------------------------------------------------------------

vc0 code0 0 pulse(0 {vdd} {1*slot-50p}  100p 100p {1*slot-100p}  {2*slot})
vc1 code1 0 pulse(0 {vdd} {2*slot-50p}  100p 100p {2*slot-100p}  {4*slot})
vc2 code2 0 pulse(0 {vdd} {4*slot-50p}  100p 100p {4*slot-100p}  {8*slot})
vc3 code3 0 pulse(0 {vdd} {8*slot-50p}  100p 100p {8*slot-100p}  {16*slot})
vc4 code4 0 pulse(0 {vdd} {16*slot-50p} 100p 100p {16*slot-100p} {32*slot})
vc5 code5 0 pulse(0 {vdd} {32*slot-50p} 100p 100p {32*slot-100p} {64*slot})

* ------------------------------------------------------------------------
* Step setting
* ------------------------------------------------------------------------

vstep1 step1 0 {vdd*floor(setting/2)}
vstep0 step0 0 {vdd*(setting-2*floor(setting/2))}

* ------------------------------------------------------------------------
* Device under test and load
* ------------------------------------------------------------------------

xdut in inb code5 code4 code3 code2 code1 code0 step1 step0 out outb vdd vss deskew

* Slicer pair with its wire. The clocks are held, so one slicer
* evaluates and the other precharges, and no kickback lands on a
* measured edge.
vslc    vslc  0 {vdd}
vclk    clk   0 {vdd}
vclkb   clkb  0 0
xslice_r out outb clk  q_r q_rb vslc vss slicer
xslice_f out outb clkb q_f q_fb vslc vss slicer
cw_out  out   vss 4f
cw_outb outb  vss 4f

bdin  din  0 v=v(in)-v(inb)
bdout dout 0 v=v(out)-v(outb)

* KLU gave the same delays to the last printed digit at 5% less CPU time
.options method=trap klu trtol=1

* ------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------

* Trapezoidal integration at trtol=1 and a 7 ps largest step. At slow a
* 10 ps step left the code 0 delay 1.07 ps long against a 5 ps step at
* reltol=1e-4, and 7 ps left it 0.36 ps long. A 12 ps limit at the
* default truncation stopped with a time step too small at the change
* from code 30 to 31 at slow and fast.
.control
set num_threads=1
tran 2p 256n 0 7p
let slot = 4e-9
let codes = 64
let rise_ps = vector(codes)
let fall_ps = vector(codes)
let failures = 0
let k = 0

* Slot k holds crossing k+1 of each kind at both ends of the chain. At
* slow the chain holds more than one edge, so pairing by time would not
* do. The delay comes from trig and targ, because a measured time keeps
* only seven digits (0.1 ps late in the run).
while k < codes
  let number = k + 1
  let t_in = -1
  let t_out = -1
  let delay = -1
  meas tran t_in when v(din)=0 rise=$&number
  meas tran t_out when v(dout)=0 rise=$&number
  meas tran delay trig v(din) val=0 rise=$&number targ v(dout) val=0 rise=$&number
  if t_in < k*slot | t_in > k*slot + 1e-9 | t_out < t_in | t_out > (k + 1)*slot - 100e-12 | abs(t_out - t_in - delay) > 1e-12
    let failures = failures + 1
  end
  let rise_ps[k] = delay*1e12
  let t_in = -1
  let t_out = -1
  let delay = -1
  meas tran t_in when v(din)=0 fall=$&number
  meas tran t_out when v(dout)=0 fall=$&number
  meas tran delay trig v(din) val=0 fall=$&number targ v(dout) val=0 fall=$&number
  if t_in < k*slot + 1e-9 | t_in > k*slot + 2e-9 | t_out < t_in | t_out > (k + 1)*slot - 100e-12 | abs(t_out - t_in - delay) > 1e-12
    let failures = failures + 1
  end
  let fall_ps[k] = delay*1e12
  let k = k + 1
end

* steps, range, DNL and rise minus fall
let step_rise = rise_ps[1,63] - rise_ps[0,62]
let step_fall = fall_ps[1,63] - fall_ps[0,62]
let step_max = max(vecmax(step_rise), vecmax(step_fall))
let step_min = min(vecmin(step_rise), vecmin(step_fall))
let range_rise = rise_ps[63] - rise_ps[0]
let range_fall = fall_ps[63] - fall_ps[0]
let range = min(range_rise, range_fall)
let dnl_rise = abs(step_rise/(range_rise/63) - 1)
let dnl_fall = abs(step_fall/(range_fall/63) - 1)
let dnl_max = max(vecmax(dnl_rise), vecmax(dnl_fall))
let skew_ps = rise_ps - fall_ps
let rise_fall_max = vecmax(abs(skew_ps))

let k = 0
while k < codes
  let rise_k = rise_ps[k]
  let fall_k = fall_ps[k]
  let skew_k = skew_ps[k]
  echo "code $&k rise $&rise_k fall $&fall_k rise_fall $&skew_k"
  let k = k + 1
end
let delay0_rise = rise_ps[0]
let delay0_fall = fall_ps[0]
let delay63_rise = rise_ps[63]
let delay63_fall = fall_ps[63]
let delay32_rise = rise_ps[32]
let delay32_fall = fall_ps[32]
echo "delay0_rise_ps = $&delay0_rise"
echo "delay0_fall_ps = $&delay0_fall"
echo "delay32_rise_ps = $&delay32_rise"
echo "delay32_fall_ps = $&delay32_fall"
echo "delay63_rise_ps = $&delay63_rise"
echo "delay63_fall_ps = $&delay63_fall"
echo "range_rise_ps = $&range_rise"
echo "range_fall_ps = $&range_fall"
echo "step_max_ps = $&step_max"
echo "range_ps = $&range"
echo "step_min_ps = $&step_min"
echo "dnl_max_lsb = $&dnl_max"
echo "rise_fall_max_ps = $&rise_fall_max"
echo "measure_failures = $&failures"
if failures > 0
  echo "Error: deskew measure failed on $&failures edges"
end
.endc
.end
