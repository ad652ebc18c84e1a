* CLK to Z of the extracted domino_or4_fdl_1 at slow_1p08V_125C, at a 1 ps step
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08
.include $netlist

* CLK rises at 1 ns and falls at 6 ns, the evaluate half of a 10 ns period. A Liberty slew spans 20 % to
* 80 % of the swing, so the straight ramp takes the slew over 0.6.
.param slew=$slew load=$load
.param ramp={slew/0.6} rise_at=1n fall_at=6n
.param high_a=$high_a high_b=$high_b high_c=$high_c high_d=$high_d

VDD vdd 0 {vdd}
VCLK clk 0 PWL(0 0 {rise_at-ramp/2} 0 {rise_at+ramp/2} {vdd} {fall_at-ramp/2} {vdd} {fall_at+ramp/2} 0)
VA a 0 {high_a*vdd}
VB b 0 {high_b*vdd}
VC c 0 {high_c*vdd}
VD d 0 {high_d*vdd}
XCELL z a b c d clk vdd 0 domino_or4_fdl_1
CLOAD z 0 {load}

* With a stop at a whole picosecond, ngspice 45 ended some runs of this deck on 'Timestep too small' at
* their very last point, so the run stops half a step after the period.
.tran 1p 11.0005n

.meas tran clk_z_rise trig v(clk) val={vdd/2} rise=1 targ v(z) val={vdd/2} rise=1
.meas tran clk_z_fall trig v(clk) val={vdd/2} fall=1 targ v(z) val={vdd/2} fall=1
.meas tran z_rise_slew trig v(z) val={0.2*vdd} rise=1 targ v(z) val={0.8*vdd} rise=1
.meas tran z_high_after trig v(clk) val={vdd/2} rise=1 targ v(z) val={0.9*vdd} rise=1
.meas tran z_before_precharge find v(z) at={fall_at-ramp/2}
.end
