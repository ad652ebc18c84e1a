# Setup and hold decks of domino_or4_fdl_1

signoff does not simulate the setup and hold of a precharge cell, so tests/test_constraints.py measures them a
second time with these two decks, written apart from the characteriser. It searches for each constraint at
both corners and compares its result with entry [0][0] of the matching table in lib/, where the input slew
and the CLK slew are both 0.0186 ns.

## Decks

Both decks simulate build/extracted/domino_or4_fdl_1.spice with 0.0648 pF on Z. Every edge is a straight
ramp from rail to rail that lasts the Liberty slew divided by 0.6, and every time is taken where an edge
crosses half of VDD. CLK crosses it at 1.5 ns, and the evaluate phase lasts 4 ns from there.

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
| @INPUT_SLEW@, @CLK_SLEW@ | the Liberty slews |
| @SETUP@, @HOLD@ | the offset under test |
| @TOGETHER@ | 1 or 0 |

## Search

Each search bisects from −0.5 to +0.5 ns. It simulates both edges first and fails unless the lower edge fails
and the upper edge passes, so a crossing outside the bracket is never returned as an edge. Ten halvings
then leave the least passing offset within 1 ps of the crossing, 12 ngspice runs in all. Every run has its
own folder with a .spiceinit that sets one thread and loads the kit's OSDI models, and two searches run side
by side. A run also checks that ngspice placed the edges at the offset asked for and, in the setup deck, that
B starts at the level that together asks for.

## Results

`.venv/bin/python -m pytest -s tests/test_constraints.py` prints these for the 13-site cell. Each search took about 8 s.

| corner | setup, all four falling | setup, A alone | hold |
|---|---|---|---|
| typ_1p20V_25C | −38.1 ps | −64.5 ps | 94.7 ps |
| slow_1p08V_125C | −54.7 ps | −98.6 ps | 141.6 ps |

A alone may fall later than all four together at both corners, as the plan says. The setup deck's sense is
also checked from its waveform. With all four falling, Z stays below 10 % of VDD at S + 20 ps and crosses
half of VDD at S − 20 ps. With A alone it stays low at S + 20 ps, but at S − 20 ps it has not yet reached half
of VDD, and that case is an expected failure. The reason is that the A-alone setup stimulus is the hold
stimulus with H = −S. For an offset between −S and H, Z rises only part of the way, and one conducting
input moves it slowly.

## Length of the evaluate phase

The definitions do not fix the length of the evaluate phase. The setup is the same for any length from 0.6 ns
to 4 ns, but the hold is not, because near the hold Z rises slowly and a short phase ends before it reaches
90 % of VDD.
We measured this table on the earlier 12-site layout of the cell, before the track model redrew it, and have
not repeated it on the 13-site layout.

| evaluate phase | hold, typ_1p20V_25C | hold, slow_1p08V_125C |
|---|---|---|
| 0.6 ns | 104.5 ps | 204.1 ps |
| 1 ns | 96.7 ps | 156.2 ps |
| 2 ns | 94.7 ps | 143.6 ps |
| 4 ns | 93.8 ps | 140.6 ps |
| 8 ns | 93.8 ps | 140.6 ps |

The decks use 4 ns, where the hold no longer moves. A characteriser with a phase of 2 ns or less would sit 3
ps or more above our hold at the slow corner. Halving the time step to 0.5 ps changed no result.
