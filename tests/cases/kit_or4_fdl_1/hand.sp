Hand check of the kit bench of domino_or4_fdl_1, typical corner
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include domino_or4_fdl_1.spice
.include sg13g2_or4_1.spice
.include sg13g2_buf_1.spice

VDOMINO VDD_DOMINO 0 {vdd}
VKIT VDD_KIT 0 {vdd}
VBUF_CLK VDD_BUF_CLK 0 {vdd}
VBUF_A VDD_BUF_A 0 {vdd}
VBUF_KA VDD_BUF_KA 0 {vdd}
VBUF_TWIN VDD_BUF_TWIN 0 {vdd}
VB B 0 0
VC C 0 0
VD D 0 0

* Domino cycles with CLK rising at 3, 7, 11 and 15 ns: A rising inside the first evaluate and falling in
* the precharge after it, A set up before the second, then two cycles of clock alone
VCLK CLK_IN 0 PWL(0 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0 7n 0 7.05n {vdd} 9n {vdd} 9.05n 0
+ 11n 0 11.05n {vdd} 13n {vdd} 13.05n 0 15n 0 15.05n {vdd} 17n {vdd} 17.05n 0)
VA A_IN 0 PWL(0 0 4n 0 4.05n {vdd} 5.4n {vdd} 5.45n 0 6n 0 6.05n {vdd} 9.4n {vdd} 9.45n 0)
XBUF_CLK CLK_DRIVE CLK_IN VDD_BUF_CLK 0 sg13g2_buf_1
XBUF_A A A_IN VDD_BUF_A 0 sg13g2_buf_1
XBUF_TWIN CLK_TWIN CLK_IN VDD_BUF_TWIN 0 sg13g2_buf_1
VSENSE_CLK CLK_DRIVE CLK 0
XDOMINO Z A B C D CLK VDD_DOMINO 0 domino_or4_fdl_1
CZ Z 0 10f

* Kit gate: one A pulse from 11 ns to 13 ns
VKA KA_IN 0 PWL(0 0 11n 0 11.05n {vdd} 13n {vdd} 13.05n 0)
XBUF_KA KA KA_IN VDD_BUF_KA 0 sg13g2_buf_1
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

tran 1p 18n 0 1p
wrdata waves.txt v(clk) v(a) v(z) v(ka) v(x) i(vdomino) i(vkit) i(vbuf_clk) i(vbuf_a) i(vbuf_ka) i(vbuf_twin) i(vsense_clk)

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
