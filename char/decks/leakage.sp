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

* Every source counts, since a high gate leaks into its driver as well.
.meas tran current find par('-i(VDD) - {clock_level}*i(VCLK)@INPUT_CURRENT@') at={stop-step}
.end
