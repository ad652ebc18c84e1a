unity noise gain of the CKL and HSDL OR8 stand-ins with noise present at the CLK edge, mos_tt 1.2 V 25 C
.lib cornerMOSlv.lib mos_tt
.include review2.inc
.temp 25
.param vdd=1.2
.param amp_ckl_late=0.3 amp_ckl_early=0.3 amp_hsd_late=0.3 amp_hsd_early=0.3
.param amp_fdl_late=0.3 amp_fdl_early=0.3
VDD VDD 0 {vdd}

* Cycle 4 ns with evaluate from 2 to 4 ns. The late pulse is the bench's, 0.8 ns wide from
* 2.4 ns, when the full keeper has long been on. The early pulse has the same shape and is
* already at its full amplitude at 1.95 ns, before CLK starts to rise.
VCLK CLK 0 PULSE(0 {vdd} 2n 50p 50p 1.95n 4n)
VN1 N_CKL_LATE 0 PULSE(0 {amp_ckl_late} 2.4n 50p 50p 0.75n 4n)
VN2 N_CKL_EARLY 0 PULSE(0 {amp_ckl_early} 1.9n 50p 50p 0.75n 4n)
VN3 N_HSD_LATE 0 PULSE(0 {amp_hsd_late} 2.4n 50p 50p 0.75n 4n)
VN4 N_HSD_EARLY 0 PULSE(0 {amp_hsd_early} 1.9n 50p 50p 0.75n 4n)
VN5 N_FDL_LATE 0 PULSE(0 {amp_fdl_late} 2.4n 50p 50p 0.75n 4n)
VN6 N_FDL_EARLY 0 PULSE(0 {amp_fdl_early} 1.9n 50p 50p 0.75n 4n)

* The FDL OR8, whose keeper is on throughout, separates the keeper timing from the pulse timing
XCKL_LATE Z_CKL_LATE N_CKL_LATE N_CKL_LATE N_CKL_LATE N_CKL_LATE N_CKL_LATE N_CKL_LATE N_CKL_LATE N_CKL_LATE CLK VDD 0 or8_ckl
XCKL_EARLY Z_CKL_EARLY N_CKL_EARLY N_CKL_EARLY N_CKL_EARLY N_CKL_EARLY N_CKL_EARLY N_CKL_EARLY N_CKL_EARLY N_CKL_EARLY CLK VDD 0 or8_ckl
XHSD_LATE Z_HSD_LATE N_HSD_LATE N_HSD_LATE N_HSD_LATE N_HSD_LATE N_HSD_LATE N_HSD_LATE N_HSD_LATE N_HSD_LATE CLK VDD 0 or8_hsd
XHSD_EARLY Z_HSD_EARLY N_HSD_EARLY N_HSD_EARLY N_HSD_EARLY N_HSD_EARLY N_HSD_EARLY N_HSD_EARLY N_HSD_EARLY N_HSD_EARLY CLK VDD 0 or8_hsd
XFDL_LATE Z_FDL_LATE N_FDL_LATE N_FDL_LATE N_FDL_LATE N_FDL_LATE N_FDL_LATE N_FDL_LATE N_FDL_LATE N_FDL_LATE CLK VDD 0 or8_fdl
XFDL_EARLY Z_FDL_EARLY N_FDL_EARLY N_FDL_EARLY N_FDL_EARLY N_FDL_EARLY N_FDL_EARLY N_FDL_EARLY N_FDL_EARLY N_FDL_EARLY CLK VDD 0 or8_fdl

C1 Z_CKL_LATE 0 5f
C2 Z_CKL_EARLY 0 5f
C3 Z_HSD_LATE 0 5f
C4 Z_HSD_EARLY 0 5f
C5 Z_FDL_LATE 0 5f
C6 Z_FDL_EARLY 0 5f

.tran 2p 4n
.control
set num_threads=1

* Vectors made before the first run live in the constant plot and survive every reset
set states = ( ckl_late ckl_early hsd_late hsd_early fdl_late fdl_early )
let vsup = 1.2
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
