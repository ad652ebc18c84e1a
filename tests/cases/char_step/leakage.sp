* Leakage of the extracted domino_or4_fdl_1 at typ_1p20V_25C, at its operating point
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include $netlist

.param high_clk=$high_clk high_a=$high_a high_b=$high_b high_c=$high_c high_d=$high_d

VDD vdd 0 {vdd}
VCLK clk 0 {high_clk*vdd}
VA a 0 {high_a*vdd}
VB b 0 {high_b*vdd}
VC c 0 {high_c*vdd}
VD d 0 {high_d*vdd}
XCELL z a b c d clk vdd 0 domino_or4_fdl_1

* With CLK high and every input low, the keeper alone holds DYN, and the operating point could settle
* with DYN low.
.nodeset v(xcell.dyn)={vdd}

.control
op
* A high input leaks into its own source, so every source's power counts.
let leakage_power = -(v(vdd)*i(vdd) + v(clk)*i(vclk) + v(a)*i(va) + v(b)*i(vb) + v(c)*i(vc) + v(d)*i(vd))
let z_level = v(z)
print leakage_power z_level
.endc
.end
