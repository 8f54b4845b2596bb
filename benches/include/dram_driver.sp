* ------------------------------------------------------------------------
* dram_driver.sp: bench DRAM output driver, 40 ohm
* ------------------------------------------------------------------------

.subckt dram_driver pad level en vddq rout=40 cpad=200f

* Pull-up and pull-down conductances
* Splitting the Thevenin source into two conductances draws the high level
* from vddq. Together they give vddq*level behind rout while en is 1, and
* no current at all (high impedance) while en is 0.
bup   vddq pad  i = {1/rout} * max(0, min(1, v(en))) * max(0, min(1, v(level)))     * (v(vddq) - v(pad))
bdown pad  0    i = {1/rout} * max(0, min(1, v(en))) * (1 - max(0, min(1, v(level)))) * v(pad)

* Pad and ESD capacitance
cpad  pad  0    {cpad}

.ends dram_driver
