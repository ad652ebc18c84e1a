Measures of a hold deck with a second state, leaky, after all_low

.meas tran z_peak_all_low max v(Z_ALL_LOW) from={tedge} to={tedge+thold}
.meas tran dyn_drop_all_low max par('v(VDD) - v(xall_low.dyn)') from={tedge+tsettle} to={tedge+thold}
.meas tran z_peak_leaky max v(Z_LEAKY) from={tedge} to={tedge+thold}
.meas tran dyn_drop_leaky max par('v(VDD) - v(xleaky.dyn)') from={tedge+tsettle} to={tedge+thold}
.meas tran supply find v(VDD) at={tedge}
.end
