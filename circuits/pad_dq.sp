* ------------------------------------------------------------------------
* pad_dq.sp: DQ pad with ESD diodes and ODT
* ------------------------------------------------------------------------

.subckt pad_dq pad out vdd vss

* pad and ESD
* 0.2 pF for the bond pad and its routing (estimate), the diodes add their own
cpad   pad vss 0.2p
xesdp  vdd pad vss diodevdd_2kv
xesdn  vdd pad vss diodevss_2kv

* termination
* 60 ohm at typical, 10 um x 2.04 um, heads included
xrodt  pad vss vss rppd w=10e-6 l=2.04e-6

* input resistor
* 100 ohm ahead of the receiver gates, a few fF of gate load
xrin   pad out vss rppd w=2e-6 l=0.5e-6

.ends pad_dq
