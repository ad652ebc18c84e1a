# Setup and hold decks of domino_or4_fdl_1

signoff does not simulate the setup and hold of a precharge cell, so tests/test_constraints.py measures them a
second time with these two decks, written apart from the characteriser. The setup_rising and hold_rising tables
of pins A to D are indexed by the input slew and the CLK slew only, and OpenSTA applies them at every Z load the
Liberty admits, from the first load of the delay index (0.001 pF) to max_capacitance (0.3 pF). Both constraints
move with the Z load, because the keeper's gate is Z. We therefore search each one at the load where it is
worst and compare it with the committed table.

## Decks

Both decks simulate build/extracted/domino_or4_fdl_1.spice with a capacitor on Z. Every edge is a straight
ramp from rail to rail that lasts the Liberty slew divided by 0.6, and every time is taken where an edge
crosses half of VDD. CLK crosses it at 1.5 ns, and the evaluate phase lasts 16 ns from there.

| deck | stimulus | a run passes when |
|---|---|---|
| setup.sp | CLK low with the inputs high, then the inputs fall and CLK rises | Z stays below 10 % of VDD through the evaluate phase |
| hold.sp | A high and B, C and D low, then CLK rises and A falls | Z reaches 90 % of VDD and is still at or above 90 % at the end of the evaluate phase |

The setup is S = t(CLK rise) − t(input fall) and the hold is H = t(A fall) − t(CLK rise). With together=1
the setup deck drops all four inputs, as the Liberty states the setup. With together=0 it drops A alone and
holds B, C and D low.

The test fills the placeholders of each deck before a run.

| placeholder | value |
|---|---|
| @MODELS@ | cornerMOSlv.lib under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models |
| @CORNER@, @TEMPERATURE@, @VDD@ | mos_tt, 25 and 1.2 at typ_1p20V_25C, mos_ss, 125 and 1.08 at slow_1p08V_125C |
| @INPUT_SLEW@, @CLK_SLEW@ | a pair of slews from the constraint index |
| @LOAD@ | the capacitance on Z |
| @EVALUATE@ | the length of the evaluate phase |
| @SETUP@, @HOLD@ | the offset under test |
| @TOGETHER@ | 1 or 0 |

## Searches

A setup search bisects from −0.5 to +0.5 ns. A hold search bisects from −0.5 to +1.5 ns, because at 0.3 pF
the hold approaches 0.8 ns. Each search simulates both edges first and fails unless the lower edge fails and the
upper edge passes, so a crossing outside the bracket is never returned as an edge. The halvings that follow
leave the least passing offset within 1 ps of the crossing, which takes 12 ngspice runs for a setup and 13 for
a hold. Every run has its own folder with a .spiceinit that sets one thread and loads the kit's OSDI models,
and three searches run side by side. A run also checks that ngspice placed the edges at the offset asked for
and, in the setup deck, that B starts at the level that together asks for.

Every setup search below drops all four inputs except the one marked A alone, and every hold search is of A.
Slews are given as input slew, then CLK slew.

| search | Z load | slews | test against the table of pin A |
|---|---|---|---|
| setup | 0.001 pF | all four pairs of 0.0186 and 0.3294 ns | not late, and within the tolerance |
| hold | 0.3 pF | all four pairs | not late, and within the tolerance |
| setup | 0.012 pF | 0.0186 and 0.0186 ns | not late |
| hold | 0.24 pF | 0.0186 and 0.0186 ns | not late |
| setup, setup with A alone, hold | 0.0648 pF | 0.0186 and 0.0186 ns | not late, and A alone below all four |

The tolerance is 5 % of the table entry or 2 ps, whichever is more. A search that needs a later setup or a
longer hold than the entry by more than that makes the table optimistic, and the "not late" tests fail. The
tables take the worst of the five loads of the delay index, so at 0.001 pF for the setup and 0.3 pF
for the hold they must also be no earlier than the search by more than the tolerance. The loads of 0.012 and
0.24 pF lie between two index loads, where the tables are not measured. The test also checks that
0.001 and 0.3 pF are still the least load and the max_capacitance of pin Z in both Liberty files.

## Results

`.venv/bin/python -m pytest -s tests/test_constraints.py` printed these figures for
build/extracted/domino_or4_fdl_1.spice of the 10-site cell, against lib/ as `domino char` now writes it, with
every constraint entry the worst of the five Z loads of the delay index. The module took 9 min 35 s with the
machine shared with other runs.

| corner | search | Z load | slews | search result | Liberty |
|---|---|---|---|---|---|
| typ_1p20V_25C | setup | 0.001 pF | 0.0186, 0.0186 ns | −30.3 ps | −29.4 ps |
| typ_1p20V_25C | setup | 0.001 pF | 0.0186, 0.3294 ns | −93.8 ps | −91.1 ps |
| typ_1p20V_25C | setup | 0.001 pF | 0.3294, 0.0186 ns | −82.0 ps | −79.9 ps |
| typ_1p20V_25C | setup | 0.001 pF | 0.3294, 0.3294 ns | −160.2 ps | −158.4 ps |
| typ_1p20V_25C | setup | 0.012 pF | 0.0186, 0.0186 ns | −32.2 ps | −29.4 ps |
| typ_1p20V_25C | setup | 0.0648 pF | 0.0186, 0.0186 ns | −36.1 ps | −29.4 ps |
| typ_1p20V_25C | setup, A alone | 0.0648 pF | 0.0186, 0.0186 ns | −61.5 ps | |
| typ_1p20V_25C | hold | 0.0648 pF | 0.0186, 0.0186 ns | 90.8 ps | 386.8 ps |
| typ_1p20V_25C | hold | 0.24 pF | 0.0186, 0.0186 ns | 300.8 ps | 386.8 ps |
| typ_1p20V_25C | hold | 0.3 pF | 0.0186, 0.0186 ns | 386.7 ps | 386.8 ps |
| typ_1p20V_25C | hold | 0.3 pF | 0.0186, 0.3294 ns | 475.6 ps | 476.5 ps |
| typ_1p20V_25C | hold | 0.3 pF | 0.3294, 0.0186 ns | 435.5 ps | 437.3 ps |
| typ_1p20V_25C | hold | 0.3 pF | 0.3294, 0.3294 ns | 524.4 ps | 527.0 ps |
| slow_1p08V_125C | setup | 0.001 pF | 0.0186, 0.0186 ns | −41.0 ps | −41.1 ps |
| slow_1p08V_125C | setup | 0.001 pF | 0.0186, 0.3294 ns | −131.8 ps | −130.9 ps |
| slow_1p08V_125C | setup | 0.001 pF | 0.3294, 0.0186 ns | −116.2 ps | −114.1 ps |
| slow_1p08V_125C | setup | 0.001 pF | 0.3294, 0.3294 ns | −215.8 ps | −215.0 ps |
| slow_1p08V_125C | setup | 0.012 pF | 0.0186, 0.0186 ns | −44.9 ps | −41.1 ps |
| slow_1p08V_125C | setup | 0.0648 pF | 0.0186, 0.0186 ns | −50.8 ps | −41.1 ps |
| slow_1p08V_125C | setup, A alone | 0.0648 pF | 0.0186, 0.0186 ns | −93.8 ps | |
| slow_1p08V_125C | hold | 0.0648 pF | 0.0186, 0.0186 ns | 134.8 ps | 572.6 ps |
| slow_1p08V_125C | hold | 0.24 pF | 0.0186, 0.0186 ns | 440.4 ps | 572.6 ps |
| slow_1p08V_125C | hold | 0.3 pF | 0.0186, 0.0186 ns | 567.4 ps | 572.6 ps |
| slow_1p08V_125C | hold | 0.3 pF | 0.0186, 0.3294 ns | 677.7 ps | 682.0 ps |
| slow_1p08V_125C | hold | 0.3 pF | 0.3294, 0.0186 ns | 644.5 ps | 648.3 ps |
| slow_1p08V_125C | hold | 0.3 pF | 0.3294, 0.3294 ns | 753.9 ps | 760.5 ps |

Every search lies within the tolerance of its entry at 0.001 pF and 0.3 pF, and the table is safe at the
other loads. At 0.0648 pF, where the tables were searched before the characteriser took the worst load, they
agreed with these searches within 1 ps, and the table was optimistic by more than the tolerance at every other
load searched here.

A alone may fall later than all four together at both corners, as the plan says. The setup deck's sense is
also checked from its waveform at 0.0648 pF. With all four falling, Z stays below 10 % of VDD at S + 20 ps and
crosses half of VDD at S − 20 ps. With A alone it stays low at S + 20 ps, but at S − 20 ps it has not yet
reached half of VDD, and that case is an expected failure. The reason is that the A-alone setup stimulus is
the hold stimulus with H = −S. For an offset between −S and H, Z rises only part of the way, and one
conducting input moves it slowly.

## Length of the evaluate phase

The definitions do not fix the length of the evaluate phase. Near the hold, Z rises slowly, and a phase that
ends before Z reaches 90 % of VDD raises the hold. At 0.3 pF this reaches much further than at 0.0648 pF.
We re-measured it on the 10-site cell by running the module's search with each phase length in turn.

| evaluate phase | hold, slow_1p08V_125C, 0.3 pF, 0.3294 and 0.3294 ns | hold, typ_1p20V_25C, 0.3 pF, 0.0186 and 0.0186 ns | setup, slow_1p08V_125C, 0.001 pF, 0.3294 and 0.3294 ns |
|---|---|---|---|
| 4 ns | 788.1 ps | not run | same as at 16 ns |
| 8 ns | 759.8 ps | 387.7 ps | not run |
| 16 ns | as in Results | as in Results | as in Results |
| 32 ns | 752.9 ps | same as at 16 ns | not run |

From 16 to 32 ns the hold moved by at most one search step, so the decks use 16 ns. The setup did not move
with the phase. The maximum time step is 1 ps. An earlier layout of the cell gave the same results with
0.5 ps, and we have not repeated that check on the 10-site cell.
