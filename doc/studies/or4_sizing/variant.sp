OR4 sizing study: @CELL@ at @CORNER@
.lib cornerMOSlv.lib @MODELS@
.include @NETLIST@
.temp @TEMP@
.param vdd=@VDD@ amp=0
VDD VDD 0 {vdd}

* Delay instance. A is high before CLK rises, then CLK falls, then A falls in precharge
* and rises again 1 ns into the second evaluate.
VCLK CLK 0 PWL(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0)
VA A 0 PWL(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0 7n 0 7.05n {vdd})
VB B 0 0
VC C 0 0
VD D 0 0
XDELAY Z A B C D CLK VDD 0 @CELL@
CDELAY Z 0 @LOAD@

* Noise instance. Cycle 4 ns with evaluate from 2 to 4 ns, and all inputs pulsed 0.8 ns
* wide (20 % of the cycle) from 2.4 ns.
VCLK_NOISE CLK_NOISE 0 PULSE(0 {vdd} 2n 50p 50p 1.95n 4n)
VNOISE NOISE 0 PULSE(0 {amp} 2.4n 50p 50p 0.75n 4n)
XNOISE Z_NOISE NOISE NOISE NOISE NOISE CLK_NOISE VDD 0 @CELL@
CNOISE Z_NOISE 0 @LOAD@

.tran 2p 4n
.control
* ngspice otherwise starts two OpenMP threads for the OSDI models
set num_threads=1

* These vectors must exist before the first run, so that they live in the const plot
* and every later transient still sees them.
let ung_low = 0
let ung_high = @VDD@
let ung_v = 0
let step = 0

* Bisect the noise amplitude
while step < @UNG_STEPS@
  let ung_v = (ung_low + ung_high) / 2
  alterparam amp = $&ung_v
  reset
  run
  meas tran z_peak max v(Z_NOISE) from=2n to=4n
  if z_peak > ung_v
    let ung_high = ung_v
  else
    let ung_low = ung_v
  end
  let step = step + 1
end
print ung_v ung_low ung_high

* Slope of Z just before CLK falls, at the low end of the bracket, in V/ns
alterparam amp = $&ung_low
reset
run
meas tran z_before find v(Z_NOISE) at=3.9n
meas tran z_end find v(Z_NOISE) at=3.99n
let z_slope = (z_end - z_before) / 0.09
print z_slope

* Delays
tran 2p 9n
meas tran clk_z_rise trig v(CLK) val=@HALF@ rise=1 targ v(Z) val=@HALF@ rise=1
meas tran clk_z_fall trig v(CLK) val=@HALF@ fall=1 targ v(Z) val=@HALF@ fall=1
meas tran a_z_rise trig v(A) val=@HALF@ td=6.5n rise=1 targ v(Z) val=@HALF@ td=6.5n rise=1
print clk_z_rise clk_z_fall a_z_rise
.endc
.end
