Inputs that fall while CLK is high, domino_or4_fdl_1 beside its Verilog model

* The test gives load, fall and together. Both ramps are 18.6 ps from 20 % to 80 %, the first slew
* of the constraint tables, so each lasts 31 ps from rail to rail.
.param slew=18.6p ramp={slew/0.6}

* CLK crosses VDD/2 at tclk and again, falling, at tend. A crosses it at tclk + fall, and with
* together=1 B, C and D fall with A. With together=0 they stay low.
.param tclk=1.5n tevaluate=5n
.param tfall={tclk + fall} tend={tclk + tevaluate} tread={tend - ramp/2}

VDD VDD 0 {vdd}
VCLK CLK 0 PWL(0 0 {tclk - ramp/2} 0 {tclk + ramp/2} {vdd} {tread} {vdd} {tend + ramp/2} 0)
VA A 0 PWL(0 {vdd} {tfall - ramp/2} {vdd} {tfall + ramp/2} 0)
VB B 0 PWL(0 {together*vdd} {tfall - ramp/2} {together*vdd} {tfall + ramp/2} 0)
VC C 0 PWL(0 {together*vdd} {tfall - ramp/2} {together*vdd} {tfall + ramp/2} 0)
VD D 0 PWL(0 {together*vdd} {tfall - ramp/2} {together*vdd} {tfall + ramp/2} 0)
XCELL Z A B C D CLK VDD 0 domino_or4_fdl_1
CLOAD Z 0 {load}

* Z is read where the CLK fall begins.
.meas tran z_read find v(Z) at={tread}

* As in the constraint decks, the run goes on past the last edge so that ngspice does not give up
* on a tiny last step at the stop time. quit keeps batch mode from running the deck a second time.
.csparam tstop={tend + 0.2n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p $&tstop 0 1p
wrdata waves.txt v(CLK) v(Z)
quit
.endc
.end
