Unity noise gain of domino_or4_fdl_1 by a linear amplitude sweep, all inputs pulsed together
* Written apart from benches/domino_or4_fdl_1/ung.sp, with its own sources, for the typical corner only.

.param level=0
VSUPPLY VDD 0 {vdd}
VCLOCK CLK 0 PWL(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0)
VNOISE NOISE 0 PWL(0 0 2.4n 0 2.45n {level} 3.2n {level} 3.25n 0)
XCELL Z NOISE NOISE NOISE NOISE CLK VDD 0 domino_or4_fdl_1
CLOAD Z 0 10f

.tran 2p 4n

.control
set num_threads=1

* 201 levels from 0.4 to 0.8 V in 2 mV steps. Each prints its level and the highest Z in evaluate.
let level = 0.4
let count = 0
while count < 201
  let level = 0.4 + count * 0.002
  alterparam level = $&level
  reset
  run
  meas tran peak max v(Z) from=2n to=4n
  echo sweep $&level $&peak
  let count = count + 1
end
.endc
.end
