* Leakage: the cell held in one state, the supply current read once everything has settled
@HEADER@
.param clock_level=0 step=10p stop=2n

VDD vdd 0 {vdd}
VCLK clk 0 {clock_level*vdd}
VDRIVE drive 0 0
@INPUTS@
@CELL@

* With CLK high and every input low, DYN is held by the keeper alone, and the operating point could
* settle with DYN low as well.
.nodeset v(xcell.dyn)={vdd}

.tran {step} {stop}

.meas tran current find par('-i(VDD)') at={stop-step}
.end
