Unity noise gain of a domino OR4, searched in each input state
* The cell is named only in the instance line, so a study can run this deck on a variant by renaming it.

* The amplitude is searched as a share of VDD, so that the bracket follows the corner.
.param share=0 start=2.4n pulse_a=1 pulse_b=1 pulse_c=1 pulse_d=1

* A 4 ns cycle with evaluate from 2 to 4 ns. Each pulse is 0.8 ns wide at half amplitude, 20 % of the cycle.
VDD VDD 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} 2n 50p 50p 1.95n 4n)
VA A 0 PULSE(0 {pulse_a*share*vdd} {start} 50p 50p 0.75n 4n)
VB B 0 PULSE(0 {pulse_b*share*vdd} {start} 50p 50p 0.75n 4n)
VC C 0 PULSE(0 {pulse_c*share*vdd} {start} 50p 50p 0.75n 4n)
VD D 0 PULSE(0 {pulse_d*share*vdd} {start} 50p 50p 0.75n 4n)
XDUT Z A B C D CLK VDD 0 domino_or4_fdl_1
CZ Z 0 10f

.tran 2p 4n

.control
set num_threads=1

* The states, each with the inputs that it pulses (A B C D) and the start of the pulse. In all_at_edge
* the pulse reaches full amplitude at 2.025 ns, as CLK crosses its midpoint.
set states = ( all a b c d all_at_edge )
compose state_all values 1 1 1 1 2.4n
compose state_a values 1 0 0 0 2.4n
compose state_b values 0 1 0 0 2.4n
compose state_c values 0 0 1 0 2.4n
compose state_d values 0 0 0 1 2.4n
compose state_all_at_edge values 1 1 1 1 1.975n
let steps = 14
echo ung states: $states

* Vectors made before the first run live in the const plot, where every later run still sees them.
let settings = state_all
let value = 0
let low = 0
let high = 1
let trial = 0
let step = 0
let settle = 0

foreach state $states
  let settings = state_{$state}
  let value = settings[0]
  alterparam pulse_a = $&value
  let value = settings[1]
  alterparam pulse_b = $&value
  let value = settings[2]
  alterparam pulse_c = $&value
  let value = settings[3]
  alterparam pulse_d = $&value
  let value = settings[4]
  alterparam start = $&value

  * Bisect the amplitude. A step fails when Z rises above the amplitude anywhere in evaluate.
  * alterparam takes the share with six digits, far finer than the last step.
  let low = 0
  let high = 1
  let step = 0
  while step < steps
    let trial = (low + high) / 2
    alterparam share = $&trial
    reset
    run
    meas tran z_peak max v(Z) from=2n to=4n
    if z_peak > trial * v(VDD)[0]
      let high = trial
    else
      let low = trial
    end
    let step = step + 1
  end

  * Slope of Z just before CLK falls, in V/ns, one step below the low end of the bracket. At the low end
  * itself Z can sit on the balance point of the keeper loop as CLK falls, and drift either way.
  let settle = 2 * low - high
  if settle < 0
    let settle = 0
  end
  alterparam share = $&settle
  reset
  run
  meas tran z_before find v(Z) at=3.9n
  meas tran z_end find v(Z) at=3.99n
  let supply = v(VDD)[0]
  let ung_{$state} = trial * supply
  let ung_{$state}_low = low * supply
  let ung_{$state}_high = high * supply
  let ung_{$state}_slope = (z_end - z_before) / 0.09
  print ung_{$state} ung_{$state}_low ung_{$state}_high ung_{$state}_slope
end
let ung_supply = v(VDD)[0]
print ung_supply
.endc
.end
