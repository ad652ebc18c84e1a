domino_or4_fdl_1 held in evaluate for 100 us with every input low

.param tedge=2n tclk=50p thold=100u tsettle=10n

VDD VDD 0 {vdd}
VLOW LOW 0 0

* One precharge, then CLK high to the end of the run
VCLK CLK 0 PWL(0 0 {tedge} 0 {tedge+tclk} {vdd})

* State all_low, the only state of a parallel OR that keeps Z low in evaluate
XDUT Z LOW LOW LOW LOW CLK VDD 0 domino_or4_fdl_1
CZ Z 0 10f

* At ngspice's default tolerances DYN strayed by up to 0.1 mV at typ_1p20V_25C, where the droop is
* under 1 uV, and the trapezoidal rule rang from step to step, so we tighten the node tolerances to
* 1 ppm plus 1 nV, integrate by Gear and take steps of at most 10 ns, which still runs in seconds.
.options reltol=1e-6 vntol=1e-9 method=gear
.tran 10n {tedge+thold} 0 10n

* Each state's peak of Z and largest drop of DYN below VDD, and VDD itself, for benches/hold.py
.meas tran z_peak_all_low max v(Z) from={tedge} to={tedge+thold}
.meas tran dyn_drop_all_low max par('v(VDD) - v(xdut.dyn)') from={tedge+tsettle} to={tedge+thold}
.meas tran supply find v(VDD) at={tedge}

.control
set num_threads=1
.endc
.end
