* ------------------------------------------------------------------------
* pad_dqs.sp: behavioural stand-in, strobe pads with idle pull-up
* ------------------------------------------------------------------------
.subckt pad_dqs pad_t pad_c out_t out_c vdd vss
xtrue  pad_t out_t vdd vss pad_dq
xcomp  pad_c out_c vdd vss pad_dq
rpull  vdd pad_c 1.5k
.ends pad_dqs
