input fall setup of the FDL OR8 stand-in, one input against all eight, mos_ss 1.08 V 125 C
.lib cornerMOSlv.lib mos_ss
.include review2.inc
.temp 125
.param vdd=1.08 setup1=0 setup8=0
VDD VDD 0 {vdd}

* Cycle 1 evaluates with the inputs high. The inputs fall in the precharge that follows, setup
* before the CLK edge at 5.025 ns (both 50 % points), and cycle 2 must keep Z low.
VCLK CLK 0 PWL(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd} 7n {vdd})
VONE ONE 0 PWL(0 0 1.1n 0 1.15n {vdd} {5n-setup1} {vdd} {5.05n-setup1} 0)
VALL ALL 0 PWL(0 0 1.1n 0 1.15n {vdd} {5n-setup8} {vdd} {5.05n-setup8} 0)
XONE Z_ONE ONE 0 0 0 0 0 0 0 CLK VDD 0 or8_fdl
XALL Z_ALL ALL ALL ALL ALL ALL ALL ALL ALL CLK VDD 0 or8_fdl
C1 Z_ONE 0 5f
C2 Z_ALL 0 5f

.tran 2p 7n
.control
set num_threads=1

* Vectors made before the first run live in the constant plot and survive every reset
let vsup = 1.08
let limit = 0.1*vsup
let early = 400p
let late = -200p
let lo = vector(2)*0 + late
let hi = vector(2)*0 + early
let mid = vector(2)*0
let k = 0
let edge_pass = 0
let edge_fail = 0

* Bracket: Z must pass at the early edge and fail at the late edge for both searches
foreach edge $&early $&late
  alterparam setup1 = $edge
  alterparam setup8 = $edge
  reset
  run
  meas tran z1 max v(Z_ONE) from=5n to=7n
  meas tran z8 max v(Z_ALL) from=5n to=7n
  echo "RESULT bracket setup $edge z_peak_one $&z1 z_peak_all $&z8"
  let passes = (z1 lt limit) + (z8 lt limit)
  if $edge = $&early
    let edge_pass = passes
  else
    let edge_fail = passes
  end
end
if (edge_pass lt 2) or (edge_fail gt 0)
  echo "ERROR the bracket does not hold a crossing for both searches"
  quit 1
end

* Both searches share each transient
while k lt 10
  let mid = (lo + hi)/2
  let mid1 = mid[0]
  let mid8 = mid[1]
  alterparam setup1 = $&mid1
  alterparam setup8 = $&mid8
  reset
  run
  meas tran z1 max v(Z_ONE) from=5n to=7n
  meas tran z8 max v(Z_ALL) from=5n to=7n
  let zpk = vector(2)
  let zpk[0] = z1
  let zpk[1] = z8
  * lt, not <, which ngspice would read as a redirection
  let pass = zpk lt limit
  let hi = pass*mid + (1 - pass)*hi
  let lo = pass*lo + (1 - pass)*mid
  let k = k + 1
end

* A search that never moved one end of its bracket sits at the other end and fails
let setup_one = hi[0]
let setup_all = hi[1]
let lo_one = lo[0]
let lo_all = lo[1]
if (setup_one eq early) or (setup_all eq early) or (lo_one eq late) or (lo_all eq late)
  echo "ERROR a setup sits at the bracket edge"
  quit 1
end
let setup_diff = setup_all - setup_one
echo "RESULT setup_one_ps $&setup_one setup_all_ps $&setup_all difference_ps $&setup_diff"

* All eight falling at the one-input setup
alterparam setup8 = $&setup_one
reset
run
meas tran z8 max v(Z_ALL) from=5n to=7n
meas tran dyn8 min v(xall.DYN) from=5n to=7n
meas tran zend8 find v(Z_ALL) at=6.9n
let zpct = 100*z8/vsup
echo "RESULT all eight at setup_one z_peak_pct $&zpct dyn_min_v $&dyn8 z_end_v $&zend8"
.endc
.end
