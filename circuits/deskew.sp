* ------------------------------------------------------------------------
* deskew.sp: per-bit data delay, 6-bit trim with four step settings
* ------------------------------------------------------------------------

* ------------------------------------------------------------------------
* Switched unit
* ------------------------------------------------------------------------
* Three cap_cmim parts x, z and y at 0.23, 0.36 and 0.41 of the unit, each
* with its own switch. Every bottom plate switches to the rail that its
* node idles at, so an open part's plate rests at that rail and the node's
* swing from idle drives it towards the other rail.
* x is the kit's smallest cap_cmim (1.14 um square, 2.13 fF); the sides
* include the 40 aF/um edge term of the kit's model.
* Switches are sized with their parts, 0.3 um of NMOS for 2.13 fF, so
* every part has the same RC (near 8 ps at slow). With 0.3 um on every
* part, the closed switches' reverse conduction on the edges back to the
* idle level made rise minus fall -17 ps at slow and the s16 units 0.66
* of a step on the rise (benches/deskew.sp, setting 0 and 2, schematic).
* PMOS switches at twice the NMOS width as two fingers on one drain,
* which matches the NMOS in on-resistance and plate junction, so both
* edges see the same load.
* cw_ on each bottom plate is a 0.2 fF estimate for Metal5 and the via
* stack down to the switch, which the kit's cap_cmim model leaves out.

.subckt deskew_unit_low node gx gz gy vss
xc_x   node  bx  cap_cmim      w=1.14u   l=1.14u
xs_x   bx    gx    vss  vss  sg13_lv_nmos  w=0.3u    l=0.13u
cw_x   bx    vss   0.2f
xc_z   node  bz  cap_cmim      w=1.44u   l=1.44u
xs_z   bz    gz    vss  vss  sg13_lv_nmos  w=0.47u   l=0.13u
cw_z   bz    vss   0.2f
xc_y   node  by  cap_cmim      w=1.54u   l=1.54u
xs_y   by    gy    vss  vss  sg13_lv_nmos  w=0.54u   l=0.13u
cw_y   by    vss   0.2f
.ends deskew_unit_low

.subckt deskew_unit_high node gxb gzb gyb vdd vss
xc_x   node  bx  cap_cmim      w=1.14u   l=1.14u
xsp_x  bx    gxb   vdd  vdd  sg13_lv_pmos  w=0.6u    l=0.13u  ng=2
cw_x   bx    vss   0.2f
xc_z   node  bz  cap_cmim      w=1.44u   l=1.44u
xsp_z  bz    gzb   vdd  vdd  sg13_lv_pmos  w=0.94u   l=0.13u  ng=2
cw_z   bz    vss   0.2f
xc_y   node  by  cap_cmim      w=1.54u   l=1.54u
xsp_y  by    gyb   vdd  vdd  sg13_lv_pmos  w=1.08u   l=0.13u  ng=2
cw_y   by    vss   0.2f
.ends deskew_unit_high

* s15 units, 1.03 times the unit
.subckt deskew_unit15_low node gx gz gy vss
xc15_x   node  bx  cap_cmim      w=1.16u   l=1.16u
xs15_x   bx    gx    vss  vss  sg13_lv_nmos  w=0.31u   l=0.13u
cw15_x   bx    vss   0.2f
xc15_z   node  bz  cap_cmim      w=1.46u   l=1.46u
xs15_z   bz    gz    vss  vss  sg13_lv_nmos  w=0.48u   l=0.13u
cw15_z   bz    vss   0.2f
xc15_y   node  by  cap_cmim      w=1.565u  l=1.565u
xs15_y   by    gy    vss  vss  sg13_lv_nmos  w=0.55u   l=0.13u
cw15_y   by    vss   0.2f
.ends deskew_unit15_low

.subckt deskew_unit15_high node gxb gzb gyb vdd vss
xc15_x   node  bx  cap_cmim      w=1.16u   l=1.16u
xsp15_x  bx    gxb   vdd  vdd  sg13_lv_pmos  w=0.62u   l=0.13u  ng=2
cw15_x   bx    vss   0.2f
xc15_z   node  bz  cap_cmim      w=1.46u   l=1.46u
xsp15_z  bz    gzb   vdd  vdd  sg13_lv_pmos  w=0.96u   l=0.13u  ng=2
cw15_z   bz    vss   0.2f
xc15_y   node  by  cap_cmim      w=1.565u  l=1.565u
xsp15_y  by    gyb   vdd  vdd  sg13_lv_pmos  w=1.1u    l=0.13u  ng=2
cw15_y   by    vss   0.2f
.ends deskew_unit15_high

* s16 units, 2.5 times the unit
.subckt deskew_unit16_low node gx gz gy vss
xc16_x   node  bx  cap_cmim      w=1.83u   l=1.83u
xs16_x   bx    gx    vss  vss  sg13_lv_nmos  w=0.75u   l=0.13u
cw16_x   bx    vss   0.2f
xc16_z   node  bz  cap_cmim      w=2.305u  l=2.305u
xs16_z   bz    gz    vss  vss  sg13_lv_nmos  w=1.17u   l=0.13u
cw16_z   bz    vss   0.2f
xc16_y   node  by  cap_cmim      w=2.465u  l=2.465u
xs16_y   by    gy    vss  vss  sg13_lv_nmos  w=1.34u   l=0.13u
cw16_y   by    vss   0.2f
.ends deskew_unit16_low

.subckt deskew_unit16_high node gxb gzb gyb vdd vss
xc16_x   node  bx  cap_cmim      w=1.83u   l=1.83u
xsp16_x  bx    gxb   vdd  vdd  sg13_lv_pmos  w=1.5u    l=0.13u  ng=2
cw16_x   bx    vss   0.2f
xc16_z   node  bz  cap_cmim      w=2.305u  l=2.305u
xsp16_z  bz    gzb   vdd  vdd  sg13_lv_pmos  w=2.34u   l=0.13u  ng=2
cw16_z   bz    vss   0.2f
xc16_y   node  by  cap_cmim      w=2.465u  l=2.465u
xsp16_y  by    gyb   vdd  vdd  sg13_lv_pmos  w=2.68u   l=0.13u  ng=2
cw16_y   by    vss   0.2f
.ends deskew_unit16_high

* ------------------------------------------------------------------------
* Hold gates
* ------------------------------------------------------------------------
* A line's copy for one part, and its complement for the PMOS switches.
* hold_on forces the copy on while the part is unused, hold_off forces it
* off while the part is unused, which is each line's state at code 32.

* lineb = !(line | unused)
.subckt deskew_hold_on line unused lp lpb vdd vss
xn_a    lpb   line    vss   vss   sg13_lv_nmos  w=0.3u    l=0.13u
xn_b    lpb   unused  vss   vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_a    mid   line    vdd   vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xp_b    lpb   unused  mid   vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xn_out  lp    lpb     vss   vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_out  lp    lpb     vdd   vdd   sg13_lv_pmos  w=0.6u    l=0.13u
.ends deskew_hold_on

* lineb = !(line & used)
.subckt deskew_hold_off line used lp lpb vdd vss
xn_a    lpb   line    mid   vss   sg13_lv_nmos  w=0.3u    l=0.13u
xn_b    mid   used    vss   vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_a    lpb   line    vdd   vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xp_b    lpb   used    vdd   vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xn_out  lp    lpb     vss   vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_out  lp    lpb     vdd   vdd   sg13_lv_pmos  w=0.6u    l=0.13u
.ends deskew_hold_off

* ------------------------------------------------------------------------
* Deskew
* ------------------------------------------------------------------------

.subckt deskew in inb code5 code4 code3 code2 code1 code0 step1 step0 out outb vdd vss

* ------------------------------------------------------------------------
* Thermometer decoder
* ------------------------------------------------------------------------

* static gates on static code lines, minimum devices, PMOS at 2x
* th1 = code5 | code4 | code3
xn_th1a       th1b      code5   vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xn_th1b       th1b      code4   vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xn_th1c       th1b      code3   vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_th1a       th1p      code5   vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xp_th1b       th1q      code4   th1p    vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xp_th1c       th1b      code3   th1q    vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xn_th1        th1       th1b    vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_th1        th1       th1b    vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u

* th2 = code5 | code4
xn_th2a       th2b      code5   vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xn_th2b       th2b      code4   vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_th2a       th2p      code5   vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xp_th2b       th2b      code4   th2p    vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xn_th2        th2       th2b    vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_th2        th2       th2b    vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u

* th3 = code5 | code4 & code3
xn_th3a       th3b      code5   vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xn_th3b       th3b      code4   th3n    vss   sg13_lv_nmos  w=0.3u    l=0.13u
xn_th3c       th3n      code3   vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_th3a       th3p      code5   vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xp_th3b       th3b      code4   th3p    vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xp_th3c       th3b      code3   th3p    vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xn_th3        th3       th3b    vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_th3        th3       th3b    vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u

* th4 = code5
xn_th4a       th4b      code5   vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_th4a       th4b      code5   vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xn_th4        th4       th4b    vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_th4        th4       th4b    vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u

* th5 = code5 & (code4 | code3)
xn_th5a       th5b      code5   th5n    vss   sg13_lv_nmos  w=0.3u    l=0.13u
xn_th5b       th5n      code4   vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xn_th5c       th5n      code3   vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_th5a       th5b      code5   vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xp_th5b       th5p      code4   vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xp_th5c       th5b      code3   th5p    vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xn_th5        th5       th5b    vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_th5        th5       th5b    vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u

* th6 = code5 & code4
xn_th6a       th6b      code5   th6n    vss   sg13_lv_nmos  w=0.3u    l=0.13u
xn_th6b       th6n      code4   vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_th6a       th6b      code5   vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xp_th6b       th6b      code4   vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xn_th6        th6       th6b    vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_th6        th6       th6b    vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u

* th7 = code5 & code4 & code3
xn_th7a       th7b      code5   th7n    vss   sg13_lv_nmos  w=0.3u    l=0.13u
xn_th7b       th7n      code4   th7m    vss   sg13_lv_nmos  w=0.3u    l=0.13u
xn_th7c       th7m      code3   vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_th7a       th7b      code5   vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xp_th7b       th7b      code4   vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xp_th7c       th7b      code3   vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xn_th7        th7       th7b    vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_th7        th7       th7b    vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u

* ------------------------------------------------------------------------
* Step setting decoder
* ------------------------------------------------------------------------
* Setting 0 uses y, 1 uses x and z, 2 uses y and z, 3 uses all three

* step0 complement
xn_step0b    step0b   step0    vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_step0b    step0b   step0    vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u

* z unused in setting 0: zoff = !(step1 | step0)
xn_zoffa     zoff     step1    vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xn_zoffb     zoff     step0    vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_zoffa     zoffp    step1    vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xp_zoffb     zoff     step0    zoffp   vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xn_zon       zon      zoff     vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_zon       zon      zoff     vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u

* y unused in setting 1: yoff = !(step1 | step0b)
xn_yoffa     yoff     step1    vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xn_yoffb     yoff     step0b   vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_yoffa     yoffp    step1    vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xp_yoffb     yoff     step0b   yoffp   vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xn_yon       yon      yoff     vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_yon       yon      yoff     vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u

* ------------------------------------------------------------------------
* Gated lines
* ------------------------------------------------------------------------
* x is used in settings 1 and 3, so step0 is its use and step0b its
* disuse. th1 to th4 are on at code 32 and are held on, th5 to th7 and
* the binary lines are off and are held off.

xh_th1_x      th1    step0b  th1_x   th1_xb  vdd  vss  deskew_hold_on
xh_th1_z      th1    zoff    th1_z   th1_zb  vdd  vss  deskew_hold_on
xh_th1_y      th1    yoff    th1_y   th1_yb  vdd  vss  deskew_hold_on
xh_th2_x      th2    step0b  th2_x   th2_xb  vdd  vss  deskew_hold_on
xh_th2_z      th2    zoff    th2_z   th2_zb  vdd  vss  deskew_hold_on
xh_th2_y      th2    yoff    th2_y   th2_yb  vdd  vss  deskew_hold_on
xh_th3_x      th3    step0b  th3_x   th3_xb  vdd  vss  deskew_hold_on
xh_th3_z      th3    zoff    th3_z   th3_zb  vdd  vss  deskew_hold_on
xh_th3_y      th3    yoff    th3_y   th3_yb  vdd  vss  deskew_hold_on
xh_th4_x      th4    step0b  th4_x   th4_xb  vdd  vss  deskew_hold_on
xh_th4_z      th4    zoff    th4_z   th4_zb  vdd  vss  deskew_hold_on
xh_th4_y      th4    yoff    th4_y   th4_yb  vdd  vss  deskew_hold_on

xh_th5_x      th5    step0   th5_x   th5_xb  vdd  vss  deskew_hold_off
xh_th5_z      th5    zon     th5_z   th5_zb  vdd  vss  deskew_hold_off
xh_th5_y      th5    yon     th5_y   th5_yb  vdd  vss  deskew_hold_off
xh_th6_x      th6    step0   th6_x   th6_xb  vdd  vss  deskew_hold_off
xh_th6_z      th6    zon     th6_z   th6_zb  vdd  vss  deskew_hold_off
xh_th6_y      th6    yon     th6_y   th6_yb  vdd  vss  deskew_hold_off
xh_th7_x      th7    step0   th7_x   th7_xb  vdd  vss  deskew_hold_off
xh_th7_z      th7    zon     th7_z   th7_zb  vdd  vss  deskew_hold_off
xh_th7_y      th7    yon     th7_y   th7_yb  vdd  vss  deskew_hold_off

xh_code2_x    code2  step0   code2_x   code2_xb  vdd  vss  deskew_hold_off
xh_code2_z    code2  zon     code2_z   code2_zb  vdd  vss  deskew_hold_off
xh_code2_y    code2  yon     code2_y   code2_yb  vdd  vss  deskew_hold_off
xh_code1_x    code1  step0   code1_x   code1_xb  vdd  vss  deskew_hold_off
xh_code1_z    code1  zon     code1_z   code1_zb  vdd  vss  deskew_hold_off
xh_code1_y    code1  yon     code1_y   code1_yb  vdd  vss  deskew_hold_off
xh_code0_x    code0  step0   code0_x   code0_xb  vdd  vss  deskew_hold_off
xh_code0_z    code0  zon     code0_z   code0_zb  vdd  vss  deskew_hold_off
xh_code0_y    code0  yon     code0_y   code0_yb  vdd  vss  deskew_hold_off

* ------------------------------------------------------------------------
* Chain from inb to out
* ------------------------------------------------------------------------

* Stages of 1.8 um drive units of 9.3 fF, so that one unit at setting 3
* gives about 19 ps at slow. PMOS at twice the width balances both
* edges. 17 stages invert, so each chain starts from the opposite input.
* Input stage at the chain's width, 5.4 um of gate on rx_lc's output.
* At 0.45 um the s1 units were four times too slow, and the step into
* code 8 took 44 ps at tt (setting 3, schematic).
xn_s1        s1       inb      vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_s1        s1       inb      vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_s2        s2       s1       vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_s2        s2       s1       vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_s3        s3       s2       vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_s3        s3       s2       vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_s4        s4       s3       vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_s4        s4       s3       vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_s5        s5       s4       vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_s5        s5       s4       vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_s6        s6       s5       vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_s6        s6       s5       vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_s7        s7       s6       vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_s7        s7       s6       vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_s8        s8       s7       vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_s8        s8       s7       vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_s9        s9       s8       vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_s9        s9       s8       vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_s10       s10      s9       vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_s10       s10      s9       vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_s11       s11      s10      vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_s11       s11      s10      vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_s12       s12      s11      vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_s12       s12      s11      vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_s13       s13      s12      vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_s13       s13      s12      vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_s14       s14      s13      vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_s14       s14      s13      vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_s15       s15      s14      vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_s15       s15      s14      vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
* twice the width, for the output stage's gates
xn_s16       s16      s15      vss     vss   sg13_lv_nmos  w=3.6u    l=0.13u
xp_s16       s16      s15      vdd     vdd   sg13_lv_pmos  w=7.2u    l=0.13u
* output stage at twice stage 16, for the slicer pair (about 17 fF),
* 4 fF of wire and the slicer's kickback
xn_s17       out      s16      vss     vss   sg13_lv_nmos  w=7.2u    l=0.13u
xp_s17       out      s16      vdd     vdd   sg13_lv_pmos  w=14.4u   l=0.13u

* Stage node wire, an estimate for the gate and a row of twelve top
* plates, about 25 um at 0.1 fF/um. With 1 fF the code-32 delay fell
* 71 ps short of the 1591 ps that the strobe path is matched to at
* slow (benches/deskew.sp).
cw_s1          s1        vss     2.5f
cw_s2          s2        vss     2.5f
cw_s3          s3        vss     2.5f
cw_s4          s4        vss     2.5f
cw_s5          s5        vss     2.5f
cw_s6          s6        vss     2.5f
cw_s7          s7        vss     2.5f
cw_s8          s8        vss     2.5f
cw_s9          s9        vss     2.5f
cw_s10         s10       vss     2.5f
cw_s11         s11       vss     2.5f
cw_s12         s12       vss     2.5f
cw_s13         s13       vss     2.5f
cw_s14         s14       vss     2.5f
cw_s15         s15       vss     2.5f
cw_s16         s16       vss     2.5f

* Units, one LSB each. The s15 units are 1.03 and the s16 units 2.5
* times the unit, because the wider stage 16 and the output stage's gates
* hide part of a unit's load there. The switches scale with them.
* s1, idles low
xu_s1_th1       s1    th1_x   th1_z   th1_y   vss       deskew_unit_low
xu_s1_th3       s1    th3_x   th3_z   th3_y   vss       deskew_unit_low
xu_s1_th5       s1    th5_x   th5_z   th5_y   vss       deskew_unit_low
xu_s1_th7       s1    th7_x   th7_z   th7_y   vss       deskew_unit_low

* s2, idles high
xu_s2_th1       s2    th1_xb  th1_zb  th1_yb  vdd  vss  deskew_unit_high
xu_s2_th3       s2    th3_xb  th3_zb  th3_yb  vdd  vss  deskew_unit_high
xu_s2_th5       s2    th5_xb  th5_zb  th5_yb  vdd  vss  deskew_unit_high
xu_s2_th7       s2    th7_xb  th7_zb  th7_yb  vdd  vss  deskew_unit_high

* s3, idles low
xu_s3_th1       s3    th1_x   th1_z   th1_y   vss       deskew_unit_low
xu_s3_th3       s3    th3_x   th3_z   th3_y   vss       deskew_unit_low
xu_s3_th5       s3    th5_x   th5_z   th5_y   vss       deskew_unit_low
xu_s3_th7       s3    th7_x   th7_z   th7_y   vss       deskew_unit_low

* s4, idles high
xu_s4_th1       s4    th1_xb  th1_zb  th1_yb  vdd  vss  deskew_unit_high
xu_s4_th3       s4    th3_xb  th3_zb  th3_yb  vdd  vss  deskew_unit_high
xu_s4_th5       s4    th5_xb  th5_zb  th5_yb  vdd  vss  deskew_unit_high
xu_s4_th7       s4    th7_xb  th7_zb  th7_yb  vdd  vss  deskew_unit_high

* s5, idles low
xu_s5_th1       s5    th1_x   th1_z   th1_y   vss       deskew_unit_low
xu_s5_th3       s5    th3_x   th3_z   th3_y   vss       deskew_unit_low
xu_s5_th5       s5    th5_x   th5_z   th5_y   vss       deskew_unit_low
xu_s5_th7       s5    th7_x   th7_z   th7_y   vss       deskew_unit_low

* s6, idles high
xu_s6_th1       s6    th1_xb  th1_zb  th1_yb  vdd  vss  deskew_unit_high
xu_s6_th3       s6    th3_xb  th3_zb  th3_yb  vdd  vss  deskew_unit_high
xu_s6_th5       s6    th5_xb  th5_zb  th5_yb  vdd  vss  deskew_unit_high
xu_s6_th7       s6    th7_xb  th7_zb  th7_yb  vdd  vss  deskew_unit_high

* s7, idles low
xu_s7_th1       s7    th1_x   th1_z   th1_y   vss       deskew_unit_low
xu_s7_th3       s7    th3_x   th3_z   th3_y   vss       deskew_unit_low
xu_s7_th5       s7    th5_x   th5_z   th5_y   vss       deskew_unit_low
xu_s7_th7       s7    th7_x   th7_z   th7_y   vss       deskew_unit_low

* s8, idles high
xu_s8_th1       s8    th1_xb  th1_zb  th1_yb  vdd  vss  deskew_unit_high
xu_s8_th3       s8    th3_xb  th3_zb  th3_yb  vdd  vss  deskew_unit_high
xu_s8_th5       s8    th5_xb  th5_zb  th5_yb  vdd  vss  deskew_unit_high
xu_s8_th7       s8    th7_xb  th7_zb  th7_yb  vdd  vss  deskew_unit_high

* s9, idles low
xu_s9_th2       s9    th2_x   th2_z   th2_y   vss       deskew_unit_low
xu_s9_th4       s9    th4_x   th4_z   th4_y   vss       deskew_unit_low
xu_s9_th6       s9    th6_x   th6_z   th6_y   vss       deskew_unit_low
xu_s9_code2     s9    code2_x   code2_z   code2_y   vss       deskew_unit_low

* s10, idles high
xu_s10_th2      s10   th2_xb  th2_zb  th2_yb  vdd  vss  deskew_unit_high
xu_s10_th4      s10   th4_xb  th4_zb  th4_yb  vdd  vss  deskew_unit_high
xu_s10_th6      s10   th6_xb  th6_zb  th6_yb  vdd  vss  deskew_unit_high
xu_s10_code2    s10   code2_xb  code2_zb  code2_yb  vdd  vss  deskew_unit_high

* s11, idles low
xu_s11_th2      s11   th2_x   th2_z   th2_y   vss       deskew_unit_low
xu_s11_th4      s11   th4_x   th4_z   th4_y   vss       deskew_unit_low
xu_s11_th6      s11   th6_x   th6_z   th6_y   vss       deskew_unit_low
xu_s11_code1    s11   code1_x   code1_z   code1_y   vss       deskew_unit_low

* s12, idles high
xu_s12_th2      s12   th2_xb  th2_zb  th2_yb  vdd  vss  deskew_unit_high
xu_s12_th4      s12   th4_xb  th4_zb  th4_yb  vdd  vss  deskew_unit_high
xu_s12_th6      s12   th6_xb  th6_zb  th6_yb  vdd  vss  deskew_unit_high
xu_s12_code1    s12   code1_xb  code1_zb  code1_yb  vdd  vss  deskew_unit_high

* s13, idles low
xu_s13_th2      s13   th2_x   th2_z   th2_y   vss       deskew_unit_low
xu_s13_th4      s13   th4_x   th4_z   th4_y   vss       deskew_unit_low
xu_s13_th6      s13   th6_x   th6_z   th6_y   vss       deskew_unit_low
xu_s13_code2    s13   code2_x   code2_z   code2_y   vss       deskew_unit_low

* s14, idles high
xu_s14_th2      s14   th2_xb  th2_zb  th2_yb  vdd  vss  deskew_unit_high
xu_s14_th4      s14   th4_xb  th4_zb  th4_yb  vdd  vss  deskew_unit_high
xu_s14_th6      s14   th6_xb  th6_zb  th6_yb  vdd  vss  deskew_unit_high
xu_s14_code2    s14   code2_xb  code2_zb  code2_yb  vdd  vss  deskew_unit_high

* s15, idles low
xu_s15_th2      s15   th2_x   th2_z   th2_y   vss       deskew_unit15_low
xu_s15_th4      s15   th4_x   th4_z   th4_y   vss       deskew_unit15_low
xu_s15_th6      s15   th6_x   th6_z   th6_y   vss       deskew_unit15_low
xu_s15_code0    s15   code0_x   code0_z   code0_y   vss       deskew_unit15_low

* s16, idles high
xu_s16_th2      s16   th2_xb  th2_zb  th2_yb  vdd  vss  deskew_unit16_high
xu_s16_th4      s16   th4_xb  th4_zb  th4_yb  vdd  vss  deskew_unit16_high
xu_s16_th6      s16   th6_xb  th6_zb  th6_yb  vdd  vss  deskew_unit16_high

* ------------------------------------------------------------------------
* Chain from in to outb
* ------------------------------------------------------------------------

* as in the chain from inb
xn_sb1        sb1      in       vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_sb1        sb1      in       vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_sb2        sb2      sb1      vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_sb2        sb2      sb1      vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_sb3        sb3      sb2      vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_sb3        sb3      sb2      vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_sb4        sb4      sb3      vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_sb4        sb4      sb3      vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_sb5        sb5      sb4      vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_sb5        sb5      sb4      vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_sb6        sb6      sb5      vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_sb6        sb6      sb5      vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_sb7        sb7      sb6      vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_sb7        sb7      sb6      vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_sb8        sb8      sb7      vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_sb8        sb8      sb7      vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_sb9        sb9      sb8      vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_sb9        sb9      sb8      vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_sb10       sb10     sb9      vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_sb10       sb10     sb9      vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_sb11       sb11     sb10     vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_sb11       sb11     sb10     vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_sb12       sb12     sb11     vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_sb12       sb12     sb11     vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_sb13       sb13     sb12     vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_sb13       sb13     sb12     vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_sb14       sb14     sb13     vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_sb14       sb14     sb13     vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_sb15       sb15     sb14     vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_sb15       sb15     sb14     vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u
xn_sb16       sb16     sb15     vss     vss   sg13_lv_nmos  w=3.6u    l=0.13u
xp_sb16       sb16     sb15     vdd     vdd   sg13_lv_pmos  w=7.2u    l=0.13u
xn_sb17       outb     sb16     vss     vss   sg13_lv_nmos  w=7.2u    l=0.13u
xp_sb17       outb     sb16     vdd     vdd   sg13_lv_pmos  w=14.4u   l=0.13u

* stage node wire
cw_sb1          sb1        vss     2.5f
cw_sb2          sb2        vss     2.5f
cw_sb3          sb3        vss     2.5f
cw_sb4          sb4        vss     2.5f
cw_sb5          sb5        vss     2.5f
cw_sb6          sb6        vss     2.5f
cw_sb7          sb7        vss     2.5f
cw_sb8          sb8        vss     2.5f
cw_sb9          sb9        vss     2.5f
cw_sb10         sb10       vss     2.5f
cw_sb11         sb11       vss     2.5f
cw_sb12         sb12       vss     2.5f
cw_sb13         sb13       vss     2.5f
cw_sb14         sb14       vss     2.5f
cw_sb15         sb15       vss     2.5f
cw_sb16         sb16       vss     2.5f

* sb1, idles high
xu_sb1_th1      sb1   th1_xb  th1_zb  th1_yb  vdd  vss  deskew_unit_high
xu_sb1_th3      sb1   th3_xb  th3_zb  th3_yb  vdd  vss  deskew_unit_high
xu_sb1_th5      sb1   th5_xb  th5_zb  th5_yb  vdd  vss  deskew_unit_high
xu_sb1_th7      sb1   th7_xb  th7_zb  th7_yb  vdd  vss  deskew_unit_high

* sb2, idles low
xu_sb2_th1      sb2   th1_x   th1_z   th1_y   vss       deskew_unit_low
xu_sb2_th3      sb2   th3_x   th3_z   th3_y   vss       deskew_unit_low
xu_sb2_th5      sb2   th5_x   th5_z   th5_y   vss       deskew_unit_low
xu_sb2_th7      sb2   th7_x   th7_z   th7_y   vss       deskew_unit_low

* sb3, idles high
xu_sb3_th1      sb3   th1_xb  th1_zb  th1_yb  vdd  vss  deskew_unit_high
xu_sb3_th3      sb3   th3_xb  th3_zb  th3_yb  vdd  vss  deskew_unit_high
xu_sb3_th5      sb3   th5_xb  th5_zb  th5_yb  vdd  vss  deskew_unit_high
xu_sb3_th7      sb3   th7_xb  th7_zb  th7_yb  vdd  vss  deskew_unit_high

* sb4, idles low
xu_sb4_th1      sb4   th1_x   th1_z   th1_y   vss       deskew_unit_low
xu_sb4_th3      sb4   th3_x   th3_z   th3_y   vss       deskew_unit_low
xu_sb4_th5      sb4   th5_x   th5_z   th5_y   vss       deskew_unit_low
xu_sb4_th7      sb4   th7_x   th7_z   th7_y   vss       deskew_unit_low

* sb5, idles high
xu_sb5_th1      sb5   th1_xb  th1_zb  th1_yb  vdd  vss  deskew_unit_high
xu_sb5_th3      sb5   th3_xb  th3_zb  th3_yb  vdd  vss  deskew_unit_high
xu_sb5_th5      sb5   th5_xb  th5_zb  th5_yb  vdd  vss  deskew_unit_high
xu_sb5_th7      sb5   th7_xb  th7_zb  th7_yb  vdd  vss  deskew_unit_high

* sb6, idles low
xu_sb6_th1      sb6   th1_x   th1_z   th1_y   vss       deskew_unit_low
xu_sb6_th3      sb6   th3_x   th3_z   th3_y   vss       deskew_unit_low
xu_sb6_th5      sb6   th5_x   th5_z   th5_y   vss       deskew_unit_low
xu_sb6_th7      sb6   th7_x   th7_z   th7_y   vss       deskew_unit_low

* sb7, idles high
xu_sb7_th1      sb7   th1_xb  th1_zb  th1_yb  vdd  vss  deskew_unit_high
xu_sb7_th3      sb7   th3_xb  th3_zb  th3_yb  vdd  vss  deskew_unit_high
xu_sb7_th5      sb7   th5_xb  th5_zb  th5_yb  vdd  vss  deskew_unit_high
xu_sb7_th7      sb7   th7_xb  th7_zb  th7_yb  vdd  vss  deskew_unit_high

* sb8, idles low
xu_sb8_th1      sb8   th1_x   th1_z   th1_y   vss       deskew_unit_low
xu_sb8_th3      sb8   th3_x   th3_z   th3_y   vss       deskew_unit_low
xu_sb8_th5      sb8   th5_x   th5_z   th5_y   vss       deskew_unit_low
xu_sb8_th7      sb8   th7_x   th7_z   th7_y   vss       deskew_unit_low

* sb9, idles high
xu_sb9_th2      sb9   th2_xb  th2_zb  th2_yb  vdd  vss  deskew_unit_high
xu_sb9_th4      sb9   th4_xb  th4_zb  th4_yb  vdd  vss  deskew_unit_high
xu_sb9_th6      sb9   th6_xb  th6_zb  th6_yb  vdd  vss  deskew_unit_high
xu_sb9_code2    sb9   code2_xb  code2_zb  code2_yb  vdd  vss  deskew_unit_high

* sb10, idles low
xu_sb10_th2     sb10  th2_x   th2_z   th2_y   vss       deskew_unit_low
xu_sb10_th4     sb10  th4_x   th4_z   th4_y   vss       deskew_unit_low
xu_sb10_th6     sb10  th6_x   th6_z   th6_y   vss       deskew_unit_low
xu_sb10_code2   sb10  code2_x   code2_z   code2_y   vss       deskew_unit_low

* sb11, idles high
xu_sb11_th2     sb11  th2_xb  th2_zb  th2_yb  vdd  vss  deskew_unit_high
xu_sb11_th4     sb11  th4_xb  th4_zb  th4_yb  vdd  vss  deskew_unit_high
xu_sb11_th6     sb11  th6_xb  th6_zb  th6_yb  vdd  vss  deskew_unit_high
xu_sb11_code1   sb11  code1_xb  code1_zb  code1_yb  vdd  vss  deskew_unit_high

* sb12, idles low
xu_sb12_th2     sb12  th2_x   th2_z   th2_y   vss       deskew_unit_low
xu_sb12_th4     sb12  th4_x   th4_z   th4_y   vss       deskew_unit_low
xu_sb12_th6     sb12  th6_x   th6_z   th6_y   vss       deskew_unit_low
xu_sb12_code1   sb12  code1_x   code1_z   code1_y   vss       deskew_unit_low

* sb13, idles high
xu_sb13_th2     sb13  th2_xb  th2_zb  th2_yb  vdd  vss  deskew_unit_high
xu_sb13_th4     sb13  th4_xb  th4_zb  th4_yb  vdd  vss  deskew_unit_high
xu_sb13_th6     sb13  th6_xb  th6_zb  th6_yb  vdd  vss  deskew_unit_high
xu_sb13_code2   sb13  code2_xb  code2_zb  code2_yb  vdd  vss  deskew_unit_high

* sb14, idles low
xu_sb14_th2     sb14  th2_x   th2_z   th2_y   vss       deskew_unit_low
xu_sb14_th4     sb14  th4_x   th4_z   th4_y   vss       deskew_unit_low
xu_sb14_th6     sb14  th6_x   th6_z   th6_y   vss       deskew_unit_low
xu_sb14_code2   sb14  code2_x   code2_z   code2_y   vss       deskew_unit_low

* sb15, idles high
xu_sb15_th2     sb15  th2_xb  th2_zb  th2_yb  vdd  vss  deskew_unit15_high
xu_sb15_th4     sb15  th4_xb  th4_zb  th4_yb  vdd  vss  deskew_unit15_high
xu_sb15_th6     sb15  th6_xb  th6_zb  th6_yb  vdd  vss  deskew_unit15_high
xu_sb15_code0   sb15  code0_xb  code0_zb  code0_yb  vdd  vss  deskew_unit15_high

* sb16, idles low
xu_sb16_th2     sb16  th2_x   th2_z   th2_y   vss       deskew_unit16_low
xu_sb16_th4     sb16  th4_x   th4_z   th4_y   vss       deskew_unit16_low
xu_sb16_th6     sb16  th6_x   th6_z   th6_y   vss       deskew_unit16_low

.ends deskew
