charge sharing in the AND4 and AO22 stand-ins, mos_tt 1.2 V 25 C
.lib cornerMOSlv.lib mos_tt
.include review2.inc
.temp 25
.param vdd=1.2
VDD VDD 0 {vdd}

* Cycle 1 evaluates with the device next to DYN off and the rest of each stack on, which
* empties the inner nodes. Cycle 2 turns the upper devices on and leaves the bottom one off.
VCLK CLK 0 PWL(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd} 15n {vdd})
VTOP TOP 0 PWL(0 0 5.1n 0 5.15n {vdd})
VMID MID 0 PWL(0 0 1.1n 0 1.15n {vdd} 3.1n {vdd} 3.15n 0 5.1n 0 5.15n {vdd})
VBOT BOT 0 PWL(0 0 1.1n 0 1.15n {vdd} 3.1n {vdd} 3.15n 0)
XAND4 Z_AND4 TOP MID MID BOT CLK VDD 0 and4_fdl
XAO22 Z_AO22 TOP BOT TOP BOT CLK VDD 0 ao22_fdl
C1 Z_AND4 0 5f
C2 Z_AO22 0 5f

* Controls: the same second cycle after a first cycle with all inputs low
XAND4C Z_AND4C TOP TOP TOP 0 CLK VDD 0 and4_fdl
XAO22C Z_AO22C TOP 0 TOP 0 CLK VDD 0 ao22_fdl
C3 Z_AND4C 0 5f
C4 Z_AO22C 0 5f

.tran 2p 15n
.control
set num_threads=1
* The stacks are redone at four times the OR width, which a designer might try for a
* stack of four, to see how far the hazard moves with the inner node capacitance.
foreach width 1.2u 2.4u
  alterparam and4_fdl ws = $width
  alterparam ao22_fdl ws = $width
  reset
  run
  meas tran vsup find v(VDD) at=1n
  foreach cell and4 ao22 and4c ao22c
    meas tran zpk max v(Z_{$cell}) from=5n to=15n
    meas tran dynmin min v(x{$cell}.DYN) from=5n to=15n
    let zpct = 100*zpk/vsup
    echo "RESULT ws $width $cell z_peak_pct $&zpct dyn_min_v $&dynmin"
  end
end
.endc
.end
