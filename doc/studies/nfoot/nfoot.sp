N-FOOT study: @CELL@ at @CORNER@
.lib cornerMOSlv.lib @MODELS@
.include @NETLIST@
.temp @TEMP@
.param vdd=@VDD@
VDD VDD 0 {vdd}
VLOW LOW 0 0

* Delay instance. A rises before CLK, as in the OR4 sizing study.
VCLK CLK 0 PWL(0 0 @CLK_RISE@ 0 @CLK_HIGH@ {vdd})
VA_SETUP A_SETUP 0 PWL(0 0 @SETUP_RISE@ 0 @SETUP_HIGH@ {vdd})
XSETUP Z_SETUP A_SETUP LOW LOW LOW CLK VDD 0 @CELL@
CSETUP Z_SETUP 0 @LOAD@

* Peak instances. The inputs stay low through the precharge and rise on the CLK edge, so that
* N_FOOT starts from its precharge level and the evaluate current alone lifts it.
VA_EDGE A_EDGE 0 PWL(0 0 @CLK_RISE@ 0 @CLK_HIGH@ {vdd})
XONE Z_ONE A_EDGE LOW LOW LOW CLK VDD 0 @CELL@
CONE Z_ONE 0 @LOAD@
XALL Z_ALL A_EDGE A_EDGE A_EDGE A_EDGE CLK VDD 0 @CELL@
CALL Z_ALL 0 @LOAD@

* Precharge instance. It evaluates with every input low until CLK falls, then precharges for the
* length of the second transient.
VCLK_REST CLK_REST 0 PWL(0 {vdd} @REST_FALL@ {vdd} @REST_LOW@ 0)
XREST Z_REST LOW LOW LOW LOW CLK_REST VDD 0 @CELL@
CREST Z_REST 0 @LOAD@

* With CLK high and every input low the keeper alone holds DYN, and the operating point has a
* second solution with DYN low, as in the kit bench.
.ic v(xrest.dyn)={vdd}

.control
* ngspice otherwise starts two OpenMP threads for the OSDI models
set num_threads=1

* The first evaluate, from the operating point with CLK and the inputs low
tran @STEP@ @EDGE_STOP@
meas tran clk_z_rise trig v(CLK) val=@HALF@ rise=1 targ v(Z_SETUP) val=@HALF@ rise=1
meas tran nfoot_peak_one max v(xone.n_foot) from=@WINDOW_FROM@ to=@WINDOW_TO@
meas tran nfoot_peak_one_at max_at v(xone.n_foot) from=@WINDOW_FROM@ to=@WINDOW_TO@
meas tran nfoot_peak_all max v(xall.n_foot) from=@WINDOW_FROM@ to=@WINDOW_TO@
meas tran nfoot_peak_all_at max_at v(xall.n_foot) from=@WINDOW_FROM@ to=@WINDOW_TO@
meas tran nfoot_edge find v(xall.n_foot) at=@WINDOW_FROM@
meas tran z_one find v(Z_ONE) at=@WINDOW_TO@
meas tran z_all find v(Z_ALL) at=@WINDOW_TO@

* The long precharge. Its steps may grow, since nothing switches after the first nanoseconds.
tran @REST_STEP@ @REST_STOP@
meas tran nfoot_precharge find v(xrest.n_foot) at=@REST_STOP@
meas tran nfoot_precharge_before find v(xrest.n_foot) at=@REST_SETTLE@
meas tran z_rest find v(Z_REST) at=@REST_STOP@
.endc
.end
