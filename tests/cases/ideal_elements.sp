* ------------------------------------------------------------------------
* ideal_elements.sp: a block with every kind of stand-in
* ------------------------------------------------------------------------
.subckt broken in out vdd vss
vshift  in mid 0.1
ibias   vdd mid 20u
bgain   out 0 v = 4 * v(mid)
eamp    out2 0 mid 0 4
gtrans  out3 0 mid 0 1m
sswitch out4 0 mid 0 switchmodel
rideal  out vss 1k
tdelay  out 0 out5 0 z0=50 td=100p
cload   out vss 10f
xgood   out in vss vss sg13_lv_nmos w=1u l=0.13u
cw_wire out vss 5f
.ends broken
