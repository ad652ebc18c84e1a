# The rows of table.md beside it, in its order. The figures in table.md are made up for
# tests/test_datasheet.py and were never measured.

[[spec]]
name = "ung_or4_fdl_1"
figure = "ung_or4_fdl_1.ung_v"
min = 0.45
unit = "V"
about = "unity noise gain, all inputs pulsed for 20 % of the cycle inside evaluate"

[[spec]]
name = "ung_or8_ckl_1"
figure = "ung_or8_ckl_1.ung_v"
min = 0.45
unit = "V"
about = "unity noise gain, all inputs pulsed for 20 % of the cycle inside evaluate"

[[spec]]
name = "hold_or4_fdl_1"
figure = "hold_or4_fdl_1.z_peak_pct"
max = 10
unit = "%"
about = "highest Z over 100 us of evaluate with all inputs low, as a share of VDD"

[[spec]]
name = "hold_worst_or4_fdl_1"
figure = "hold_or4_fdl_1.z_peak_worst_pct"
max = 10
unit = "%"
about = "highest Z over 100 us of evaluate in the leakiest state that keeps Z low"

[[spec]]
name = "droop_or4_fdl_1"
figure = "hold_or4_fdl_1.dyn_droop_pct"
max = 0.1
unit = "%"

[[spec]]
name = "kit_or4_fdl_1"
figure = "kit_or4_fdl_1.delay_ratio"
max = 1.0
stretch = true
about = "evaluate delay over the nearest kit gate's slower edge, same load and slew"
