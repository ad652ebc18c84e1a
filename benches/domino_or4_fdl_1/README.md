# Kit bench of domino_or4_fdl_1

kit.sp puts domino_or4_fdl_1 beside its nearest kit gate, sg13g2_or4_1, and measures both under the same
stimulus. Every input edge is 50 ps from 0 to 100 % of VDD, driven by an ideal source, and each output
carries 10 fF. Each cell has its own VDD source, so a supply current belongs to one cell only. B, C and D
are held low in both cells. signoff runs the deck as the bench kit_or4_fdl_1 (signoff/domino.toml) at
both locked corners. It hands the deck the same Magic netlists that `signoff extract` writes to
build/extracted/ for both cells, including the kit gate. benches/kit_ratios.py then reads the log and
prints the ratios.

## Stimulus

| time | domino cell | kit gate |
|---|---|---|
| 0 to 2 ns | CLK low (precharge), A rises at 1 ns | A low |
| 2 ns | CLK rises, Z rises | A rises, X rises |
| 4 ns | CLK falls, Z falls | A falls, X falls |
| 5.5 ns | A falls inside the precharge | |
| 6 ns | CLK rises with every input low, Z stays low | |
| 7 ns | A rises, Z rises | |
| 8 ns | CLK falls, Z falls | |

Five more instances, never switched, hold the leakage states. They are the domino cell in precharge with
every input low, in evaluate with every input low, and in evaluate with A high (Z high), and the kit gate
with A low and with A high. The deck holds DYN of the evaluate instance with inputs low at VDD in the
operating point (.ic), because the keeper alone holds it there and the operating point has a second
solution with DYN low. A nodeset, which is only a starting guess, let an 11-site layout of this cell settle low.

## Definitions

Delays run from 50 % of the input edge to 50 % of the output edge. A cell's energy is the energy delivered
by its own VDD source and by the sources that drive its switching inputs, CLK and A for the domino cell and
A for the kit gate. The domino cell's window runs from 0.9 ns to 5.9 ns and holds one rise and fall of A, one
evaluate and one precharge. The kit gate's runs from 1.9 ns to 5 ns and holds one rise and fall of A. Each
cell is in the same state at both ends of its window. Leakage is the current from each static instance's own
VDD source.

| figure | definition |
|---|---|
| clk_z_rise | CLK rise to Z rise, A set up before CLK (evaluate edge) |
| clk_z_fall | CLK fall to Z fall (precharge edge) |
| a_z_rise | A rise to Z rise with CLK already high |
| kit_rise, kit_fall | sg13g2_or4_1, A to X rise and fall |
| delay_ratio | clk_z_rise over max(kit_rise, kit_fall), the figure of the locked row kit_or4_fdl_1 |
| rise_ratio | clk_z_rise over kit_rise |
| energy_ratio | domino_energy over kit_energy |
| leakage_ratio | mean of the three domino leakage states over the mean of the kit gate's two states |

The deck also prints each leakage state's output as a share of VDD (level_precharge and so on). The post
script refuses a state whose output is more than 10 % of VDD from the rail it should sit on. It also fails
on a measure that is missing, printed twice, not a number or not positive, and then prints no ratio, so the
row is not measured. A failed ngspice measure prints no value, or the word "failed", and so ends the same
way.

## Results

From `signoff run signoff/domino.toml` on the cell as committed (0.93 um evaluation devices, 10 sites), with
the raw figures in build/signoff/domino/spec/kit_or4_fdl_1/CORNER/run.log and the ratios in post.log beside it.

| figure | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| clk_z_rise | 87.2 ps | 135.6 ps |
| clk_z_fall | 196.0 ps | 309.5 ps |
| a_z_rise | 82.1 ps | 126.3 ps |
| kit_rise | 96.9 ps | 150.4 ps |
| kit_fall | 212.7 ps | 335.9 ps |
| domino_energy | 45.7 fJ | 37.1 fJ |
| kit_energy | 33.6 fJ | 27.2 fJ |
| domino leakage, precharge / evaluate low / evaluate high | 111 / 179 / 71 pA | 821 / 1368 / 364 pA |
| kit leakage, A low / A high | 163 / 65 pA | 769 / 935 pA |
| delay_ratio | 0.410 | 0.404 |
| rise_ratio | 0.899 | 0.901 |
| energy_ratio | 1.36 | 1.36 |
| leakage_ratio | 1.06 | 0.999 |

The evaluate edge beats the kit gate's rising edge by about 10 % at both corners, and its slower falling edge,
through four series PMOS, by more than half. Over a cycle in which Z rises and falls, the domino cell with its
CLK and A drivers takes 36 % more energy than the kit gate with its A driver. We have not split that energy
between the clock and the rest.

## Check against a hand deck

tests/test_kit_bench.py runs kit.sp at the typical corner and a separate deck,
tests/cases/kit_or4_fdl_1/hand.sp, with its own timing. The hand deck writes the waveforms with wrdata,
and the test finds the crossings and integrates the supply currents in Python. It takes leakage from three
operating points stepped by alter. Every figure and ratio of the bench must lie within 3 % of the hand
deck's. The test also runs kit.sp on a stand-in cell whose Z never rises and expects the post script to
fail. Run it with `.venv/bin/python -m pytest -q tests/test_kit_bench.py` after `make extract`.
