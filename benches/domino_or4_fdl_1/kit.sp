domino_or4_fdl_1 beside sg13g2_or4_1, driven by sg13g2_buf_1, at 10 fF

* Every cell and every buffer has its own supply, so each supply current belongs to one of them.
VDOMINO VDD_DOMINO 0 {vdd}
VKIT VDD_KIT 0 {vdd}
VBUF_CLK VDD_BUF_CLK 0 {vdd}
VBUF_A VDD_BUF_A 0 {vdd}
VBUF_KA VDD_BUF_KA 0 {vdd}
VBUF_TWIN VDD_BUF_TWIN 0 {vdd}
VLOW LOW 0 0
VHIGH HIGH 0 {vdd}

* Domino stimulus, four 4 ns cycles with CLK rising at 2, 6, 10 and 14 ns
* CLK toggles alone in the first two. A rises inside the third evaluate, falls in the precharge after it,
* and is set up before the fourth. The second and fourth cycles are measured, and each follows a cycle
* that leaves N_FOOT where the measured one leaves it, so each window ends in the state it starts in.
VCLK CLK_IN 0 PWL(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0
+ 10n 0 10.05n {vdd} 12n {vdd} 12.05n 0 14n 0 14.05n {vdd} 16n {vdd} 16.05n 0)
VA A_IN 0 PWL(0 0 11n 0 11.05n {vdd} 12.5n {vdd} 12.55n 0 13n 0 13.05n {vdd} 16.5n {vdd} 16.55n 0)
XBUF_CLK CLK CLK_IN VDD_BUF_CLK 0 sg13g2_buf_1
XBUF_A A A_IN VDD_BUF_A 0 sg13g2_buf_1
XDOMINO Z A LOW LOW LOW CLK VDD_DOMINO 0 domino_or4_fdl_1
CDOMINO Z 0 10f

* An unloaded copy of the CLK buffer, whose energy is the buffer's own share
XBUF_TWIN CLK_TWIN CLK_IN VDD_BUF_TWIN 0 sg13g2_buf_1

* Kit gate stimulus, idle until A rises and falls with the domino's fourth evaluate
VKA KA_IN 0 PWL(0 0 14n 0 14.05n {vdd} 16n {vdd} 16.05n 0)
XBUF_KA KA KA_IN VDD_BUF_KA 0 sg13g2_buf_1
XKIT X KA LOW LOW LOW VDD_KIT 0 sg13g2_or4_1
CKIT X 0 10f

* Leakage states
* None of these cells switches, so each supply current stays at its operating point.
VLEAK_PRECHARGE VDD_LEAK_PRECHARGE 0 {vdd}
XLEAK_PRECHARGE Z_LEAK_PRECHARGE LOW LOW LOW LOW LOW VDD_LEAK_PRECHARGE 0 domino_or4_fdl_1
VLEAK_EVALUATE_LOW VDD_LEAK_EVALUATE_LOW 0 {vdd}
XLEAK_EVALUATE_LOW Z_LEAK_EVALUATE_LOW LOW LOW LOW LOW HIGH VDD_LEAK_EVALUATE_LOW 0 domino_or4_fdl_1
VLEAK_EVALUATE_HIGH VDD_LEAK_EVALUATE_HIGH 0 {vdd}
XLEAK_EVALUATE_HIGH Z_LEAK_EVALUATE_HIGH HIGH LOW LOW LOW HIGH VDD_LEAK_EVALUATE_HIGH 0 domino_or4_fdl_1
VLEAK_KIT_LOW VDD_LEAK_KIT_LOW 0 {vdd}
XLEAK_KIT_LOW X_LEAK_KIT_LOW LOW LOW LOW LOW VDD_LEAK_KIT_LOW 0 sg13g2_or4_1
VLEAK_KIT_HIGH VDD_LEAK_KIT_HIGH 0 {vdd}
XLEAK_KIT_HIGH X_LEAK_KIT_HIGH HIGH LOW LOW LOW VDD_LEAK_KIT_HIGH 0 sg13g2_or4_1

* With CLK high and every input low, DYN is held by the keeper alone, and the operating point could
* settle with DYN low as well. A nodeset is only a first guess, from which an 11-site layout of this
* cell settled low, so the operating point holds DYN at VDD and the transient lets it go.
.ic v(xleak_evaluate_low.dyn)={vdd}

.tran 1p 17n

* Delays at the cell pins, each in its own cycle
.meas tran clk_z_rise trig v(CLK) val={vdd/2} td=13n rise=1 targ v(Z) val={vdd/2} td=13n rise=1
.meas tran clk_z_fall trig v(CLK) val={vdd/2} td=13n fall=1 targ v(Z) val={vdd/2} td=13n fall=1
.meas tran a_z_rise trig v(A) val={vdd/2} td=9n rise=1 targ v(Z) val={vdd/2} td=9n rise=1
.meas tran kit_rise trig v(KA) val={vdd/2} rise=1 targ v(X) val={vdd/2} rise=1
.meas tran kit_fall trig v(KA) val={vdd/2} fall=1 targ v(X) val={vdd/2} fall=1

* Energy from each cell's supply and from the supplies of the buffers that drive it. The clock-only
* window holds the second cycle and the fire window the fourth. Both start 1.1 ns before the CLK rise,
* with CLK and A low, and last one cycle. The kit gate idles in the first and toggles in the second.
.meas tran domino_clock_energy integ par('-v(VDD_DOMINO)*i(VDOMINO) - v(VDD_BUF_CLK)*i(VBUF_CLK)
+ - v(VDD_BUF_A)*i(VBUF_A)') from=4.9n to=8.9n
.meas tran domino_fire_energy integ par('-v(VDD_DOMINO)*i(VDOMINO) - v(VDD_BUF_CLK)*i(VBUF_CLK)
+ - v(VDD_BUF_A)*i(VBUF_A)') from=12.9n to=16.9n
.meas tran kit_idle_energy integ par('-v(VDD_KIT)*i(VKIT) - v(VDD_BUF_KA)*i(VBUF_KA)') from=4.9n to=8.9n
.meas tran kit_toggle_energy integ par('-v(VDD_KIT)*i(VKIT) - v(VDD_BUF_KA)*i(VBUF_KA)') from=12.9n to=16.9n

* The CLK buffer's energy less its twin's is the energy that the CLK pin takes.
.meas tran clk_pin_energy integ par('-v(VDD_BUF_CLK)*i(VBUF_CLK) + v(VDD_BUF_TWIN)*i(VBUF_TWIN)')
+ from=4.9n to=8.9n
.meas tran twin_buffer_energy integ par('-v(VDD_BUF_TWIN)*i(VBUF_TWIN)') from=4.9n to=8.9n

.meas tran leak_precharge find par('-i(VLEAK_PRECHARGE)') at=1n
.meas tran leak_evaluate_low find par('-i(VLEAK_EVALUATE_LOW)') at=1n
.meas tran leak_evaluate_high find par('-i(VLEAK_EVALUATE_HIGH)') at=1n
.meas tran leak_kit_low find par('-i(VLEAK_KIT_LOW)') at=1n
.meas tran leak_kit_high find par('-i(VLEAK_KIT_HIGH)') at=1n

* Output of each leakage state as a share of its supply, and the peak of Z in the clock-only window
.meas tran level_precharge find par('v(Z_LEAK_PRECHARGE)/v(VDD_LEAK_PRECHARGE)') at=1n
.meas tran level_evaluate_low find par('v(Z_LEAK_EVALUATE_LOW)/v(VDD_LEAK_EVALUATE_LOW)') at=1n
.meas tran level_evaluate_high find par('v(Z_LEAK_EVALUATE_HIGH)/v(VDD_LEAK_EVALUATE_HIGH)') at=1n
.meas tran level_kit_low find par('v(X_LEAK_KIT_LOW)/v(VDD_LEAK_KIT_LOW)') at=1n
.meas tran level_kit_high find par('v(X_LEAK_KIT_HIGH)/v(VDD_LEAK_KIT_HIGH)') at=1n
.meas tran level_clock_only max par('v(Z)/v(VDD_DOMINO)') from=4.9n to=8.9n

.control
set num_threads=1
.endc
.end
