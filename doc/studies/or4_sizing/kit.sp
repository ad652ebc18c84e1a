OR4 sizing study: @CELL@ at @CORNER@
.lib cornerMOSlv.lib @MODELS@
.include @NETLIST@
.temp @TEMP@
.param vdd=@VDD@
VDD VDD 0 {vdd}

VA A 0 PWL(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
VB B 0 0
VC C 0 0
VD D 0 0
XKIT X A B C D VDD 0 @CELL@
CKIT X 0 @LOAD@

.tran 2p 5n
.control
* ngspice otherwise starts two OpenMP threads for the OSDI models
set num_threads=1

run
meas tran a_x_rise trig v(A) val=@HALF@ rise=1 targ v(X) val=@HALF@ rise=1
meas tran a_x_fall trig v(A) val=@HALF@ fall=1 targ v(X) val=@HALF@ fall=1
print a_x_rise a_x_fall
.endc
.end
