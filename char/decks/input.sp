* Input to Z: CLK high, the moving input rises, the others held in one side state
@HEADER@
.param input_ramp=50p load=10f step=10p stop=4n clock_at=0.5n rise_at=1.5n

VDD vdd 0 {vdd}
VCLK clk 0 PWL(0 0 {clock_at-25p} 0 {clock_at+25p} {vdd})
VDRIVE drive 0 PWL(0 0 {rise_at-input_ramp/2} 0 {rise_at+input_ramp/2} {vdd})
@INPUTS@
@CELL@
CLOAD z 0 {load}

.tran {step} {stop}

.meas tran delay_rise trig v(drive) val={vdd/2} rise=1 targ v(z) val={vdd/2} rise=1
.meas tran slew_rise trig v(z) val={0.2*vdd} rise=1 targ v(z) val={0.8*vdd} rise=1

.meas tran energy_rise integ par('-v(vdd)*i(VDD)') from={rise_at-input_ramp} to={stop}
.meas tran current_before find par('-i(VDD)') at={rise_at-input_ramp}
.meas tran current_after find par('-i(VDD)') at={stop-step}
.end
