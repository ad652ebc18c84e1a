OR4 sizing: CLK to Z delay at 10 fF, mos_ss 1.08 V 125 C
.lib cornerMOSlv.lib mos_ss
.include or4_sizing.inc
.temp 125
.param vdd=1.08
VDD VDD 0 {vdd}

* A rises before CLK, as in the calibration delay.sp
VCLK CLK 0 PWL(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0)
VA A 0 PWL(0 0 1n 0 1.05n {vdd})
VB B 0 0
VC C 0 0
VD D 0 0

XCALIBRATION Z_CALIBRATION A B C D CLK VDD 0 or4_calibration
CCALIBRATION Z_CALIBRATION 0 10f
XSIZED Z_SIZED A B C D CLK VDD 0 or4_sized
CSIZED Z_SIZED 0 10f

.tran 2p 6n
.control
* ngspice otherwise starts two OpenMP threads for the OSDI models
set num_threads=1

run
meas tran rise_calibration trig v(CLK) val=0.54 rise=1 targ v(Z_CALIBRATION) val=0.54 rise=1
meas tran fall_calibration trig v(CLK) val=0.54 fall=1 targ v(Z_CALIBRATION) val=0.54 fall=1
meas tran rise_sized trig v(CLK) val=0.54 rise=1 targ v(Z_SIZED) val=0.54 rise=1
meas tran fall_sized trig v(CLK) val=0.54 fall=1 targ v(Z_SIZED) val=0.54 fall=1
.endc
.end
