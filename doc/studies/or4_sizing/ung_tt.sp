OR4 sizing: unity noise gain, mos_tt 1.2 V 25 C
.lib cornerMOSlv.lib mos_tt
.include or4_sizing.inc
.temp 25
.param vdd=1.2 amp_calibration=0.3 amp_sized=0.3
VDD VDD 0 {vdd}

* Cycle 4 ns with evaluate from 2 to 4 ns, noise 0.8 ns wide from 2.4 ns, as in the
* calibration ung.sp. Each instance has its own amplitude and its own search.
VCLK CLK 0 PULSE(0 {vdd} 2n 50p 50p 1.95n 4n)
VNCALIBRATION N_CALIBRATION 0 PULSE(0 {amp_calibration} 2.4n 50p 50p 0.75n 4n)
VNSIZED N_SIZED 0 PULSE(0 {amp_sized} 2.4n 50p 50p 0.75n 4n)

XCALIBRATION Z_CALIBRATION N_CALIBRATION N_CALIBRATION N_CALIBRATION N_CALIBRATION CLK VDD 0 or4_calibration
CCALIBRATION Z_CALIBRATION 0 5f
XSIZED Z_SIZED N_SIZED N_SIZED N_SIZED N_SIZED CLK VDD 0 or4_sized
CSIZED Z_SIZED 0 5f

.tran 2p 4n
.control
* ngspice otherwise starts two OpenMP threads for the OSDI models
set num_threads=1

let low_calibration = 0
let high_calibration = 1.2
let low_sized = 0
let high_sized = 1.2
let count = 0
while count < 14
  let ung_calibration = (low_calibration + high_calibration) / 2
  let ung_sized = (low_sized + high_sized) / 2
  alterparam amp_calibration = $&ung_calibration
  alterparam amp_sized = $&ung_sized
  reset
  run
  meas tran peak_calibration max v(Z_CALIBRATION) from=2n to=4n
  meas tran peak_sized max v(Z_SIZED) from=2n to=4n
  if peak_calibration > ung_calibration
    let high_calibration = ung_calibration
  else
    let low_calibration = ung_calibration
  end
  if peak_sized > ung_sized
    let high_sized = ung_sized
  else
    let low_sized = ung_sized
  end
  let count = count + 1
end

print ung_calibration ung_sized
print low_calibration high_calibration low_sized high_sized

* Near the limit Z can climb slowly to a full swing once the keeper lets go, so we
* rerun at the low end of each bracket and check that Z is falling before CLK falls.
* The slope is in V/ns, and a positive one means the 4 ns window hid a failure.
alterparam amp_calibration = $&low_calibration
alterparam amp_sized = $&low_sized
reset
run
meas tran before_calibration find v(Z_CALIBRATION) at=3.9n
meas tran end_calibration find v(Z_CALIBRATION) at=3.99n
meas tran before_sized find v(Z_SIZED) at=3.9n
meas tran end_sized find v(Z_SIZED) at=3.99n
let slope_calibration = (end_calibration - before_calibration) / 0.09
let slope_sized = (end_sized - before_sized) / 0.09
print slope_calibration slope_sized
.endc
.end
