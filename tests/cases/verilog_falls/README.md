# Input falls of domino_or4_fdl_1 against its Verilog model

tests/test_verilog_falls.py runs one input sequence on the extracted cell, build/extracted/domino_or4_fdl_1.spice,
in ngspice (fall.sp) and on the committed model, cells/domino_or4_fdl_1/domino_or4_fdl_1.v, in Icarus Verilog
(fall_bench.v), and compares Z.

## Sequence

CLK rises at 1.5 ns and falls 5 ns later. A is high through the precharge and falls a set time after the CLK
rise. With together=1, B, C and D are high with A and fall with it, as the Liberty states the setup. With
together=0 they stay low. Every ramp lasts 18.6 ps from 20 % to 80 %, the first slew of the constraint tables.
The deck places each edge where it crosses VDD/2, which is where the model's events lie. Z drives one lumped
capacitor.

| case | A falls after the CLK rise by | together | Z that the Liberty promises |
|---|---|---|---|
| before_setup | the negated setup, less 5 % of the setup and at least 2 ps | 1 | low |
| after_hold | the hold, plus 5 % of the hold and at least 2 ps | 0 | high |
| late | 1.5 ns | 0 | high |

The setup and hold are the first entries of A's tables in the committed Liberty of the corner. Each case runs
at 10 fF and at 300 fF, at typ_1p20V_25C and slow_1p08V_125C. The model is the same at both corners.

## Reading

The cell's Z is read where its CLK ramp begins to fall, and it must lie within a tenth of VDD of a rail. Its
edges are its crossings of VDD/2 while CLK is above VDD/2. The model's Z is read 16 ps before its CLK falls,
and its edges are the changes of Z from its CLK rise to that point. A case passes when the cell ends with the
Z that the Liberty promises and the model has the cell's Z and number of edges.

## SDF case

fall_bench.v annotates the model with the SDF file that +sdf names. test_model_keeps_z_under_the_sdf_of_a_heavy_load
writes one with the CLK to Z delays of the corner's Liberty at 18.6 ps and max_capacitance, and runs the
after_hold case at that load. It is a listed miss, plan:verilog:sdf_hold on signoff/pending.
