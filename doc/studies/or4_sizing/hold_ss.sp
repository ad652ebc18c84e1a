OR4 sizing: hold with the keeper, all inputs low, mos_ss 1.08 V 125 C
.lib cornerMOSlv.lib mos_ss
.include or4_sizing.inc
.temp 125
.param vdd=1.08
VDD VDD 0 {vdd}

* CLK rises at 2 ns and stays high for 100 us
VCLK CLK 0 PWL(0 0 2n 0 2.05n {vdd})
VA A 0 0
VB B 0 0
VC C 0 0
VD D 0 0

XCALIBRATION Z_CALIBRATION A B C D CLK VDD 0 or4_calibration
CCALIBRATION Z_CALIBRATION 0 5f
XSIZED Z_SIZED A B C D CLK VDD 0 or4_sized
CSIZED Z_SIZED 0 5f

.tran 1n 102u
.control
* ngspice otherwise starts two OpenMP threads for the OSDI models
set num_threads=1

run

* Z over the whole hold, DYN from 10 ns after the CLK edge
meas tran z_peak_calibration max v(Z_CALIBRATION) from=2n to=102u
meas tran dyn_low_calibration min v(xcalibration.dyn) from=12n to=102u
meas tran z_peak_sized max v(Z_SIZED) from=2n to=102u
meas tran dyn_low_sized min v(xsized.dyn) from=12n to=102u

* Z after the edge, to tell leakage from the coupling at the edge itself
meas tran z_settled_calibration max v(Z_CALIBRATION) from=12n to=102u
meas tran z_settled_sized max v(Z_SIZED) from=12n to=102u

let z_peak_pct_calibration = 100 * z_peak_calibration / 1.08
let dyn_droop_pct_calibration = 100 * (1.08 - dyn_low_calibration) / 1.08
let z_peak_pct_sized = 100 * z_peak_sized / 1.08
let dyn_droop_pct_sized = 100 * (1.08 - dyn_low_sized) / 1.08
print z_peak_pct_calibration dyn_droop_pct_calibration z_peak_pct_sized dyn_droop_pct_sized
.endc
.end
