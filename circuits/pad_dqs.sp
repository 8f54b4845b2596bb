* ------------------------------------------------------------------------
* pad_dqs.sp: DQS pad pair with idle pull-up
* ------------------------------------------------------------------------

.subckt pad_dqs pad_t pad_c out_t out_c vdd vss

* true and complement legs
xleg_t  pad_t out_t vdd vss pad_dq
xleg_c  pad_c out_c vdd vss pad_dq

* idle pull-up
* about 1.5 kohm, so an undriven pad_c sits near 46 mV above pad_t
xrpull  vdd pad_c vss rppd w=1e-6 l=5.5e-6

.ends pad_dqs
