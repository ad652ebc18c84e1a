Hand check of the kit bench of domino_or4_fdl_1, typical corner
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include domino_or4_fdl_1.spice
.include sg13g2_or4_1.spice

VDOMINO VDD_DOMINO 0 {vdd}
VKIT VDD_KIT 0 {vdd}
VB B 0 0
VC C 0 0
VD D 0 0

* Domino cycles: evaluate with A set up at 3 ns, precharge at 6 ns, then A rising inside the evaluate from 9 ns
VCLK CLK 0 PWL(0 0 3n 0 3.05n {vdd} 6n {vdd} 6.05n 0 9n 0 9.05n {vdd} 12n {vdd} 12.05n 0)
VA A 0 PWL(0 0 0.5n 0 0.55n {vdd} 7n {vdd} 7.05n 0 10.5n 0 10.55n {vdd})
XDOMINO Z A B C D CLK VDD_DOMINO 0 domino_or4_fdl_1
CZ Z 0 10f

* Kit gate: one A pulse from 4 ns to 7 ns
VKA KA 0 PWL(0 0 4n 0 4.05n {vdd} 7n {vdd} 7.05n 0)
XKIT X KA B C D VDD_KIT 0 sg13g2_or4_1
CX X 0 10f

* Cells for the leakage operating points, stepped by alter
VQUIET VDD_QUIET 0 {vdd}
VQUIET_KIT VDD_QUIET_KIT 0 {vdd}
VQUIET_CLK QUIET_CLK 0 0
VQUIET_A QUIET_A 0 0
XQUIET ZQUIET QUIET_A B C D QUIET_CLK VDD_QUIET 0 domino_or4_fdl_1
XQUIET_KIT XQUIET QUIET_A B C D VDD_QUIET_KIT 0 sg13g2_or4_1
.nodeset v(xquiet.dyn)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

tran 1p 13n 0 1p
wrdata waves.txt v(clk) v(a) v(z) v(ka) v(x) i(vdomino) i(vkit) i(vclk) i(va) i(vka)

op
print v(zquiet) v(xquiet) i(vquiet) i(vquiet_kit) > op_precharge.txt
alter vquiet_clk dc=1.2
op
print v(zquiet) v(xquiet) i(vquiet) i(vquiet_kit) > op_evaluate_low.txt
alter vquiet_a dc=1.2
op
print v(zquiet) v(xquiet) i(vquiet) i(vquiet_kit) > op_evaluate_high.txt
.endc
.end
