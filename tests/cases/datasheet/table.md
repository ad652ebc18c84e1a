| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| unity noise gain, all inputs pulsed for 20 % of the cycle inside evaluate | at least 0.45 | 0.5312 | V | slow_1p08V_125C | 0.5312 | 0.6047 | met |
| unity noise gain, all inputs pulsed for 20 % of the cycle inside evaluate | at least 0.45 |  | V |  |  |  | not measured |
| highest Z over 100 us of evaluate with all inputs low, as a share of VDD | at most 10 | 0.01873 | % | slow_1p08V_125C | 0.0004 | 0.01873 | met |
| highest Z over 100 us of evaluate in the leakiest state that keeps Z low | at most 10 |  | % |  |  |  | not measured |
| droop_or4_fdl_1 | at most 0.1 | 0.2561 | % | slow_1p08V_125C | 0.0112 | 0.2561 | missed |
| evaluate delay over the nearest kit gate's slower edge, same load and slew | at most 1 | 0.901 |  | slow_1p08V_125C | 0.899 | 0.901 | measured (stretch) |
