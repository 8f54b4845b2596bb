dqs_delay bench: starve and dcd codes with the gate ahead, the byte tree behind and deskew 32 beside
* ------------------------------------------------------------------------
* dqs_delay.sp: strobe delay codes, byte load and data-path match
* ------------------------------------------------------------------------

.option method=gear

* ------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------

* The supplies ramp over 5 ns as in the lane, and the bias settles for
* 30 ns before the first strobe edge. Started from the operating point,
* the divider's rppd drove it to NaN at slow_cold.
vgate  vdd_gate  0 pwl(0 0 5n {vdd})
vdelay vdd_delay 0 pwl(0 0 5n {vdd})
vtree  vdd_tree  0 pwl(0 0 5n {vdd})
vload  vdd_load  0 pwl(0 0 5n {vdd})
vdiv   vdd_div   0 pwl(0 0 5n {vdd})
vdata  vdd_data  0 pwl(0 0 5n {vdd})
vbias  vdd_bias  0 pwl(0 0 5n {vdd})

* ------------------------------------------------------------------------
* Strobe and data source
* ------------------------------------------------------------------------
* 1 GHz with 100 ps edges, buffered by kit inverters of the size of the
* rx_lc output stage. The data path gets its own copy of the same edges.

vst    src_t 0 pulse({vdd} 0 31n 100p 100p 400p 1n)
vsc    src_c 0 pulse(0 {vdd} 31n 100p 100p 400p 1n)
xdtn   dqs_cm  src_t 0        0        sg13_lv_nmos w=1.0u l=0.13u ng=1
xdtp   dqs_cm  src_t vdd_load vdd_load sg13_lv_pmos w=2.0u l=0.13u ng=1
xdcn   dqs_cmb src_c 0        0        sg13_lv_nmos w=1.0u l=0.13u ng=1
xdcp   dqs_cmb src_c vdd_load vdd_load sg13_lv_pmos w=2.0u l=0.13u ng=1
xqtn   dq_cm   src_t 0        0        sg13_lv_nmos w=1.0u l=0.13u ng=1
xqtp   dq_cm   src_t vdd_load vdd_load sg13_lv_pmos w=2.0u l=0.13u ng=1
xqcn   dq_cmb  src_c 0        0        sg13_lv_nmos w=1.0u l=0.13u ng=1
xqcp   dq_cmb  src_c vdd_load vdd_load sg13_lv_pmos w=2.0u l=0.13u ng=1

* ------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------
* Starve steps 0 to 15 in 4 ns segments from 2 ns, then dcd steps 0 to 7
* at starve 8 in 3 ns segments from 66 ns, both counted from the end of
* eight strobe cycles that let the starve bias recover from the kick of
* the first edges (td). Each code changes 0.1 ns before its segment, and
* the edge pair launched 1.1 ns into the segment leaves the line before
* the next change even at starve 15 and slow_cold.

vgate_en gate_en_src 0 pwl(0 0 0.3n 0 0.35n {vdd}) td=30n
rgate_en gate_en_src gate_en 1k
vstarve3 starve3 0 pwl(0.00n 0 33.90n 0 33.95n {vdd}) td=38n
vstarve2 starve2 0 pwl(0.00n 0 17.90n 0 17.95n {vdd} 33.90n {vdd} 33.95n 0 49.90n 0 49.95n {vdd} 65.90n {vdd} 65.95n 0) td=38n
vstarve1 starve1 0 pwl(0.00n 0 9.90n 0 9.95n {vdd} 17.90n {vdd} 17.95n 0 25.90n 0 25.95n {vdd} 33.90n {vdd} 33.95n 0 41.90n 0 41.95n {vdd} 49.90n {vdd} 49.95n 0 57.90n 0 57.95n {vdd} 65.90n {vdd} 65.95n 0) td=38n
vstarve0 starve0 0 pwl(0.00n 0 5.90n 0 5.95n {vdd} 9.90n {vdd} 9.95n 0 13.90n 0 13.95n {vdd} 17.90n {vdd} 17.95n 0 21.90n 0 21.95n {vdd} 25.90n {vdd} 25.95n 0 29.90n 0 29.95n {vdd} 33.90n {vdd} 33.95n 0 37.90n 0 37.95n {vdd} 41.90n {vdd} 41.95n 0 45.90n 0 45.95n {vdd} 49.90n {vdd} 49.95n 0 53.90n 0 53.95n {vdd} 57.90n {vdd} 57.95n 0 61.90n 0 61.95n {vdd} 65.90n {vdd} 65.95n 0) td=38n
vdcd2    dcd2    0 pwl(0.00n {vdd} 65.90n {vdd} 65.95n 0 77.90n 0 77.95n {vdd}) td=38n
vdcd1    dcd1    0 pwl(0.00n 0 71.90n 0 71.95n {vdd} 77.90n {vdd} 77.95n 0 83.90n 0 83.95n {vdd}) td=38n
vdcd0    dcd0    0 pwl(0.00n 0 68.90n 0 68.95n {vdd} 71.90n {vdd} 71.95n 0 74.90n 0 74.95n {vdd} 77.90n {vdd} 77.95n 0 80.90n 0 80.95n {vdd} 83.90n {vdd} 83.95n 0 86.90n 0 86.95n {vdd}) td=38n
vcode_hi code_hi 0 {vdd}
rcode5   code_hi code5 1k
rcode0   0 code0 1k
rcode1   0 code1 1k
rcode2   0 code2 1k
rcode3   0 code3 1k
rcode4   0 code4 1k
.param setting=3
vstep1   step1 0 {vdd*floor(setting/2)}
vstep0   step0 0 {vdd*(setting-2*floor(setting/2))}

* ------------------------------------------------------------------------
* Strobe path
* ------------------------------------------------------------------------

xgate  dqs_cm dqs_cmb gate_en dqs_g dqs_gb dqs_open vdd_gate 0 dqs_gate
xdelay dqs_g dqs_gb starve3 starve2 starve1 starve0 dcd2 dcd1 dcd0 dqs_dl dqs_dlb dl_ibias vdd_delay 0 dqs_delay
xtree  dqs_dl dqs_dlb clk clkb vdd_tree 0 dqs_tree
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
xdiv   clk clkb dqs_open 0 word_load rck vdd_div 0 divider
cw_clk  clk  0 60f  $ spine across the byte, as cw_clk in the lane
cw_clkb clkb 0 60f  $ as cw_clkb in the lane

* ------------------------------------------------------------------------
* Data path at deskew 32
* ------------------------------------------------------------------------
* The deskew at its middle code with its slicer pair, as in deskew.sp, so
* strobe minus data is read from one run at each corner.

xdeskew dq_cm dq_cmb code5 code4 code3 code2 code1 code0 step1 step0 dq_d dq_db vdd_data 0 deskew
vslc    vdd_slc 0 {vdd}
vsclk   sclk    0 {vdd}
xslice_r dq_d dq_db sclk  q_r q_rb vdd_slc 0 slicer
xslice_f dq_d dq_db 0     q_f q_fb vdd_slc 0 slicer
cw_dq_d  dq_d  0 4f  $ 20 um to the slicer pair, as in the lane
cw_dq_db dq_db 0 4f  $ as cw_dq_d

* ------------------------------------------------------------------------
* Delay at each starve code
* ------------------------------------------------------------------------
* Edges are counted from the first one, so that a delay above one period
* is still paired with its own input edge. Code c is read on rising and
* falling edge 11 + 4c of the gate output, after eight warm-up cycles.

.meas tran gr0  when v(dqs_g)='vdd/2'  rise=11 td=30n
.meas tran dr0  when v(dqs_dl)='vdd/2' rise=11 td=30n
.meas tran gf0  when v(dqs_g)='vdd/2'  fall=11 td=30n
.meas tran df0  when v(dqs_dl)='vdd/2' fall=11 td=30n
.meas tran delay_rise_code0 param='(dr0-gr0)*1e12'
.meas tran delay_fall_code0 param='(df0-gf0)*1e12'
.meas tran delay_code0 param='(delay_rise_code0+delay_fall_code0)/2'
.meas tran gr1  when v(dqs_g)='vdd/2'  rise=15 td=30n
.meas tran dr1  when v(dqs_dl)='vdd/2' rise=15 td=30n
.meas tran gf1  when v(dqs_g)='vdd/2'  fall=15 td=30n
.meas tran df1  when v(dqs_dl)='vdd/2' fall=15 td=30n
.meas tran delay_rise_code1 param='(dr1-gr1)*1e12'
.meas tran delay_fall_code1 param='(df1-gf1)*1e12'
.meas tran delay_code1 param='(delay_rise_code1+delay_fall_code1)/2'
.meas tran gr2  when v(dqs_g)='vdd/2'  rise=19 td=30n
.meas tran dr2  when v(dqs_dl)='vdd/2' rise=19 td=30n
.meas tran gf2  when v(dqs_g)='vdd/2'  fall=19 td=30n
.meas tran df2  when v(dqs_dl)='vdd/2' fall=19 td=30n
.meas tran delay_rise_code2 param='(dr2-gr2)*1e12'
.meas tran delay_fall_code2 param='(df2-gf2)*1e12'
.meas tran delay_code2 param='(delay_rise_code2+delay_fall_code2)/2'
.meas tran gr3  when v(dqs_g)='vdd/2'  rise=23 td=30n
.meas tran dr3  when v(dqs_dl)='vdd/2' rise=23 td=30n
.meas tran gf3  when v(dqs_g)='vdd/2'  fall=23 td=30n
.meas tran df3  when v(dqs_dl)='vdd/2' fall=23 td=30n
.meas tran delay_rise_code3 param='(dr3-gr3)*1e12'
.meas tran delay_fall_code3 param='(df3-gf3)*1e12'
.meas tran delay_code3 param='(delay_rise_code3+delay_fall_code3)/2'
.meas tran gr4  when v(dqs_g)='vdd/2'  rise=27 td=30n
.meas tran dr4  when v(dqs_dl)='vdd/2' rise=27 td=30n
.meas tran gf4  when v(dqs_g)='vdd/2'  fall=27 td=30n
.meas tran df4  when v(dqs_dl)='vdd/2' fall=27 td=30n
.meas tran delay_rise_code4 param='(dr4-gr4)*1e12'
.meas tran delay_fall_code4 param='(df4-gf4)*1e12'
.meas tran delay_code4 param='(delay_rise_code4+delay_fall_code4)/2'
.meas tran gr5  when v(dqs_g)='vdd/2'  rise=31 td=30n
.meas tran dr5  when v(dqs_dl)='vdd/2' rise=31 td=30n
.meas tran gf5  when v(dqs_g)='vdd/2'  fall=31 td=30n
.meas tran df5  when v(dqs_dl)='vdd/2' fall=31 td=30n
.meas tran delay_rise_code5 param='(dr5-gr5)*1e12'
.meas tran delay_fall_code5 param='(df5-gf5)*1e12'
.meas tran delay_code5 param='(delay_rise_code5+delay_fall_code5)/2'
.meas tran gr6  when v(dqs_g)='vdd/2'  rise=35 td=30n
.meas tran dr6  when v(dqs_dl)='vdd/2' rise=35 td=30n
.meas tran gf6  when v(dqs_g)='vdd/2'  fall=35 td=30n
.meas tran df6  when v(dqs_dl)='vdd/2' fall=35 td=30n
.meas tran delay_rise_code6 param='(dr6-gr6)*1e12'
.meas tran delay_fall_code6 param='(df6-gf6)*1e12'
.meas tran delay_code6 param='(delay_rise_code6+delay_fall_code6)/2'
.meas tran gr7  when v(dqs_g)='vdd/2'  rise=39 td=30n
.meas tran dr7  when v(dqs_dl)='vdd/2' rise=39 td=30n
.meas tran gf7  when v(dqs_g)='vdd/2'  fall=39 td=30n
.meas tran df7  when v(dqs_dl)='vdd/2' fall=39 td=30n
.meas tran delay_rise_code7 param='(dr7-gr7)*1e12'
.meas tran delay_fall_code7 param='(df7-gf7)*1e12'
.meas tran delay_code7 param='(delay_rise_code7+delay_fall_code7)/2'
.meas tran gr8  when v(dqs_g)='vdd/2'  rise=43 td=30n
.meas tran dr8  when v(dqs_dl)='vdd/2' rise=43 td=30n
.meas tran gf8  when v(dqs_g)='vdd/2'  fall=43 td=30n
.meas tran df8  when v(dqs_dl)='vdd/2' fall=43 td=30n
.meas tran delay_rise_code8 param='(dr8-gr8)*1e12'
.meas tran delay_fall_code8 param='(df8-gf8)*1e12'
.meas tran delay_code8 param='(delay_rise_code8+delay_fall_code8)/2'
.meas tran gr9  when v(dqs_g)='vdd/2'  rise=47 td=30n
.meas tran dr9  when v(dqs_dl)='vdd/2' rise=47 td=30n
.meas tran gf9  when v(dqs_g)='vdd/2'  fall=47 td=30n
.meas tran df9  when v(dqs_dl)='vdd/2' fall=47 td=30n
.meas tran delay_rise_code9 param='(dr9-gr9)*1e12'
.meas tran delay_fall_code9 param='(df9-gf9)*1e12'
.meas tran delay_code9 param='(delay_rise_code9+delay_fall_code9)/2'
.meas tran gr10 when v(dqs_g)='vdd/2'  rise=51 td=30n
.meas tran dr10 when v(dqs_dl)='vdd/2' rise=51 td=30n
.meas tran gf10 when v(dqs_g)='vdd/2'  fall=51 td=30n
.meas tran df10 when v(dqs_dl)='vdd/2' fall=51 td=30n
.meas tran delay_rise_code10 param='(dr10-gr10)*1e12'
.meas tran delay_fall_code10 param='(df10-gf10)*1e12'
.meas tran delay_code10 param='(delay_rise_code10+delay_fall_code10)/2'
.meas tran gr11 when v(dqs_g)='vdd/2'  rise=55 td=30n
.meas tran dr11 when v(dqs_dl)='vdd/2' rise=55 td=30n
.meas tran gf11 when v(dqs_g)='vdd/2'  fall=55 td=30n
.meas tran df11 when v(dqs_dl)='vdd/2' fall=55 td=30n
.meas tran delay_rise_code11 param='(dr11-gr11)*1e12'
.meas tran delay_fall_code11 param='(df11-gf11)*1e12'
.meas tran delay_code11 param='(delay_rise_code11+delay_fall_code11)/2'
.meas tran gr12 when v(dqs_g)='vdd/2'  rise=59 td=30n
.meas tran dr12 when v(dqs_dl)='vdd/2' rise=59 td=30n
.meas tran gf12 when v(dqs_g)='vdd/2'  fall=59 td=30n
.meas tran df12 when v(dqs_dl)='vdd/2' fall=59 td=30n
.meas tran delay_rise_code12 param='(dr12-gr12)*1e12'
.meas tran delay_fall_code12 param='(df12-gf12)*1e12'
.meas tran delay_code12 param='(delay_rise_code12+delay_fall_code12)/2'
.meas tran gr13 when v(dqs_g)='vdd/2'  rise=63 td=30n
.meas tran dr13 when v(dqs_dl)='vdd/2' rise=63 td=30n
.meas tran gf13 when v(dqs_g)='vdd/2'  fall=63 td=30n
.meas tran df13 when v(dqs_dl)='vdd/2' fall=63 td=30n
.meas tran delay_rise_code13 param='(dr13-gr13)*1e12'
.meas tran delay_fall_code13 param='(df13-gf13)*1e12'
.meas tran delay_code13 param='(delay_rise_code13+delay_fall_code13)/2'
.meas tran gr14 when v(dqs_g)='vdd/2'  rise=67 td=30n
.meas tran dr14 when v(dqs_dl)='vdd/2' rise=67 td=30n
.meas tran gf14 when v(dqs_g)='vdd/2'  fall=67 td=30n
.meas tran df14 when v(dqs_dl)='vdd/2' fall=67 td=30n
.meas tran delay_rise_code14 param='(dr14-gr14)*1e12'
.meas tran delay_fall_code14 param='(df14-gf14)*1e12'
.meas tran delay_code14 param='(delay_rise_code14+delay_fall_code14)/2'
.meas tran gr15 when v(dqs_g)='vdd/2'  rise=71 td=30n
.meas tran dr15 when v(dqs_dl)='vdd/2' rise=71 td=30n
.meas tran gf15 when v(dqs_g)='vdd/2'  fall=71 td=30n
.meas tran df15 when v(dqs_dl)='vdd/2' fall=71 td=30n
.meas tran delay_rise_code15 param='(dr15-gr15)*1e12'
.meas tran delay_fall_code15 param='(df15-gf15)*1e12'
.meas tran delay_code15 param='(delay_rise_code15+delay_fall_code15)/2'

.meas tran step_rise1 param='delay_rise_code1-delay_rise_code0'
.meas tran step_fall1 param='delay_fall_code1-delay_fall_code0'
.meas tran step_rise2 param='delay_rise_code2-delay_rise_code1'
.meas tran step_fall2 param='delay_fall_code2-delay_fall_code1'
.meas tran step_rise3 param='delay_rise_code3-delay_rise_code2'
.meas tran step_fall3 param='delay_fall_code3-delay_fall_code2'
.meas tran step_rise4 param='delay_rise_code4-delay_rise_code3'
.meas tran step_fall4 param='delay_fall_code4-delay_fall_code3'
.meas tran step_rise5 param='delay_rise_code5-delay_rise_code4'
.meas tran step_fall5 param='delay_fall_code5-delay_fall_code4'
.meas tran step_rise6 param='delay_rise_code6-delay_rise_code5'
.meas tran step_fall6 param='delay_fall_code6-delay_fall_code5'
.meas tran step_rise7 param='delay_rise_code7-delay_rise_code6'
.meas tran step_fall7 param='delay_fall_code7-delay_fall_code6'
.meas tran step_rise8 param='delay_rise_code8-delay_rise_code7'
.meas tran step_fall8 param='delay_fall_code8-delay_fall_code7'
.meas tran step_rise9 param='delay_rise_code9-delay_rise_code8'
.meas tran step_fall9 param='delay_fall_code9-delay_fall_code8'
.meas tran step_rise10 param='delay_rise_code10-delay_rise_code9'
.meas tran step_fall10 param='delay_fall_code10-delay_fall_code9'
.meas tran step_rise11 param='delay_rise_code11-delay_rise_code10'
.meas tran step_fall11 param='delay_fall_code11-delay_fall_code10'
.meas tran step_rise12 param='delay_rise_code12-delay_rise_code11'
.meas tran step_fall12 param='delay_fall_code12-delay_fall_code11'
.meas tran step_rise13 param='delay_rise_code13-delay_rise_code12'
.meas tran step_fall13 param='delay_fall_code13-delay_fall_code12'
.meas tran step_rise14 param='delay_rise_code14-delay_rise_code13'
.meas tran step_fall14 param='delay_fall_code14-delay_fall_code13'
.meas tran step_rise15 param='delay_rise_code15-delay_rise_code14'
.meas tran step_fall15 param='delay_fall_code15-delay_fall_code14'
.meas tran step_max_ps param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(step_rise1,step_rise2),step_rise3),step_rise4),step_rise5),step_rise6),step_rise7),step_rise8),step_rise9),step_rise10),step_rise11),step_rise12),step_rise13),step_rise14),step_rise15),step_fall1),step_fall2),step_fall3),step_fall4),step_fall5),step_fall6),step_fall7),step_fall8),step_fall9),step_fall10),step_fall11),step_fall12),step_fall13),step_fall14),step_fall15)'
.meas tran step_min_ps param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(step_rise1,step_rise2),step_rise3),step_rise4),step_rise5),step_rise6),step_rise7),step_rise8),step_rise9),step_rise10),step_rise11),step_rise12),step_rise13),step_rise14),step_rise15),step_fall1),step_fall2),step_fall3),step_fall4),step_fall5),step_fall6),step_fall7),step_fall8),step_fall9),step_fall10),step_fall11),step_fall12),step_fall13),step_fall14),step_fall15)'
.meas tran step_spread param='step_max_ps/step_min_ps'
.meas tran range_rise_ps param='delay_rise_code15-delay_rise_code0'
.meas tran range_fall_ps param='delay_fall_code15-delay_fall_code0'
.meas tran range_ps param='min(range_rise_ps,range_fall_ps)'

* ------------------------------------------------------------------------
* Gate, tree and strobe minus data at starve 8
* ------------------------------------------------------------------------

.meas tran gate_in_r   when v(dqs_cm)='vdd/2' rise=43 td=30n
.meas tran gate_in_f   when v(dqs_cm)='vdd/2' fall=43 td=30n
.meas tran gate_ps     param='(gr8-gate_in_r+gf8-gate_in_f)*0.5e12'
.meas tran tree_out_r  when v(clk)='vdd/2' rise=43 td=30n
.meas tran tree_out_f  when v(clk)='vdd/2' fall=43 td=30n
.meas tran tree_ps     param='(tree_out_r-dr8+tree_out_f-df8)*0.5e12'
.meas tran tree_bar_r  when v(clkb)='vdd/2' rise=43 td=30n
.meas tran skew_ps     param='(tree_bar_r-tree_out_f)*1e12'
.meas tran strobe_ps   param='(tree_out_r-gate_in_r+tree_out_f-gate_in_f)*0.5e12'
.meas tran data_in_r   when v(dq_cm)='vdd/2' rise=43 td=30n
.meas tran data_in_f   when v(dq_cm)='vdd/2' fall=43 td=30n
.meas tran data_out_r  when v(dq_d)='vdd/2' rise=43 td=30n
.meas tran data_out_f  when v(dq_d)='vdd/2' fall=43 td=30n
.meas tran data_ps     param='(data_out_r-data_in_r+data_out_f-data_in_f)*0.5e12'
.meas tran strobe_minus_data_ps param='strobe_ps-data_ps'

* ------------------------------------------------------------------------
* High time at the tree output, starve 8
* ------------------------------------------------------------------------

.meas tran cr0 when v(clk)='vdd/2' rise=74 td=30n
.meas tran cf0 when v(clk)='vdd/2' fall=74 td=30n
.meas tran high_dcd0 param='(cf0-cr0)*1e12'
.meas tran cr1 when v(clk)='vdd/2' rise=77 td=30n
.meas tran cf1 when v(clk)='vdd/2' fall=77 td=30n
.meas tran high_dcd1 param='(cf1-cr1)*1e12'
.meas tran cr2 when v(clk)='vdd/2' rise=80 td=30n
.meas tran cf2 when v(clk)='vdd/2' fall=80 td=30n
.meas tran high_dcd2 param='(cf2-cr2)*1e12'
.meas tran cr3 when v(clk)='vdd/2' rise=83 td=30n
.meas tran cf3 when v(clk)='vdd/2' fall=83 td=30n
.meas tran high_dcd3 param='(cf3-cr3)*1e12'
.meas tran cr4 when v(clk)='vdd/2' rise=86 td=30n
.meas tran cf4 when v(clk)='vdd/2' fall=86 td=30n
.meas tran high_dcd4 param='(cf4-cr4)*1e12'
.meas tran cr5 when v(clk)='vdd/2' rise=89 td=30n
.meas tran cf5 when v(clk)='vdd/2' fall=89 td=30n
.meas tran high_dcd5 param='(cf5-cr5)*1e12'
.meas tran cr6 when v(clk)='vdd/2' rise=92 td=30n
.meas tran cf6 when v(clk)='vdd/2' fall=92 td=30n
.meas tran high_dcd6 param='(cf6-cr6)*1e12'
.meas tran cr7 when v(clk)='vdd/2' rise=95 td=30n
.meas tran cf7 when v(clk)='vdd/2' fall=95 td=30n
.meas tran high_dcd7 param='(cf7-cr7)*1e12'

* ------------------------------------------------------------------------
* Supply current at starve 8
* ------------------------------------------------------------------------

.meas tran igate  avg i(vgate)  from=73n to=75n
.meas tran idelay avg i(vdelay) from=73n to=75n
.meas tran itree  avg i(vtree)  from=73n to=75n
.meas tran gate_ma  param='-igate*1e3'
.meas tran delay_ma param='-idelay*1e3'
.meas tran tree_ma  param='-itree*1e3'
.meas tran path_ma  param='-(igate+idelay+itree)*1e3'

.tran 10p 129n

.control
set num_threads=1
.endc

.end
