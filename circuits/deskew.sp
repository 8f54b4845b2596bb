* ------------------------------------------------------------------------
* deskew.sp: per-bit data delay, 6-bit switched-capacitor trim
* ------------------------------------------------------------------------

.subckt deskew in inb code5 code4 code3 code2 code1 code0 out outb vdd vss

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

* binary complements for the PMOS switches, static, minimum devices
xn_code2b     code2b    code2   vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_code2b     code2b    code2   vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xn_code1b     code1b    code1   vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_code1b     code1b    code1   vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u
xn_code0b     code0b    code0   vss     vss   sg13_lv_nmos  w=0.3u    l=0.13u
xp_code0b     code0b    code0   vdd     vdd   sg13_lv_pmos  w=0.6u    l=0.13u

* ------------------------------------------------------------------------
* Chain from inb to out
* ------------------------------------------------------------------------

* stages, wn 0.45 um gives about 11 ps for one cap_cmim unit
* PMOS at twice the width balances both edges within 1 ps
* 17 stages invert, so each chain starts from the opposite input
xn_s1         s1        inb     vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_s1         s1        inb     vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_s2         s2        s1      vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_s2         s2        s1      vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_s3         s3        s2      vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_s3         s3        s2      vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_s4         s4        s3      vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_s4         s4        s3      vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_s5         s5        s4      vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_s5         s5        s4      vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_s6         s6        s5      vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_s6         s6        s5      vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_s7         s7        s6      vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_s7         s7        s6      vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_s8         s8        s7      vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_s8         s8        s7      vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_s9         s9        s8      vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_s9         s9        s8      vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_s10        s10       s9      vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_s10        s10       s9      vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_s11        s11       s10     vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_s11        s11       s10     vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_s12        s12       s11     vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_s12        s12       s11     vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_s13        s13       s12     vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_s13        s13       s12     vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_s14        s14       s13     vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_s14        s14       s13     vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_s15        s15       s14     vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_s15        s15       s14     vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
* twice the width for the output stage's gates on s16, which at single
* width took 40 ps from a lone one at ss_bcs
xn_s16        s16       s15     vss     vss   sg13_lv_nmos  w=0.9u    l=0.13u
xp_s16        s16       s15     vdd     vdd   sg13_lv_pmos  w=1.8u    l=0.13u
* output stage at four times the width for the slicer pair (about 17 fF)
* and 4 fF of wire, which holds the wider slicer's kickback voltage
xn_s17        out       s16     vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_s17        out       s16     vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u

* stage node wire, 0.5 fF estimate for the gate and four top plates
cw_s1          s1        vss     0.5f
cw_s2          s2        vss     0.5f
cw_s3          s3        vss     0.5f
cw_s4          s4        vss     0.5f
cw_s5          s5        vss     0.5f
cw_s6          s6        vss     0.5f
cw_s7          s7        vss     0.5f
cw_s8          s8        vss     0.5f
cw_s9          s9        vss     0.5f
cw_s10         s10       vss     0.5f
cw_s11         s11       vss     0.5f
cw_s12         s12       vss     0.5f
cw_s13         s13       vss     0.5f
cw_s14         s14       vss     0.5f
cw_s15         s15       vss     0.5f
cw_s16         s16       vss     0.5f

* switched loads, one minimum cap_cmim (2.1 fF) per LSB
* Each bottom plate switches to the rail that its node idles at (inb
* idles high, so s1, s3, .. idle low and s2, s4, .. high). An open
* unit's plate then rests at its switch's rail, and the node's swing
* from idle drives it towards the other rail.
* NMOS switch 0.3 um, RC near 8 ps against the unit at slow
* PMOS switch 0.6 um as two fingers on one drain, which matches the
* NMOS in on-resistance and plate junction, so both edges see the same
* load. One finger carries 1.6 times the NMOS's junction and gave 6 ps of
* rise minus fall (benches/deskew.sp at slow, schematic).
* s16 units are 1.69 um squares, 2.2 times the area. The wider stage 16
* and the output stage's gates hide part of a unit's slope there, and a
* minimum unit gave 0.455 of a step (benches/deskew.sp, schematic).
* A closed switch conducts in reverse on every data fall, when its plate
* is pushed past its rail, so rise minus fall moves from +3.6 ps at code
* 0 to -3.9 ps at code 63 (benches/deskew.sp at slow, schematic).
* Turning a switch off kicks its plate about 0.1 V past its rail, so
* codes still change between bursts.
* cw_ on each bottom plate is a 0.2 fF estimate for Metal5 and the via
* stack down to the switch, which the kit's cap_cmim model leaves out

* s1, idles low: th1 th3 th5 th7
xc_s1_th1        s1            b_s1_th1        cap_cmim  w=1.14u   l=1.14u
xs_s1_th1        b_s1_th1        th1    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s1_th1        b_s1_th1        vss    0.2f
xc_s1_th3        s1            b_s1_th3        cap_cmim  w=1.14u   l=1.14u
xs_s1_th3        b_s1_th3        th3    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s1_th3        b_s1_th3        vss    0.2f
xc_s1_th5        s1            b_s1_th5        cap_cmim  w=1.14u   l=1.14u
xs_s1_th5        b_s1_th5        th5    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s1_th5        b_s1_th5        vss    0.2f
xc_s1_th7        s1            b_s1_th7        cap_cmim  w=1.14u   l=1.14u
xs_s1_th7        b_s1_th7        th7    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s1_th7        b_s1_th7        vss    0.2f

* s2, idles high: th1 th3 th5 th7
xc_s2_th1        s2            b_s2_th1        cap_cmim  w=1.14u   l=1.14u
xs_s2_th1        b_s2_th1        th1b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s2_th1        b_s2_th1        vss    0.2f
xc_s2_th3        s2            b_s2_th3        cap_cmim  w=1.14u   l=1.14u
xs_s2_th3        b_s2_th3        th3b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s2_th3        b_s2_th3        vss    0.2f
xc_s2_th5        s2            b_s2_th5        cap_cmim  w=1.14u   l=1.14u
xs_s2_th5        b_s2_th5        th5b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s2_th5        b_s2_th5        vss    0.2f
xc_s2_th7        s2            b_s2_th7        cap_cmim  w=1.14u   l=1.14u
xs_s2_th7        b_s2_th7        th7b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s2_th7        b_s2_th7        vss    0.2f

* s3, idles low: th1 th3 th5 th7
xc_s3_th1        s3            b_s3_th1        cap_cmim  w=1.14u   l=1.14u
xs_s3_th1        b_s3_th1        th1    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s3_th1        b_s3_th1        vss    0.2f
xc_s3_th3        s3            b_s3_th3        cap_cmim  w=1.14u   l=1.14u
xs_s3_th3        b_s3_th3        th3    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s3_th3        b_s3_th3        vss    0.2f
xc_s3_th5        s3            b_s3_th5        cap_cmim  w=1.14u   l=1.14u
xs_s3_th5        b_s3_th5        th5    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s3_th5        b_s3_th5        vss    0.2f
xc_s3_th7        s3            b_s3_th7        cap_cmim  w=1.14u   l=1.14u
xs_s3_th7        b_s3_th7        th7    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s3_th7        b_s3_th7        vss    0.2f

* s4, idles high: th1 th3 th5 th7
xc_s4_th1        s4            b_s4_th1        cap_cmim  w=1.14u   l=1.14u
xs_s4_th1        b_s4_th1        th1b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s4_th1        b_s4_th1        vss    0.2f
xc_s4_th3        s4            b_s4_th3        cap_cmim  w=1.14u   l=1.14u
xs_s4_th3        b_s4_th3        th3b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s4_th3        b_s4_th3        vss    0.2f
xc_s4_th5        s4            b_s4_th5        cap_cmim  w=1.14u   l=1.14u
xs_s4_th5        b_s4_th5        th5b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s4_th5        b_s4_th5        vss    0.2f
xc_s4_th7        s4            b_s4_th7        cap_cmim  w=1.14u   l=1.14u
xs_s4_th7        b_s4_th7        th7b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s4_th7        b_s4_th7        vss    0.2f

* s5, idles low: th1 th3 th5 th7
xc_s5_th1        s5            b_s5_th1        cap_cmim  w=1.14u   l=1.14u
xs_s5_th1        b_s5_th1        th1    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s5_th1        b_s5_th1        vss    0.2f
xc_s5_th3        s5            b_s5_th3        cap_cmim  w=1.14u   l=1.14u
xs_s5_th3        b_s5_th3        th3    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s5_th3        b_s5_th3        vss    0.2f
xc_s5_th5        s5            b_s5_th5        cap_cmim  w=1.14u   l=1.14u
xs_s5_th5        b_s5_th5        th5    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s5_th5        b_s5_th5        vss    0.2f
xc_s5_th7        s5            b_s5_th7        cap_cmim  w=1.14u   l=1.14u
xs_s5_th7        b_s5_th7        th7    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s5_th7        b_s5_th7        vss    0.2f

* s6, idles high: th1 th3 th5 th7
xc_s6_th1        s6            b_s6_th1        cap_cmim  w=1.14u   l=1.14u
xs_s6_th1        b_s6_th1        th1b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s6_th1        b_s6_th1        vss    0.2f
xc_s6_th3        s6            b_s6_th3        cap_cmim  w=1.14u   l=1.14u
xs_s6_th3        b_s6_th3        th3b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s6_th3        b_s6_th3        vss    0.2f
xc_s6_th5        s6            b_s6_th5        cap_cmim  w=1.14u   l=1.14u
xs_s6_th5        b_s6_th5        th5b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s6_th5        b_s6_th5        vss    0.2f
xc_s6_th7        s6            b_s6_th7        cap_cmim  w=1.14u   l=1.14u
xs_s6_th7        b_s6_th7        th7b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s6_th7        b_s6_th7        vss    0.2f

* s7, idles low: th1 th3 th5 th7
xc_s7_th1        s7            b_s7_th1        cap_cmim  w=1.14u   l=1.14u
xs_s7_th1        b_s7_th1        th1    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s7_th1        b_s7_th1        vss    0.2f
xc_s7_th3        s7            b_s7_th3        cap_cmim  w=1.14u   l=1.14u
xs_s7_th3        b_s7_th3        th3    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s7_th3        b_s7_th3        vss    0.2f
xc_s7_th5        s7            b_s7_th5        cap_cmim  w=1.14u   l=1.14u
xs_s7_th5        b_s7_th5        th5    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s7_th5        b_s7_th5        vss    0.2f
xc_s7_th7        s7            b_s7_th7        cap_cmim  w=1.14u   l=1.14u
xs_s7_th7        b_s7_th7        th7    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s7_th7        b_s7_th7        vss    0.2f

* s8, idles high: th1 th3 th5 th7
xc_s8_th1        s8            b_s8_th1        cap_cmim  w=1.14u   l=1.14u
xs_s8_th1        b_s8_th1        th1b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s8_th1        b_s8_th1        vss    0.2f
xc_s8_th3        s8            b_s8_th3        cap_cmim  w=1.14u   l=1.14u
xs_s8_th3        b_s8_th3        th3b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s8_th3        b_s8_th3        vss    0.2f
xc_s8_th5        s8            b_s8_th5        cap_cmim  w=1.14u   l=1.14u
xs_s8_th5        b_s8_th5        th5b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s8_th5        b_s8_th5        vss    0.2f
xc_s8_th7        s8            b_s8_th7        cap_cmim  w=1.14u   l=1.14u
xs_s8_th7        b_s8_th7        th7b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s8_th7        b_s8_th7        vss    0.2f

* s9, idles low: th2 th4 th6 code2
xc_s9_th2        s9            b_s9_th2        cap_cmim  w=1.14u   l=1.14u
xs_s9_th2        b_s9_th2        th2    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s9_th2        b_s9_th2        vss    0.2f
xc_s9_th4        s9            b_s9_th4        cap_cmim  w=1.14u   l=1.14u
xs_s9_th4        b_s9_th4        th4    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s9_th4        b_s9_th4        vss    0.2f
xc_s9_th6        s9            b_s9_th6        cap_cmim  w=1.14u   l=1.14u
xs_s9_th6        b_s9_th6        th6    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s9_th6        b_s9_th6        vss    0.2f
xc_s9_code2      s9            b_s9_code2      cap_cmim  w=1.14u   l=1.14u
xs_s9_code2      b_s9_code2      code2  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s9_code2      b_s9_code2      vss    0.2f

* s10, idles high: th2 th4 th6 code2
xc_s10_th2       s10           b_s10_th2       cap_cmim  w=1.14u   l=1.14u
xs_s10_th2       b_s10_th2       th2b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s10_th2       b_s10_th2       vss    0.2f
xc_s10_th4       s10           b_s10_th4       cap_cmim  w=1.14u   l=1.14u
xs_s10_th4       b_s10_th4       th4b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s10_th4       b_s10_th4       vss    0.2f
xc_s10_th6       s10           b_s10_th6       cap_cmim  w=1.14u   l=1.14u
xs_s10_th6       b_s10_th6       th6b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s10_th6       b_s10_th6       vss    0.2f
xc_s10_code2     s10           b_s10_code2     cap_cmim  w=1.14u   l=1.14u
xs_s10_code2     b_s10_code2     code2b vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s10_code2     b_s10_code2     vss    0.2f

* s11, idles low: th2 th4 th6 code1
xc_s11_th2       s11           b_s11_th2       cap_cmim  w=1.14u   l=1.14u
xs_s11_th2       b_s11_th2       th2    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s11_th2       b_s11_th2       vss    0.2f
xc_s11_th4       s11           b_s11_th4       cap_cmim  w=1.14u   l=1.14u
xs_s11_th4       b_s11_th4       th4    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s11_th4       b_s11_th4       vss    0.2f
xc_s11_th6       s11           b_s11_th6       cap_cmim  w=1.14u   l=1.14u
xs_s11_th6       b_s11_th6       th6    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s11_th6       b_s11_th6       vss    0.2f
xc_s11_code1     s11           b_s11_code1     cap_cmim  w=1.14u   l=1.14u
xs_s11_code1     b_s11_code1     code1  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s11_code1     b_s11_code1     vss    0.2f

* s12, idles high: th2 th4 th6 code1
xc_s12_th2       s12           b_s12_th2       cap_cmim  w=1.14u   l=1.14u
xs_s12_th2       b_s12_th2       th2b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s12_th2       b_s12_th2       vss    0.2f
xc_s12_th4       s12           b_s12_th4       cap_cmim  w=1.14u   l=1.14u
xs_s12_th4       b_s12_th4       th4b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s12_th4       b_s12_th4       vss    0.2f
xc_s12_th6       s12           b_s12_th6       cap_cmim  w=1.14u   l=1.14u
xs_s12_th6       b_s12_th6       th6b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s12_th6       b_s12_th6       vss    0.2f
xc_s12_code1     s12           b_s12_code1     cap_cmim  w=1.14u   l=1.14u
xs_s12_code1     b_s12_code1     code1b vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s12_code1     b_s12_code1     vss    0.2f

* s13, idles low: th2 th4 th6 code2
xc_s13_th2       s13           b_s13_th2       cap_cmim  w=1.14u   l=1.14u
xs_s13_th2       b_s13_th2       th2    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s13_th2       b_s13_th2       vss    0.2f
xc_s13_th4       s13           b_s13_th4       cap_cmim  w=1.14u   l=1.14u
xs_s13_th4       b_s13_th4       th4    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s13_th4       b_s13_th4       vss    0.2f
xc_s13_th6       s13           b_s13_th6       cap_cmim  w=1.14u   l=1.14u
xs_s13_th6       b_s13_th6       th6    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s13_th6       b_s13_th6       vss    0.2f
xc_s13_code2     s13           b_s13_code2     cap_cmim  w=1.14u   l=1.14u
xs_s13_code2     b_s13_code2     code2  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s13_code2     b_s13_code2     vss    0.2f

* s14, idles high: th2 th4 th6 code2
xc_s14_th2       s14           b_s14_th2       cap_cmim  w=1.14u   l=1.14u
xs_s14_th2       b_s14_th2       th2b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s14_th2       b_s14_th2       vss    0.2f
xc_s14_th4       s14           b_s14_th4       cap_cmim  w=1.14u   l=1.14u
xs_s14_th4       b_s14_th4       th4b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s14_th4       b_s14_th4       vss    0.2f
xc_s14_th6       s14           b_s14_th6       cap_cmim  w=1.14u   l=1.14u
xs_s14_th6       b_s14_th6       th6b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s14_th6       b_s14_th6       vss    0.2f
xc_s14_code2     s14           b_s14_code2     cap_cmim  w=1.14u   l=1.14u
xs_s14_code2     b_s14_code2     code2b vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s14_code2     b_s14_code2     vss    0.2f

* s15, idles low: th2 th4 th6 code0
xc_s15_th2       s15           b_s15_th2       cap_cmim  w=1.14u   l=1.14u
xs_s15_th2       b_s15_th2       th2    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s15_th2       b_s15_th2       vss    0.2f
xc_s15_th4       s15           b_s15_th4       cap_cmim  w=1.14u   l=1.14u
xs_s15_th4       b_s15_th4       th4    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s15_th4       b_s15_th4       vss    0.2f
xc_s15_th6       s15           b_s15_th6       cap_cmim  w=1.14u   l=1.14u
xs_s15_th6       b_s15_th6       th6    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s15_th6       b_s15_th6       vss    0.2f
xc_s15_code0     s15           b_s15_code0     cap_cmim  w=1.14u   l=1.14u
xs_s15_code0     b_s15_code0     code0  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_s15_code0     b_s15_code0     vss    0.2f

* s16, idles high: th2 th4 th6
xc_s16_th2       s16           b_s16_th2       cap_cmim  w=1.69u   l=1.69u
xs_s16_th2       b_s16_th2       th2b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s16_th2       b_s16_th2       vss    0.2f
xc_s16_th4       s16           b_s16_th4       cap_cmim  w=1.69u   l=1.69u
xs_s16_th4       b_s16_th4       th4b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s16_th4       b_s16_th4       vss    0.2f
xc_s16_th6       s16           b_s16_th6       cap_cmim  w=1.69u   l=1.69u
xs_s16_th6       b_s16_th6       th6b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_s16_th6       b_s16_th6       vss    0.2f

* ------------------------------------------------------------------------
* Chain from in to outb
* ------------------------------------------------------------------------

* stages, wn 0.45 um gives about 11 ps for one cap_cmim unit
* PMOS at twice the width balances both edges within 1 ps
* 17 stages invert, so each chain starts from the opposite input
xn_sb1        sb1       in      vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_sb1        sb1       in      vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_sb2        sb2       sb1     vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_sb2        sb2       sb1     vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_sb3        sb3       sb2     vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_sb3        sb3       sb2     vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_sb4        sb4       sb3     vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_sb4        sb4       sb3     vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_sb5        sb5       sb4     vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_sb5        sb5       sb4     vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_sb6        sb6       sb5     vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_sb6        sb6       sb5     vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_sb7        sb7       sb6     vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_sb7        sb7       sb6     vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_sb8        sb8       sb7     vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_sb8        sb8       sb7     vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_sb9        sb9       sb8     vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_sb9        sb9       sb8     vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_sb10       sb10      sb9     vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_sb10       sb10      sb9     vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_sb11       sb11      sb10    vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_sb11       sb11      sb10    vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_sb12       sb12      sb11    vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_sb12       sb12      sb11    vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_sb13       sb13      sb12    vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_sb13       sb13      sb12    vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_sb14       sb14      sb13    vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_sb14       sb14      sb13    vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
xn_sb15       sb15      sb14    vss     vss   sg13_lv_nmos  w=0.45u   l=0.13u
xp_sb15       sb15      sb14    vdd     vdd   sg13_lv_pmos  w=0.9u    l=0.13u
* twice the width for the output stage's gates on sb16, which at single
* width took 40 ps from a lone one at ss_bcs
xn_sb16       sb16      sb15    vss     vss   sg13_lv_nmos  w=0.9u    l=0.13u
xp_sb16       sb16      sb15    vdd     vdd   sg13_lv_pmos  w=1.8u    l=0.13u
* output stage at four times the width for the slicer pair (about 17 fF)
* and 4 fF of wire, which holds the wider slicer's kickback voltage
xn_sb17       outb      sb16    vss     vss   sg13_lv_nmos  w=1.8u    l=0.13u
xp_sb17       outb      sb16    vdd     vdd   sg13_lv_pmos  w=3.6u    l=0.13u

* stage node wire, 0.5 fF estimate for the gate and four top plates
cw_sb1         sb1       vss     0.5f
cw_sb2         sb2       vss     0.5f
cw_sb3         sb3       vss     0.5f
cw_sb4         sb4       vss     0.5f
cw_sb5         sb5       vss     0.5f
cw_sb6         sb6       vss     0.5f
cw_sb7         sb7       vss     0.5f
cw_sb8         sb8       vss     0.5f
cw_sb9         sb9       vss     0.5f
cw_sb10        sb10      vss     0.5f
cw_sb11        sb11      vss     0.5f
cw_sb12        sb12      vss     0.5f
cw_sb13        sb13      vss     0.5f
cw_sb14        sb14      vss     0.5f
cw_sb15        sb15      vss     0.5f
cw_sb16        sb16      vss     0.5f

* switched loads, one minimum cap_cmim (2.1 fF) per LSB
* as in the chain from inb, with sb1, sb3, .. idling high (in idles low)

* sb1, idles high: th1 th3 th5 th7
xc_sb1_th1       sb1           b_sb1_th1       cap_cmim  w=1.14u   l=1.14u
xs_sb1_th1       b_sb1_th1       th1b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb1_th1       b_sb1_th1       vss    0.2f
xc_sb1_th3       sb1           b_sb1_th3       cap_cmim  w=1.14u   l=1.14u
xs_sb1_th3       b_sb1_th3       th3b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb1_th3       b_sb1_th3       vss    0.2f
xc_sb1_th5       sb1           b_sb1_th5       cap_cmim  w=1.14u   l=1.14u
xs_sb1_th5       b_sb1_th5       th5b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb1_th5       b_sb1_th5       vss    0.2f
xc_sb1_th7       sb1           b_sb1_th7       cap_cmim  w=1.14u   l=1.14u
xs_sb1_th7       b_sb1_th7       th7b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb1_th7       b_sb1_th7       vss    0.2f

* sb2, idles low: th1 th3 th5 th7
xc_sb2_th1       sb2           b_sb2_th1       cap_cmim  w=1.14u   l=1.14u
xs_sb2_th1       b_sb2_th1       th1    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb2_th1       b_sb2_th1       vss    0.2f
xc_sb2_th3       sb2           b_sb2_th3       cap_cmim  w=1.14u   l=1.14u
xs_sb2_th3       b_sb2_th3       th3    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb2_th3       b_sb2_th3       vss    0.2f
xc_sb2_th5       sb2           b_sb2_th5       cap_cmim  w=1.14u   l=1.14u
xs_sb2_th5       b_sb2_th5       th5    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb2_th5       b_sb2_th5       vss    0.2f
xc_sb2_th7       sb2           b_sb2_th7       cap_cmim  w=1.14u   l=1.14u
xs_sb2_th7       b_sb2_th7       th7    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb2_th7       b_sb2_th7       vss    0.2f

* sb3, idles high: th1 th3 th5 th7
xc_sb3_th1       sb3           b_sb3_th1       cap_cmim  w=1.14u   l=1.14u
xs_sb3_th1       b_sb3_th1       th1b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb3_th1       b_sb3_th1       vss    0.2f
xc_sb3_th3       sb3           b_sb3_th3       cap_cmim  w=1.14u   l=1.14u
xs_sb3_th3       b_sb3_th3       th3b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb3_th3       b_sb3_th3       vss    0.2f
xc_sb3_th5       sb3           b_sb3_th5       cap_cmim  w=1.14u   l=1.14u
xs_sb3_th5       b_sb3_th5       th5b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb3_th5       b_sb3_th5       vss    0.2f
xc_sb3_th7       sb3           b_sb3_th7       cap_cmim  w=1.14u   l=1.14u
xs_sb3_th7       b_sb3_th7       th7b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb3_th7       b_sb3_th7       vss    0.2f

* sb4, idles low: th1 th3 th5 th7
xc_sb4_th1       sb4           b_sb4_th1       cap_cmim  w=1.14u   l=1.14u
xs_sb4_th1       b_sb4_th1       th1    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb4_th1       b_sb4_th1       vss    0.2f
xc_sb4_th3       sb4           b_sb4_th3       cap_cmim  w=1.14u   l=1.14u
xs_sb4_th3       b_sb4_th3       th3    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb4_th3       b_sb4_th3       vss    0.2f
xc_sb4_th5       sb4           b_sb4_th5       cap_cmim  w=1.14u   l=1.14u
xs_sb4_th5       b_sb4_th5       th5    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb4_th5       b_sb4_th5       vss    0.2f
xc_sb4_th7       sb4           b_sb4_th7       cap_cmim  w=1.14u   l=1.14u
xs_sb4_th7       b_sb4_th7       th7    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb4_th7       b_sb4_th7       vss    0.2f

* sb5, idles high: th1 th3 th5 th7
xc_sb5_th1       sb5           b_sb5_th1       cap_cmim  w=1.14u   l=1.14u
xs_sb5_th1       b_sb5_th1       th1b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb5_th1       b_sb5_th1       vss    0.2f
xc_sb5_th3       sb5           b_sb5_th3       cap_cmim  w=1.14u   l=1.14u
xs_sb5_th3       b_sb5_th3       th3b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb5_th3       b_sb5_th3       vss    0.2f
xc_sb5_th5       sb5           b_sb5_th5       cap_cmim  w=1.14u   l=1.14u
xs_sb5_th5       b_sb5_th5       th5b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb5_th5       b_sb5_th5       vss    0.2f
xc_sb5_th7       sb5           b_sb5_th7       cap_cmim  w=1.14u   l=1.14u
xs_sb5_th7       b_sb5_th7       th7b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb5_th7       b_sb5_th7       vss    0.2f

* sb6, idles low: th1 th3 th5 th7
xc_sb6_th1       sb6           b_sb6_th1       cap_cmim  w=1.14u   l=1.14u
xs_sb6_th1       b_sb6_th1       th1    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb6_th1       b_sb6_th1       vss    0.2f
xc_sb6_th3       sb6           b_sb6_th3       cap_cmim  w=1.14u   l=1.14u
xs_sb6_th3       b_sb6_th3       th3    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb6_th3       b_sb6_th3       vss    0.2f
xc_sb6_th5       sb6           b_sb6_th5       cap_cmim  w=1.14u   l=1.14u
xs_sb6_th5       b_sb6_th5       th5    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb6_th5       b_sb6_th5       vss    0.2f
xc_sb6_th7       sb6           b_sb6_th7       cap_cmim  w=1.14u   l=1.14u
xs_sb6_th7       b_sb6_th7       th7    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb6_th7       b_sb6_th7       vss    0.2f

* sb7, idles high: th1 th3 th5 th7
xc_sb7_th1       sb7           b_sb7_th1       cap_cmim  w=1.14u   l=1.14u
xs_sb7_th1       b_sb7_th1       th1b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb7_th1       b_sb7_th1       vss    0.2f
xc_sb7_th3       sb7           b_sb7_th3       cap_cmim  w=1.14u   l=1.14u
xs_sb7_th3       b_sb7_th3       th3b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb7_th3       b_sb7_th3       vss    0.2f
xc_sb7_th5       sb7           b_sb7_th5       cap_cmim  w=1.14u   l=1.14u
xs_sb7_th5       b_sb7_th5       th5b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb7_th5       b_sb7_th5       vss    0.2f
xc_sb7_th7       sb7           b_sb7_th7       cap_cmim  w=1.14u   l=1.14u
xs_sb7_th7       b_sb7_th7       th7b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb7_th7       b_sb7_th7       vss    0.2f

* sb8, idles low: th1 th3 th5 th7
xc_sb8_th1       sb8           b_sb8_th1       cap_cmim  w=1.14u   l=1.14u
xs_sb8_th1       b_sb8_th1       th1    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb8_th1       b_sb8_th1       vss    0.2f
xc_sb8_th3       sb8           b_sb8_th3       cap_cmim  w=1.14u   l=1.14u
xs_sb8_th3       b_sb8_th3       th3    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb8_th3       b_sb8_th3       vss    0.2f
xc_sb8_th5       sb8           b_sb8_th5       cap_cmim  w=1.14u   l=1.14u
xs_sb8_th5       b_sb8_th5       th5    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb8_th5       b_sb8_th5       vss    0.2f
xc_sb8_th7       sb8           b_sb8_th7       cap_cmim  w=1.14u   l=1.14u
xs_sb8_th7       b_sb8_th7       th7    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb8_th7       b_sb8_th7       vss    0.2f

* sb9, idles high: th2 th4 th6 code2
xc_sb9_th2       sb9           b_sb9_th2       cap_cmim  w=1.14u   l=1.14u
xs_sb9_th2       b_sb9_th2       th2b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb9_th2       b_sb9_th2       vss    0.2f
xc_sb9_th4       sb9           b_sb9_th4       cap_cmim  w=1.14u   l=1.14u
xs_sb9_th4       b_sb9_th4       th4b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb9_th4       b_sb9_th4       vss    0.2f
xc_sb9_th6       sb9           b_sb9_th6       cap_cmim  w=1.14u   l=1.14u
xs_sb9_th6       b_sb9_th6       th6b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb9_th6       b_sb9_th6       vss    0.2f
xc_sb9_code2     sb9           b_sb9_code2     cap_cmim  w=1.14u   l=1.14u
xs_sb9_code2     b_sb9_code2     code2b vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb9_code2     b_sb9_code2     vss    0.2f

* sb10, idles low: th2 th4 th6 code2
xc_sb10_th2      sb10          b_sb10_th2      cap_cmim  w=1.14u   l=1.14u
xs_sb10_th2      b_sb10_th2      th2    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb10_th2      b_sb10_th2      vss    0.2f
xc_sb10_th4      sb10          b_sb10_th4      cap_cmim  w=1.14u   l=1.14u
xs_sb10_th4      b_sb10_th4      th4    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb10_th4      b_sb10_th4      vss    0.2f
xc_sb10_th6      sb10          b_sb10_th6      cap_cmim  w=1.14u   l=1.14u
xs_sb10_th6      b_sb10_th6      th6    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb10_th6      b_sb10_th6      vss    0.2f
xc_sb10_code2    sb10          b_sb10_code2    cap_cmim  w=1.14u   l=1.14u
xs_sb10_code2    b_sb10_code2    code2  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb10_code2    b_sb10_code2    vss    0.2f

* sb11, idles high: th2 th4 th6 code1
xc_sb11_th2      sb11          b_sb11_th2      cap_cmim  w=1.14u   l=1.14u
xs_sb11_th2      b_sb11_th2      th2b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb11_th2      b_sb11_th2      vss    0.2f
xc_sb11_th4      sb11          b_sb11_th4      cap_cmim  w=1.14u   l=1.14u
xs_sb11_th4      b_sb11_th4      th4b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb11_th4      b_sb11_th4      vss    0.2f
xc_sb11_th6      sb11          b_sb11_th6      cap_cmim  w=1.14u   l=1.14u
xs_sb11_th6      b_sb11_th6      th6b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb11_th6      b_sb11_th6      vss    0.2f
xc_sb11_code1    sb11          b_sb11_code1    cap_cmim  w=1.14u   l=1.14u
xs_sb11_code1    b_sb11_code1    code1b vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb11_code1    b_sb11_code1    vss    0.2f

* sb12, idles low: th2 th4 th6 code1
xc_sb12_th2      sb12          b_sb12_th2      cap_cmim  w=1.14u   l=1.14u
xs_sb12_th2      b_sb12_th2      th2    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb12_th2      b_sb12_th2      vss    0.2f
xc_sb12_th4      sb12          b_sb12_th4      cap_cmim  w=1.14u   l=1.14u
xs_sb12_th4      b_sb12_th4      th4    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb12_th4      b_sb12_th4      vss    0.2f
xc_sb12_th6      sb12          b_sb12_th6      cap_cmim  w=1.14u   l=1.14u
xs_sb12_th6      b_sb12_th6      th6    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb12_th6      b_sb12_th6      vss    0.2f
xc_sb12_code1    sb12          b_sb12_code1    cap_cmim  w=1.14u   l=1.14u
xs_sb12_code1    b_sb12_code1    code1  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb12_code1    b_sb12_code1    vss    0.2f

* sb13, idles high: th2 th4 th6 code2
xc_sb13_th2      sb13          b_sb13_th2      cap_cmim  w=1.14u   l=1.14u
xs_sb13_th2      b_sb13_th2      th2b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb13_th2      b_sb13_th2      vss    0.2f
xc_sb13_th4      sb13          b_sb13_th4      cap_cmim  w=1.14u   l=1.14u
xs_sb13_th4      b_sb13_th4      th4b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb13_th4      b_sb13_th4      vss    0.2f
xc_sb13_th6      sb13          b_sb13_th6      cap_cmim  w=1.14u   l=1.14u
xs_sb13_th6      b_sb13_th6      th6b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb13_th6      b_sb13_th6      vss    0.2f
xc_sb13_code2    sb13          b_sb13_code2    cap_cmim  w=1.14u   l=1.14u
xs_sb13_code2    b_sb13_code2    code2b vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb13_code2    b_sb13_code2    vss    0.2f

* sb14, idles low: th2 th4 th6 code2
xc_sb14_th2      sb14          b_sb14_th2      cap_cmim  w=1.14u   l=1.14u
xs_sb14_th2      b_sb14_th2      th2    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb14_th2      b_sb14_th2      vss    0.2f
xc_sb14_th4      sb14          b_sb14_th4      cap_cmim  w=1.14u   l=1.14u
xs_sb14_th4      b_sb14_th4      th4    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb14_th4      b_sb14_th4      vss    0.2f
xc_sb14_th6      sb14          b_sb14_th6      cap_cmim  w=1.14u   l=1.14u
xs_sb14_th6      b_sb14_th6      th6    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb14_th6      b_sb14_th6      vss    0.2f
xc_sb14_code2    sb14          b_sb14_code2    cap_cmim  w=1.14u   l=1.14u
xs_sb14_code2    b_sb14_code2    code2  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb14_code2    b_sb14_code2    vss    0.2f

* sb15, idles high: th2 th4 th6 code0
xc_sb15_th2      sb15          b_sb15_th2      cap_cmim  w=1.14u   l=1.14u
xs_sb15_th2      b_sb15_th2      th2b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb15_th2      b_sb15_th2      vss    0.2f
xc_sb15_th4      sb15          b_sb15_th4      cap_cmim  w=1.14u   l=1.14u
xs_sb15_th4      b_sb15_th4      th4b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb15_th4      b_sb15_th4      vss    0.2f
xc_sb15_th6      sb15          b_sb15_th6      cap_cmim  w=1.14u   l=1.14u
xs_sb15_th6      b_sb15_th6      th6b   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb15_th6      b_sb15_th6      vss    0.2f
xc_sb15_code0    sb15          b_sb15_code0    cap_cmim  w=1.14u   l=1.14u
xs_sb15_code0    b_sb15_code0    code0b vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=2
cw_sb15_code0    b_sb15_code0    vss    0.2f

* sb16, idles low: th2 th4 th6
xc_sb16_th2      sb16          b_sb16_th2      cap_cmim  w=1.69u   l=1.69u
xs_sb16_th2      b_sb16_th2      th2    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb16_th2      b_sb16_th2      vss    0.2f
xc_sb16_th4      sb16          b_sb16_th4      cap_cmim  w=1.69u   l=1.69u
xs_sb16_th4      b_sb16_th4      th4    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb16_th4      b_sb16_th4      vss    0.2f
xc_sb16_th6      sb16          b_sb16_th6      cap_cmim  w=1.69u   l=1.69u
xs_sb16_th6      b_sb16_th6      th6    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u
cw_sb16_th6      b_sb16_th6      vss    0.2f

.ends deskew
