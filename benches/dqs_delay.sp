dqs_delay bench: starve and dcd codes with the gate ahead and the byte tree behind
* ------------------------------------------------------------------------
* dqs_delay.sp: strobe delay codes with gate, tree and byte load
* ------------------------------------------------------------------------

.option method=gear

* ------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------

vgate  vdd_gate  0 {vdd}
vdelay vdd_delay 0 {vdd}
vtree  vdd_tree  0 {vdd}
vload  vdd_load  0 {vdd}
vdiv   vdd_div   0 {vdd}

* ------------------------------------------------------------------------
* Strobe source
* ------------------------------------------------------------------------
* 1 GHz with 100 ps edges, buffered by kit inverters of the size of the
* rx_lc output stage.

vst    src_t 0 pulse({vdd} 0 1n 100p 100p 400p 1n)
vsc    src_c 0 pulse(0 {vdd} 1n 100p 100p 400p 1n)
xdtn   dqs_cm  src_t 0        0        sg13_lv_nmos w=1.0u l=0.13u ng=1
xdtp   dqs_cm  src_t vdd_load vdd_load sg13_lv_pmos w=2.0u l=0.13u ng=1
xdcn   dqs_cmb src_c 0        0        sg13_lv_nmos w=1.0u l=0.13u ng=1
xdcp   dqs_cmb src_c vdd_load vdd_load sg13_lv_pmos w=2.0u l=0.13u ng=1

* ------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------
* Starve steps 0 to 15 in 3 ns segments from 2 ns, then dcd steps 0 to 7
* at starve 8. Each code changes while clk is high.

vgate_en gate_en_src 0 pwl(0 0 0.3n 0 0.35n {vdd})
rgate_en gate_en_src gate_en 1k
vstarve3 starve3 0 pwl(0 0 26.30n 0 26.35n {vdd})
vstarve2 starve2 0 pwl(0 0 14.30n 0 14.35n {vdd} 26.30n {vdd} 26.35n 0 38.30n 0 38.35n {vdd} 50.30n {vdd} 50.35n 0)
vstarve1 starve1 0 pwl(0 0 8.30n 0 8.35n {vdd} 14.30n {vdd} 14.35n 0 20.30n 0 20.35n {vdd} 26.30n {vdd} 26.35n 0 32.30n 0 32.35n {vdd} 38.30n {vdd} 38.35n 0 44.30n 0 44.35n {vdd} 50.30n {vdd} 50.35n 0)
vstarve0 starve0 0 pwl(0 0 5.30n 0 5.35n {vdd} 8.30n {vdd} 8.35n 0 11.30n 0 11.35n {vdd} 14.30n {vdd} 14.35n 0 17.30n 0 17.35n {vdd} 20.30n {vdd} 20.35n 0 23.30n 0 23.35n {vdd} 26.30n {vdd} 26.35n 0 29.30n 0 29.35n {vdd} 32.30n {vdd} 32.35n 0 35.30n 0 35.35n {vdd} 38.30n {vdd} 38.35n 0 41.30n 0 41.35n {vdd} 44.30n {vdd} 44.35n 0 47.30n 0 47.35n {vdd} 50.30n {vdd} 50.35n 0)
vdcd2    dcd2    0 pwl(0 0 62.30n 0 62.35n {vdd})
vdcd1    dcd1    0 pwl(0 0 56.30n 0 56.35n {vdd} 62.30n {vdd} 62.35n 0 68.30n 0 68.35n {vdd})
vdcd0    dcd0    0 pwl(0 0 53.30n 0 53.35n {vdd} 56.30n {vdd} 56.35n 0 59.30n 0 59.35n {vdd} 62.30n {vdd} 62.35n 0 65.30n 0 65.35n {vdd} 68.30n {vdd} 68.35n 0 71.30n 0 71.35n {vdd})

* ------------------------------------------------------------------------
* Strobe path
* ------------------------------------------------------------------------

xgate  dqs_cm dqs_cmb gate_en dqs_g dqs_gb dqs_open vdd_gate 0 dqs_gate
xdelay dqs_g dqs_gb starve3 starve2 starve1 starve0 dcd2 dcd1 dcd0 dqs_dl dqs_dlb dl_ibias vdd_delay 0 dqs_delay
xtree  dqs_dl dqs_dlb clk clkb vdd_tree 0 dqs_tree
vbias  vdd_bias 0 {vdd}
vpd    pd_src 0 0
rpd    pd_src pd 1k
xbias  ib_pre_dq ib_lc_dq ib_pre_dqs ib_lc_dqs dl_ibias pd vdd_bias 0 bias

* ------------------------------------------------------------------------
* Byte load
* ------------------------------------------------------------------------
* Every bit of the byte loads the spine as in the lane: its slicer pair and
* its demux clock stage (bit_clock_load in circuits/lane.sp).

xbit1 clk clkb word_load vdd_load 0 bit_clock_load
xbit2 clk clkb word_load vdd_load 0 bit_clock_load
xbit3 clk clkb word_load vdd_load 0 bit_clock_load
xbit4 clk clkb word_load vdd_load 0 bit_clock_load
xbit5 clk clkb word_load vdd_load 0 bit_clock_load
xbit6 clk clkb word_load vdd_load 0 bit_clock_load
xbit7 clk clkb word_load vdd_load 0 bit_clock_load
xbit8 clk clkb word_load vdd_load 0 bit_clock_load
xdiv   clk clkb dqs_open word_load rck vdd_div 0 divider

* ------------------------------------------------------------------------
* Delay at each starve code
* ------------------------------------------------------------------------
* Edges are counted from the start so that a delay above one period is
* still paired with its own input edge. Each code is read on the first
* edge pair after it settles, at 1.05 ns into its segment.

.meas tran gr0  when v(dqs_g)='vdd/2'  rise=3 td=0.5n
.meas tran dr0  when v(dqs_dl)='vdd/2' rise=3 td=0.5n
.meas tran gf0  when v(dqs_g)='vdd/2'  fall=3 td=0.5n
.meas tran df0  when v(dqs_dl)='vdd/2' fall=3 td=0.5n
.meas tran delay_code0 param='(dr0-gr0+df0-gf0)*0.5e12'
.meas tran gr1  when v(dqs_g)='vdd/2'  rise=6 td=0.5n
.meas tran dr1  when v(dqs_dl)='vdd/2' rise=6 td=0.5n
.meas tran gf1  when v(dqs_g)='vdd/2'  fall=6 td=0.5n
.meas tran df1  when v(dqs_dl)='vdd/2' fall=6 td=0.5n
.meas tran delay_code1 param='(dr1-gr1+df1-gf1)*0.5e12'
.meas tran gr2  when v(dqs_g)='vdd/2'  rise=9 td=0.5n
.meas tran dr2  when v(dqs_dl)='vdd/2' rise=9 td=0.5n
.meas tran gf2  when v(dqs_g)='vdd/2'  fall=9 td=0.5n
.meas tran df2  when v(dqs_dl)='vdd/2' fall=9 td=0.5n
.meas tran delay_code2 param='(dr2-gr2+df2-gf2)*0.5e12'
.meas tran gr3  when v(dqs_g)='vdd/2'  rise=12 td=0.5n
.meas tran dr3  when v(dqs_dl)='vdd/2' rise=12 td=0.5n
.meas tran gf3  when v(dqs_g)='vdd/2'  fall=12 td=0.5n
.meas tran df3  when v(dqs_dl)='vdd/2' fall=12 td=0.5n
.meas tran delay_code3 param='(dr3-gr3+df3-gf3)*0.5e12'
.meas tran gr4  when v(dqs_g)='vdd/2'  rise=15 td=0.5n
.meas tran dr4  when v(dqs_dl)='vdd/2' rise=15 td=0.5n
.meas tran gf4  when v(dqs_g)='vdd/2'  fall=15 td=0.5n
.meas tran df4  when v(dqs_dl)='vdd/2' fall=15 td=0.5n
.meas tran delay_code4 param='(dr4-gr4+df4-gf4)*0.5e12'
.meas tran gr5  when v(dqs_g)='vdd/2'  rise=18 td=0.5n
.meas tran dr5  when v(dqs_dl)='vdd/2' rise=18 td=0.5n
.meas tran gf5  when v(dqs_g)='vdd/2'  fall=18 td=0.5n
.meas tran df5  when v(dqs_dl)='vdd/2' fall=18 td=0.5n
.meas tran delay_code5 param='(dr5-gr5+df5-gf5)*0.5e12'
.meas tran gr6  when v(dqs_g)='vdd/2'  rise=21 td=0.5n
.meas tran dr6  when v(dqs_dl)='vdd/2' rise=21 td=0.5n
.meas tran gf6  when v(dqs_g)='vdd/2'  fall=21 td=0.5n
.meas tran df6  when v(dqs_dl)='vdd/2' fall=21 td=0.5n
.meas tran delay_code6 param='(dr6-gr6+df6-gf6)*0.5e12'
.meas tran gr7  when v(dqs_g)='vdd/2'  rise=24 td=0.5n
.meas tran dr7  when v(dqs_dl)='vdd/2' rise=24 td=0.5n
.meas tran gf7  when v(dqs_g)='vdd/2'  fall=24 td=0.5n
.meas tran df7  when v(dqs_dl)='vdd/2' fall=24 td=0.5n
.meas tran delay_code7 param='(dr7-gr7+df7-gf7)*0.5e12'
.meas tran gr8  when v(dqs_g)='vdd/2'  rise=27 td=0.5n
.meas tran dr8  when v(dqs_dl)='vdd/2' rise=27 td=0.5n
.meas tran gf8  when v(dqs_g)='vdd/2'  fall=27 td=0.5n
.meas tran df8  when v(dqs_dl)='vdd/2' fall=27 td=0.5n
.meas tran delay_code8 param='(dr8-gr8+df8-gf8)*0.5e12'
.meas tran gr9  when v(dqs_g)='vdd/2'  rise=30 td=0.5n
.meas tran dr9  when v(dqs_dl)='vdd/2' rise=30 td=0.5n
.meas tran gf9  when v(dqs_g)='vdd/2'  fall=30 td=0.5n
.meas tran df9  when v(dqs_dl)='vdd/2' fall=30 td=0.5n
.meas tran delay_code9 param='(dr9-gr9+df9-gf9)*0.5e12'
.meas tran gr10 when v(dqs_g)='vdd/2'  rise=33 td=0.5n
.meas tran dr10 when v(dqs_dl)='vdd/2' rise=33 td=0.5n
.meas tran gf10 when v(dqs_g)='vdd/2'  fall=33 td=0.5n
.meas tran df10 when v(dqs_dl)='vdd/2' fall=33 td=0.5n
.meas tran delay_code10 param='(dr10-gr10+df10-gf10)*0.5e12'
.meas tran gr11 when v(dqs_g)='vdd/2'  rise=36 td=0.5n
.meas tran dr11 when v(dqs_dl)='vdd/2' rise=36 td=0.5n
.meas tran gf11 when v(dqs_g)='vdd/2'  fall=36 td=0.5n
.meas tran df11 when v(dqs_dl)='vdd/2' fall=36 td=0.5n
.meas tran delay_code11 param='(dr11-gr11+df11-gf11)*0.5e12'
.meas tran gr12 when v(dqs_g)='vdd/2'  rise=39 td=0.5n
.meas tran dr12 when v(dqs_dl)='vdd/2' rise=39 td=0.5n
.meas tran gf12 when v(dqs_g)='vdd/2'  fall=39 td=0.5n
.meas tran df12 when v(dqs_dl)='vdd/2' fall=39 td=0.5n
.meas tran delay_code12 param='(dr12-gr12+df12-gf12)*0.5e12'
.meas tran gr13 when v(dqs_g)='vdd/2'  rise=42 td=0.5n
.meas tran dr13 when v(dqs_dl)='vdd/2' rise=42 td=0.5n
.meas tran gf13 when v(dqs_g)='vdd/2'  fall=42 td=0.5n
.meas tran df13 when v(dqs_dl)='vdd/2' fall=42 td=0.5n
.meas tran delay_code13 param='(dr13-gr13+df13-gf13)*0.5e12'
.meas tran gr14 when v(dqs_g)='vdd/2'  rise=45 td=0.5n
.meas tran dr14 when v(dqs_dl)='vdd/2' rise=45 td=0.5n
.meas tran gf14 when v(dqs_g)='vdd/2'  fall=45 td=0.5n
.meas tran df14 when v(dqs_dl)='vdd/2' fall=45 td=0.5n
.meas tran delay_code14 param='(dr14-gr14+df14-gf14)*0.5e12'
.meas tran gr15 when v(dqs_g)='vdd/2'  rise=48 td=0.5n
.meas tran dr15 when v(dqs_dl)='vdd/2' rise=48 td=0.5n
.meas tran gf15 when v(dqs_g)='vdd/2'  fall=48 td=0.5n
.meas tran df15 when v(dqs_dl)='vdd/2' fall=48 td=0.5n
.meas tran delay_code15 param='(dr15-gr15+df15-gf15)*0.5e12'

.meas tran step1  param='delay_code1-delay_code0'
.meas tran step2  param='delay_code2-delay_code1'
.meas tran step3  param='delay_code3-delay_code2'
.meas tran step4  param='delay_code4-delay_code3'
.meas tran step5  param='delay_code5-delay_code4'
.meas tran step6  param='delay_code6-delay_code5'
.meas tran step7  param='delay_code7-delay_code6'
.meas tran step8  param='delay_code8-delay_code7'
.meas tran step9  param='delay_code9-delay_code8'
.meas tran step10 param='delay_code10-delay_code9'
.meas tran step11 param='delay_code11-delay_code10'
.meas tran step12 param='delay_code12-delay_code11'
.meas tran step13 param='delay_code13-delay_code12'
.meas tran step14 param='delay_code14-delay_code13'
.meas tran step15 param='delay_code15-delay_code14'
.meas tran step_max_ps param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(step1,step2),step3),step4),step5),step6),step7),step8),step9),step10),step11),step12),step13),step14),step15)'
.meas tran step_min_ps param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(step1,step2),step3),step4),step5),step6),step7),step8),step9),step10),step11),step12),step13),step14),step15)'
.meas tran range_ps    param='delay_code15-delay_code0'

* ------------------------------------------------------------------------
* High time at the tree output, starve 8
* ------------------------------------------------------------------------

.meas tran cr0 when v(clk)='vdd/2' rise=51 td=0.5n
.meas tran cf0 when v(clk)='vdd/2' fall=51 td=0.5n
.meas tran high_dcd0 param='(cf0-cr0)*1e12'
.meas tran cr1 when v(clk)='vdd/2' rise=54 td=0.5n
.meas tran cf1 when v(clk)='vdd/2' fall=54 td=0.5n
.meas tran high_dcd1 param='(cf1-cr1)*1e12'
.meas tran cr2 when v(clk)='vdd/2' rise=57 td=0.5n
.meas tran cf2 when v(clk)='vdd/2' fall=57 td=0.5n
.meas tran high_dcd2 param='(cf2-cr2)*1e12'
.meas tran cr3 when v(clk)='vdd/2' rise=60 td=0.5n
.meas tran cf3 when v(clk)='vdd/2' fall=60 td=0.5n
.meas tran high_dcd3 param='(cf3-cr3)*1e12'
.meas tran cr4 when v(clk)='vdd/2' rise=63 td=0.5n
.meas tran cf4 when v(clk)='vdd/2' fall=63 td=0.5n
.meas tran high_dcd4 param='(cf4-cr4)*1e12'
.meas tran cr5 when v(clk)='vdd/2' rise=66 td=0.5n
.meas tran cf5 when v(clk)='vdd/2' fall=66 td=0.5n
.meas tran high_dcd5 param='(cf5-cr5)*1e12'
.meas tran cr6 when v(clk)='vdd/2' rise=69 td=0.5n
.meas tran cf6 when v(clk)='vdd/2' fall=69 td=0.5n
.meas tran high_dcd6 param='(cf6-cr6)*1e12'
.meas tran cr7 when v(clk)='vdd/2' rise=72 td=0.5n
.meas tran cf7 when v(clk)='vdd/2' fall=72 td=0.5n
.meas tran high_dcd7 param='(cf7-cr7)*1e12'

* ------------------------------------------------------------------------
* Gate and tree delays, supply current at starve 8
* ------------------------------------------------------------------------

.meas tran gate_in_r   when v(dqs_cm)='vdd/2' rise=27 td=0.5n
.meas tran gate_in_f   when v(dqs_cm)='vdd/2' fall=27 td=0.5n
.meas tran gate_ps     param='(gr8-gate_in_r+gf8-gate_in_f)*0.5e12'
.meas tran tree_out_r  when v(clk)='vdd/2' rise=27 td=0.5n
.meas tran tree_out_f  when v(clk)='vdd/2' fall=27 td=0.5n
.meas tran tree_ps     param='(tree_out_r-dr8+tree_out_f-df8)*0.5e12'
.meas tran tree_bar_r  when v(clkb)='vdd/2' rise=27 td=0.5n
.meas tran skew_ps     param='(tree_bar_r-tree_out_f)*1e12'
.meas tran igate  avg i(vgate)  from=28n to=30n
.meas tran idelay avg i(vdelay) from=28n to=30n
.meas tran itree  avg i(vtree)  from=28n to=30n
.meas tran gate_ma  param='-igate*1e3'
.meas tran delay_ma param='-idelay*1e3'
.meas tran tree_ma  param='-itree*1e3'
.meas tran path_ma  param='-(igate+idelay+itree)*1e3'

.tran 2p 74n

.control
set num_threads=1
.endc

.end
