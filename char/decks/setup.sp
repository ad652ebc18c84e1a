* Setup of falling inputs to the CLK rise: the moving inputs fall near the CLK rise, and Z must stay low
@HEADER@
.param input_ramp=50p clock_ramp=50p load=65f step=10p stop=4n fall_at=1.5n clock_at=1.5n

VDD vdd 0 {vdd}
VCLK clk 0 PWL(0 0 {clock_at-clock_ramp/2} 0 {clock_at+clock_ramp/2} {vdd})
VDRIVE drive 0 PWL(0 {vdd} {fall_at-input_ramp/2} {vdd} {fall_at+input_ramp/2} 0)
@INPUTS@
@CELL@
CLOAD z 0 {load}

.tran {step} {stop}

.meas tran z_peak max v(z) from={clock_at-clock_ramp/2} to={stop}
.end
