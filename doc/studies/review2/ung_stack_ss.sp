unity noise gain of the AND4 and AO22 stand-ins with the stacks held on, mos_ss 1.08 V 125 C
.lib cornerMOSlv.lib mos_ss
.include review2.inc
.temp 125
.param vdd=1.08
.param amp_and4_all=0.3 amp_and4_a=0.3 amp_and4_b=0.3 amp_and4_c=0.3 amp_and4_d=0.3
.param amp_ao22_all=0.3 amp_ao22_top=0.3 amp_ao22_bottom=0.3
VDD VDD 0 {vdd}

* Cycle 4 ns with evaluate from 2 to 4 ns, noise 0.8 ns wide from 2.4 ns, as in the
* calibration ung.sp. Each instance has its own amplitude and its own search.
VCLK CLK 0 PULSE(0 {vdd} 2n 50p 50p 1.95n 4n)
VN1 N_AND4_ALL 0 PULSE(0 {amp_and4_all} 2.4n 50p 50p 0.75n 4n)
VN2 N_AND4_A 0 PULSE(0 {amp_and4_a} 2.4n 50p 50p 0.75n 4n)
VN3 N_AND4_B 0 PULSE(0 {amp_and4_b} 2.4n 50p 50p 0.75n 4n)
VN4 N_AND4_C 0 PULSE(0 {amp_and4_c} 2.4n 50p 50p 0.75n 4n)
VN5 N_AND4_D 0 PULSE(0 {amp_and4_d} 2.4n 50p 50p 0.75n 4n)
VN6 N_AO22_ALL 0 PULSE(0 {amp_ao22_all} 2.4n 50p 50p 0.75n 4n)
VN7 N_AO22_TOP 0 PULSE(0 {amp_ao22_top} 2.4n 50p 50p 0.75n 4n)
VN8 N_AO22_BOTTOM 0 PULSE(0 {amp_ao22_bottom} 2.4n 50p 50p 0.75n 4n)

* The bench state, then one pulsed input with the rest of the stack held at VDD
XAND4_ALL Z_AND4_ALL N_AND4_ALL N_AND4_ALL N_AND4_ALL N_AND4_ALL CLK VDD 0 and4_fdl
XAND4_A Z_AND4_A N_AND4_A VDD VDD VDD CLK VDD 0 and4_fdl
XAND4_B Z_AND4_B VDD N_AND4_B VDD VDD CLK VDD 0 and4_fdl
XAND4_C Z_AND4_C VDD VDD N_AND4_C VDD CLK VDD 0 and4_fdl
XAND4_D Z_AND4_D VDD VDD VDD N_AND4_D CLK VDD 0 and4_fdl

* AO22 pins in order A1 A2 B1 B2, with A1 and B1 next to DYN
XAO22_ALL Z_AO22_ALL N_AO22_ALL N_AO22_ALL N_AO22_ALL N_AO22_ALL CLK VDD 0 ao22_fdl
XAO22_TOP Z_AO22_TOP N_AO22_TOP VDD N_AO22_TOP VDD CLK VDD 0 ao22_fdl
XAO22_BOTTOM Z_AO22_BOTTOM VDD N_AO22_BOTTOM VDD N_AO22_BOTTOM CLK VDD 0 ao22_fdl

C1 Z_AND4_ALL 0 5f
C2 Z_AND4_A 0 5f
C3 Z_AND4_B 0 5f
C4 Z_AND4_C 0 5f
C5 Z_AND4_D 0 5f
C6 Z_AO22_ALL 0 5f
C7 Z_AO22_TOP 0 5f
C8 Z_AO22_BOTTOM 0 5f

.tran 2p 4n
.control
set num_threads=1

* Vectors made before the first run live in the constant plot and survive every reset
set states = ( and4_all and4_a and4_b and4_c and4_d ao22_all ao22_top ao22_bottom )
let vsup = 1.08
let k = 0
foreach state $states
  let lo_{$state} = 0
  let hi_{$state} = vsup
  let mid_{$state} = 0
end

while k lt 14
  foreach state $states
    let mid_{$state} = (lo_{$state} + hi_{$state})/2
    let m = mid_{$state}
    alterparam amp_{$state} = $&m
  end
  reset
  run
  foreach state $states
    meas tran zpk max v(Z_{$state}) from=2n to=4n
    let m = mid_{$state}
    * gt, not >, which would send the output of let to a file
    let above = zpk gt m
    let hi_{$state} = above*m + (1 - above)*hi_{$state}
    let lo_{$state} = (1 - above)*m + above*lo_{$state}
  end
  let k = k + 1
end

* A search that never moved one end of its bracket sits at the other end and fails
let failed = 0
foreach state $states
  let m = mid_{$state}
  let l = lo_{$state}
  let h = hi_{$state}
  echo "RESULT $state ung_v $&m"
  if (l eq 0) or (h eq vsup)
    echo "ERROR $state sits at the bracket edge"
    let failed = 1
  end
end
if failed gt 0
  quit 1
end
.endc
.end
