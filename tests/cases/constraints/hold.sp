Hold of domino_or4_fdl_1 for A falling after CLK rises
.lib @MODELS@ @CORNER@
.temp @TEMPERATURE@
.include domino_or4_fdl_1.spice

.param vdd=@VDD@
.param input_slew=@INPUT_SLEW@ clk_slew=@CLK_SLEW@
.param hold=@HOLD@

* A Liberty slew is the 20 % to 80 % time, so the rail-to-rail ramp lasts slew/0.6.
.param input_ramp={input_slew/0.6} clk_ramp={clk_slew/0.6}
.param load=@LOAD@

* CLK crosses VDD/2 at tclk and A at tfall. The evaluate phase ends at tend.
* Near the hold, Z rises slowly at a heavy load, and a short phase raises the hold (README.md).
.param tclk=1.5n tevaluate=@EVALUATE@
.param tfall={tclk + hold} tend={tclk + tevaluate}

* A is high through the precharge, and B, C and D are low throughout.
VDD VDD 0 {vdd}
VCLK CLK 0 PWL(0 0 {tclk - clk_ramp/2} 0 {tclk + clk_ramp/2} {vdd})
VA A 0 PWL(0 {vdd} {tfall - input_ramp/2} {vdd} {tfall + input_ramp/2} 0)
XCELL Z A 0 0 0 CLK VDD 0 domino_or4_fdl_1
CLOAD Z 0 {load}

.meas tran clk_half when v(CLK)={vdd/2} rise=1
.meas tran a_half when v(A)={vdd/2} fall=1
.meas tran z_peak max v(Z) from={tclk} to={tend}
.meas tran z_end find v(Z) at={tend}

* ngspice 45 can give up at the stop time on a last step of about 1e-24 s ("Timestep too small").
* The run therefore goes 0.1 ns past the evaluate phase, and the measures, which ngspice takes after
* tran, still see the whole phase. If a run stops before tend, z_end fails.
.csparam tstop={tend + 0.1n}

.control
tran 1p $&tstop 0 1p
.endc
.end
