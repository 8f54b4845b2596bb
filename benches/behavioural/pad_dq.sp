* ------------------------------------------------------------------------
* pad_dq.sp: behavioural stand-in, pad with ODT
* ------------------------------------------------------------------------
.subckt pad_dq pad out vdd vss
cpad pad vss 0.3p
rodt pad vss 60
rin  pad out 10
.ends pad_dq
