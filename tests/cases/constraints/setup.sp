Setup of domino_or4_fdl_1 for inputs that fall before CLK rises
.lib @MODELS@ @CORNER@
.temp @TEMPERATURE@
.include domino_or4_fdl_1.spice

.param vdd=@VDD@
.param input_slew=@INPUT_SLEW@ clk_slew=@CLK_SLEW@
.param setup=@SETUP@

* With together=1, B, C and D fall with A. With together=0 they stay low.
.param together=@TOGETHER@

* A Liberty slew is the 20 % to 80 % time, so the rail-to-rail ramp lasts slew/0.6.
.param input_ramp={input_slew/0.6} clk_ramp={clk_slew/0.6}
.param load=@LOAD@

* CLK crosses VDD/2 at tclk and the inputs at tfall. The evaluate phase ends at tend, as in hold.sp.
.param tclk=1.5n tevaluate=@EVALUATE@
.param tfall={tclk - setup} tend={tclk + tevaluate}

VDD VDD 0 {vdd}
VCLK CLK 0 PWL(0 0 {tclk - clk_ramp/2} 0 {tclk + clk_ramp/2} {vdd})
VA A 0 PWL(0 {vdd} {tfall - input_ramp/2} {vdd} {tfall + input_ramp/2} 0)
VB B 0 PWL(0 {together*vdd} {tfall - input_ramp/2} {together*vdd} {tfall + input_ramp/2} 0)
VC C 0 PWL(0 {together*vdd} {tfall - input_ramp/2} {together*vdd} {tfall + input_ramp/2} 0)
VD D 0 PWL(0 {together*vdd} {tfall - input_ramp/2} {together*vdd} {tfall + input_ramp/2} 0)
XCELL Z A B C D CLK VDD 0 domino_or4_fdl_1
CLOAD Z 0 {load}

.meas tran clk_half when v(CLK)={vdd/2} rise=1
.meas tran a_half when v(A)={vdd/2} fall=1
.meas tran b_level find v(B) at={tfall - input_ramp}
.meas tran z_peak max v(Z) from={tclk} to={tend}
.meas tran z_end find v(Z) at={tend}

* ngspice 45 can give up at the stop time on a last step of about 1e-24 s ("Timestep too small").
* The run therefore goes 0.1 ns past the evaluate phase, and the measures, which ngspice takes after
* tran, still see the whole phase. If a run stops before tend, z_end fails.
.csparam tstop={tend + 0.1n}

.control
set wr_singlescale
set wr_vecnames
tran 1p $&tstop 0 1p
wrdata waves.txt v(CLK) v(A) v(Z)
.endc
.end
