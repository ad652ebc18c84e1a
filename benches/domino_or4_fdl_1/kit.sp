domino_or4_fdl_1 beside sg13g2_or4_1 at 10 fF and 50 ps edges

* Each cell has its own supply, so each supply current is that cell's alone.
VDOMINO VDD_DOMINO 0 {vdd}
VKIT VDD_KIT 0 {vdd}
VLOW LOW 0 0
VHIGH HIGH 0 {vdd}

* Domino stimulus
* A is high before the first evaluate, falls in the second precharge and rises inside the second evaluate.
VCLK CLK 0 PWL(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0)
VA A 0 PWL(0 0 1n 0 1.05n {vdd} 5.5n {vdd} 5.55n 0 7n 0 7.05n {vdd})
XDOMINO Z A LOW LOW LOW CLK VDD_DOMINO 0 domino_or4_fdl_1
CDOMINO Z 0 10f

* Kit gate stimulus
VKA KA 0 PWL(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0)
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

.tran 1p 9n

.meas tran clk_z_rise trig v(CLK) val={vdd/2} rise=1 targ v(Z) val={vdd/2} rise=1
.meas tran clk_z_fall trig v(CLK) val={vdd/2} fall=1 targ v(Z) val={vdd/2} fall=1
.meas tran a_z_rise trig v(A) val={vdd/2} rise=2 targ v(Z) val={vdd/2} rise=2
.meas tran kit_rise trig v(KA) val={vdd/2} rise=1 targ v(X) val={vdd/2} rise=1
.meas tran kit_fall trig v(KA) val={vdd/2} fall=1 targ v(X) val={vdd/2} fall=1

* Energy from each cell's supply and from the sources that drive its inputs. Each window starts and ends
* with CLK and A low, and holds one rise and fall of every switching input.
.meas tran domino_energy integ par('-v(VDD_DOMINO)*i(VDOMINO) - v(CLK)*i(VCLK) - v(A)*i(VA)') from=0.9n to=5.9n
.meas tran kit_energy integ par('-v(VDD_KIT)*i(VKIT) - v(KA)*i(VKA)') from=1.9n to=5n

.meas tran leak_precharge find par('-i(VLEAK_PRECHARGE)') at=1n
.meas tran leak_evaluate_low find par('-i(VLEAK_EVALUATE_LOW)') at=1n
.meas tran leak_evaluate_high find par('-i(VLEAK_EVALUATE_HIGH)') at=1n
.meas tran leak_kit_low find par('-i(VLEAK_KIT_LOW)') at=1n
.meas tran leak_kit_high find par('-i(VLEAK_KIT_HIGH)') at=1n

* Output of each leakage state as a share of its supply
.meas tran level_precharge find par('v(Z_LEAK_PRECHARGE)/v(VDD_LEAK_PRECHARGE)') at=1n
.meas tran level_evaluate_low find par('v(Z_LEAK_EVALUATE_LOW)/v(VDD_LEAK_EVALUATE_LOW)') at=1n
.meas tran level_evaluate_high find par('v(Z_LEAK_EVALUATE_HIGH)/v(VDD_LEAK_EVALUATE_HIGH)') at=1n
.meas tran level_kit_low find par('v(X_LEAK_KIT_LOW)/v(VDD_LEAK_KIT_LOW)') at=1n
.meas tran level_kit_high find par('v(X_LEAK_KIT_HIGH)/v(VDD_LEAK_KIT_HIGH)') at=1n

.control
set num_threads=1
.endc
.end
