* CLK to Z: evaluate on the CLK rise, precharge on the CLK fall, inputs held in one side state
@HEADER@
.param clock_ramp=50p load=10f step=10p stop=6n rise_at=1n fall_at=3n

VDD vdd 0 {vdd}
VCLK clk 0 PWL(0 0 {rise_at-clock_ramp/2} 0 {rise_at+clock_ramp/2} {vdd} {fall_at-clock_ramp/2} {vdd} {fall_at+clock_ramp/2} 0)
VDRIVE drive 0 0
@INPUTS@
@CELL@
CLOAD z 0 {load}

.tran {step} {stop}

.meas tran delay_rise trig v(clk) val={vdd/2} rise=1 targ v(z) val={vdd/2} rise=1
.meas tran slew_rise trig v(z) val={0.2*vdd} rise=1 targ v(z) val={0.8*vdd} rise=1
.meas tran delay_fall trig v(clk) val={vdd/2} fall=1 targ v(z) val={vdd/2} fall=1
.meas tran slew_fall trig v(z) val={0.8*vdd} fall=1 targ v(z) val={0.2*vdd} fall=1

* Supply energy of each edge. The windows meet between the edges, where the cell is settled.
.meas tran energy_rise integ par('-v(vdd)*i(VDD)') from={rise_at-clock_ramp} to={fall_at-clock_ramp}
.meas tran energy_fall integ par('-v(vdd)*i(VDD)') from={fall_at-clock_ramp} to={stop}
.meas tran current_before find par('-i(VDD)') at={rise_at-clock_ramp}
.meas tran current_between find par('-i(VDD)') at={fall_at-clock_ramp}
.meas tran current_after find par('-i(VDD)') at={stop-step}
.end
