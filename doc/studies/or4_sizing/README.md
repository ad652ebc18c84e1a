# OR4 sizing study

This study picks the sizing of domino_or4_fdl_1 on extracted netlists. Each sizing is a variant cell under
cells/, with the circuit of the OR4's CDL and its own device widths. We generate every variant with the row
geometry of the current generator, extract it with `signoff extract`, and simulate it beside the extracted
sg13g2_or4_1 at the typical and slow corners. The figures land in one table per corner in results.md.

The variants start from or4_size_b and change one thing each, except or4_size_a and or4_size_c, which
change the evaluation devices and the footer together. Widths not named keep or4_size_b's: precharge 0.50 um,
keeper 0.30 um, inverter NMOS 0.50 um.

| variant | evaluation devices | footer | inverter PMOS | other change |
|---|---|---|---|---|
| or4_size_a | 0.74 um | 1.48 um in 2 fingers | 1.86 um in 2 fingers | |
| or4_size_b | 0.93 um | 1.86 um in 2 fingers | 1.86 um in 2 fingers | |
| or4_size_c | 0.93 um | 2.79 um in 3 fingers | 2.79 um in 3 fingers | |
| or4_size_d | 0.93 um | 1.86 um in 2 fingers | 1.86 um in 2 fingers | inverter NMOS 0.74 um |
| or4_size_e | 0.93 um | 1.86 um in 2 fingers | 1.86 um in 2 fingers | keeper 0.50 um |
| or4_size_f | 0.93 um | 0.93 um | 1.86 um in 2 fingers | |
| or4_size_g | 0.93 um | 0.93 um | 1.86 um in 2 fingers | inverter NMOS 0.30 um |
| or4_size_h | 0.93 um | 0.93 um | 2.79 um in 3 fingers | |
| or4_size_i | 0.93 um | 0.93 um | 1.86 um in 2 fingers | inverter NMOS and precharge 0.30 um |

A new variant is a folder cells/NAME with NAME.cdl (`.SUBCKT NAME`, ports as in the OR4) and a copy of the
OR4's cell.toml. The study takes every folder it finds. A variant may not share its name with a library cell
under cells/ at the repository root, since its extraction would then replace that cell's netlist.

## Running it

    make study-or4

The target runs study.py, which needs PDK_ROOT, ngspice, `signoff` and target/release/domino. It goes through
four steps. Any error other than a variant that does not generate stops it with a message.

| step | what it runs | output |
|---|---|---|
| generate | `domino build NAME --cells doc/studies/or4_sizing/cells --build build/study` | build/study/gds, build/study/lef, build/study/NAME |
| extract | `signoff extract build/study/cells.toml NAME... sg13g2_or4_1` | build/extracted/NAME.spice, build/extracted/sg13g2_or4_1.spice |
| simulate | one ngspice process per cell and corner, three at a time | build/study/runs/CELL_CORNER |
| report | reads the measure lines, the LEFs and the CDLs | results.md |

build/study/cells.toml is written on each run. It includes study.toml, which sets the layout, schematic and LEF
paths of the variants and takes the kind, kit and corners from signoff/domino.limits.toml, and it lists the
variants found. Before extracting, the script records the extracted netlist of every library cell, and it fails
if `signoff extract` changed one of them. The build and extraction logs are in build/study/logs.

A variant that does not generate is listed in results.md with the generator's error, the others are still
measured, and the command exits with an error. `study.py --measure-only` skips the first two steps and measures
the netlists already in build/extracted, and `--jobs` sets how many processes run at a time (one to three).

## Decks

study.py fills two templates for each corner, with the models, temperature and VDD of the corners in
signoff/domino.limits.toml. Every deck runs with one thread, includes the netlist from build/extracted, drives
the inputs with ideal sources whose edges take 50 ps from 0 to 100 %, loads the output with 10 fF and measures
delays at half VDD.

| deck | cell | what it measures |
|---|---|---|
| variant.sp | each variant | CLK to Z rise with A high before CLK rises and B, C, D low. CLK to Z fall. A to Z rise, with A rising 1 ns after CLK. The unity noise gain. |
| kit.sp | sg13g2_or4_1 | A to X rise and fall, with B, C, D low |

variant.sp holds two instances of the variant with separate inputs. The delay instance sees two clock cycles.
In the first, A is already high when CLK rises, and Z rises and then falls with CLK. A falls during the
precharge that follows, and in the second cycle A rises 1 ns after CLK, so the A to Z measure starts after
6.5 ns. The second instance serves the noise search.

The report divides CLK to Z rise by the kit gate's A to X rise (rise_ratio) and by the slower of its two edges
(delay_ratio). The width in sites and the area come from the SIZE of each LEF, the kit gate's from the kit's
sg13g2_stdcell.lef. KR is the keeper width, from the devices that cell.toml names as keeper, over the width of
the widest NMOS that has an input gate and a terminal on DYN.

## Unity noise gain

We use the method of the schematic calibration. The cycle is 4 ns long, CLK is high from 2 to 4 ns, and all four
inputs take one pulse of 0.8 ns (20 % of the cycle, 50 ps edges) from 2.4 ns. The pulse amplitude is bisected
in 14 steps between 0 and VDD, and a step counts as a failure when the highest Z between 2 and 4 ns exceeds the
amplitude. The figure is the last amplitude tried, so it sits within VDD / 2^14 of the point where the peak of Z
equals the amplitude.

Near that point Z can climb slowly and reach a full swing after the window ends, because the keeper has let go.
The deck therefore reruns the low end of the final bracket and takes the slope of Z between 3.9 and 3.99 ns,
just before CLK falls. study.py fails the run when that slope is positive or when the search ends at either
edge of its bracket. The noise instance has the same 10 fF load as the delay instance, where the calibration
decks used 5 fF.

## Results

The figures of the last run are in results.md, which study.py writes and which names its command. We picked
or4_size_b for domino_or4_fdl_1, and the cell's CDL header gives the reasons.

Four variants did not generate, and results.md gives each error. The router found no placement of or4_size_a
in 24 tries, and z3 did not decide the model of or4_size_c, or4_size_g or or4_size_i within the committed
resource count. These are limits of the generator, not of the sizings, and they stay in as listed misses on
signoff/pending.

Only or4_size_b and or4_size_d beat the kit gate's rising edge at both corners, and both are 12 sites wide.
The one variant that fits 10 sites, or4_size_f with a single-finger footer, misses that edge by 7 to 8 %.
