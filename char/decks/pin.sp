* Pin capacitance and pin energy: one pin rises and falls while Z stays where it is
@HEADER@
.param pin_ramp=50p load=10f step=10p stop=4n rise_at=1n fall_at=2.5n clock_level=0 clock_move=0

VDD vdd 0 {vdd}
VDRIVE drive 0 PWL(0 0 {rise_at-pin_ramp/2} 0 {rise_at+pin_ramp/2} {vdd} {fall_at-pin_ramp/2} {vdd} {fall_at+pin_ramp/2} 0)
BCLK clk 0 V={clock_level*vdd} + {clock_move}*v(drive)
@INPUTS@
@CELL@
CLOAD z 0 {load}

.tran {step} {stop}

* The moving pin's source is named by the characteriser in each point's measures.
.meas tran charge_rise integ par('-i(@PIN_SOURCE@)') from={rise_at-pin_ramp} to={fall_at-pin_ramp}
.meas tran charge_fall integ par('-i(@PIN_SOURCE@)') from={fall_at-pin_ramp} to={stop}
.meas tran energy_rise integ par('-v(vdd)*i(VDD)') from={rise_at-pin_ramp} to={fall_at-pin_ramp}
.meas tran energy_fall integ par('-v(vdd)*i(VDD)') from={fall_at-pin_ramp} to={stop}
.meas tran current_before find par('-i(VDD)') at={rise_at-pin_ramp}
.meas tran current_between find par('-i(VDD)') at={fall_at-pin_ramp}
.meas tran current_after find par('-i(VDD)') at={stop-step}
.end
