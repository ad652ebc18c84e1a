# Using the domino cells

The library adds clocked domino gates to the SG13G2 rows. Each cell has the same frame. CLK low precharges the
dynamic node and holds Z low, and CLK high evaluates, so that Z rises once the NMOS network conducts. Z is the
output of a static inverter, and one domino cell can drive another directly. This guide says how the cells are
timed, what their Liberty and Verilog views hold, and how we made them.

| cell | function of Z | style | nearest kit gate | area (`make cells`) |
|---|---|---|---|---|
| domino_or4_fdl_1 | CLK & (A \| B \| C \| D) | footed domino, PMOS keeper | sg13g2_or4_1 | 18.14 um² |

## Clocking and inputs

An input may rise at any time while CLK is high. A rising input during evaluate is the normal way for a
domino input to arrive. Its delay to Z is an ordinary combinational arc, and a late rise only makes Z late.

An input that is high in precharge may fall only outside a window around the CLK rise, which opens at its
setup time before the rise and closes at its hold time after it. A negative setup opens the window after the
rise. If the input falls before the window, the cell evaluates as if it had been low. If it falls after the
window, Z still rises, and it stays high until CLK falls, since DYN cannot recharge before the next
precharge. A fall inside the window leaves Z undefined. The setup_rising and hold_rising tables of the
Liberty check this rule.
An input that rises while CLK is high must stay high until CLK falls. The Liberty has no check for its fall,
since the arc from its rise is combinational.

In a block, the cells take their own clock net, usually the block clock inverted, so that they precharge while
the flip-flops launch and evaluate before the capturing flip-flops sample. tests/test_cascade.py times two
cascaded OR4s between kit flip-flops in OpenSTA in this way.

## Views

| view | file | made by |
|---|---|---|
| Liberty, typical | lib/domino_typ_1p20V_25C.lib | `domino char`, `make lib` |
| Liberty, slow | lib/domino_slow_1p08V_125C.lib | `domino char`, `make lib` |
| Verilog | cells/CELL/CELL.v | `domino verilog` from cell.toml and the typical Liberty |
| LEF | lef/CELL.lef | `domino build` |

The corners are typ_1p20V_25C (mos_tt, 1.20 V, 25 C) and slow_1p08V_125C (mos_ss, 1.08 V, 125 C). The fast
corner is not characterised yet.

The Verilog model follows the inputs from the CLK rise until Z rises and then keeps Z high until CLK falls, so
with its own delays, under which Z rises before the shortest hold, an input that falls after its hold leaves Z
high as in the cell. Under an SDF delay from CLK to Z that is longer than the hold, as at max_capacitance, the
model lets such a fall drop Z where the cell keeps it high (plan:verilog:sdf_hold on signoff/pending).

## Liberty form

CLK carries `clock : true`. The CLK to Z arcs are typed `rising_edge` (evaluate, cell_rise and
rise_transition) and `falling_edge` (precharge, cell_fall and fall_transition). Each input has a
`combinational_rise` arc to Z with rise tables only, since no input ever makes Z fall. Each input has
`setup_rising` and `hold_rising` against CLK, with fall constraints only. A rising input has no setup,
because it is timed through its arc to Z.

We settled this form with `signoff run signoff/domino.toml --only liberty,logic,arcs` before any other cell
is characterised, as the plan asks. The liberty check read the edge-typed arcs with no warning from OpenSTA
or Yosys, logic passed with `precharge = "!CLK"`, and every arcs item passed at both corners. The plan's
fallback, combinational CLK arcs with a false path in the block SDC, is therefore not used. With the
edge-typed form OpenSTA treats the cell as a register clocked by CLK, so a path from a flip-flop through a
domino input and on through the next domino cell's input arc is reported with `-through`. The only check
between two cascaded cells is the fall setup of the second one's input against the first one's precharge.

Delay, slew and energy tables are 5 by 5. The slew index holds 0.0186, 0.0966, 0.3294, 1.263 and 2.5074 ns,
and the load index 0.001, 0.0234, 0.0648, 0.18 and 0.3 pF, five points of the kit's seven on each axis. The
constraint tables are 2 by 2 over input and CLK slews of 0.0186 and 0.3294 ns. Slews are taken from 20 % to
80 % of the swing and delays at 50 %, as in the kit's Liberty. Z states `max_capacitance : 0.3`, the largest
load in the tables.

| group | how it is measured |
|---|---|
| CLK to Z, rising_edge | CLK rises with the inputs held in the slowest state that lets Z rise |
| CLK to Z, falling_edge | CLK falls after that evaluate, in the slowest state for the precharge |
| input to Z, combinational_rise | CLK high, the input rises, and the other inputs sit in the slowest state that keeps Z low until it does |
| setup_rising, fall_constraint | every input falls together, and the value is the latest fall before the CLK rise at which Z stays below 10 % of VDD, at the Z load where that fall is earliest |
| hold_rising, fall_constraint | one input is high at the CLK rise, and the value is the least time it must stay high for Z to reach 90 % of VDD and hold it to the end of evaluate, at the Z load where that time is longest |
| capacitance | the larger charge over swing of the pin's rise and fall at 0.3294 ns, in precharge with every other input low (CLK with every input low) |
| leakage_power | all sources in three states, precharge, evaluate with every input low, and evaluate with Z high, and cell_leakage_power is their mean |
| internal_power | supply energy of each edge, less the leakage over the same window and, where Z rises, the load's CV² |

The side state of each arc is named in a comment inside its timing group. For the OR4 the evaluate is slowest
with one input high and the precharge with all four high, at both corners. The setup covers all four inputs
falling together because that is the worst case of a wide OR, as the plan's setup paragraph explains.

The constraint tables have no load axis, so OpenSTA applies them at every load on Z. Both constraints depend
on that load, because Z drives the keeper's gate. A light load lets Z rise during a late input fall, which
turns the keeper off before DYN is restored, so the setup grows as the load falls. A heavy load holds Z low
for longer, so the keeper pulls DYN back up when the input falls, and the hold grows with the load. The
characteriser therefore searches every entry at each of the five loads of the delay index and writes the
greatest. A comment in each constraint group names the load that set each entry, which for the OR4 is
0.001 pF for every setup and 0.3 pF for every hold, at both corners. A lightly loaded Z needs a much
shorter hold than the table gives. At 0.001 pF and both slews 0.0186 ns it is 54.9 ps at typ_1p20V_25C and
80.4 ps at slow_1p08V_125C. build/char/CELL/CORNER/constraint_loads.txt lists the table of every load.

## Figures

These are the middle entries of the tables (CLK or input slew 0.3294 ns, load 0.0648 pF) and the first entry
of each constraint table (both slews 0.0186 ns), from `make lib` on the committed netlists.

| figure of domino_or4_fdl_1 | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|
| CLK to Z, evaluate | 271.2 ps | 397.3 ps |
| CLK to Z, precharge | 532.5 ps | 784.3 ps |
| A to Z | 311.5 ps | 427.0 ps |
| setup of a falling input, all four falling | −29.4 ps | −41.1 ps |
| hold of a high input | 386.8 ps | 572.6 ps |
| CLK capacitance | 3.63 fF | 3.49 fF |
| A capacitance | 1.34 fF | 1.33 fF |
| leakage, mean of three states | 197.3 pW | 928.0 pW |

A negative setup means that the inputs may still fall that long after CLK rises.

## What signoff judges and what we check

`signoff run` simulates the delays, slews, capacitances, leakage states and energies of the Liberty again,
and compares the Verilog with the Liberty. Its arcs check notes the setup and hold of our cells as not
simulated, since a fall while CLK is high is not an input sequence that the precharge condition allows.
tests/test_constraints.py checks both with decks of its own, the setup at 0.001 pF and the hold at 0.3 pF, at
every slew pair and both corners, and one load between two index loads for each. It also measures the setup
with one input falling alone. tests/test_char.py compares one delay at a 1 ps step with the
Liberty, checks max_capacitance with a second simulation, runs the characteriser twice for identical files
and checks one leakage state by hand.

## How the Liberty is made

`domino char` characterises the netlist that `signoff extract` writes to build/extracted/, and nothing else.
It fills the plain ngspice decks in char/decks/ with the cell and the corner and runs one ngspice process for
each deck, pin, cell and corner, at most one a core (--jobs). Each process loops over its points, setting
each point's parameters with alterparam, and a deck that errors, a measure that fails or a line that does
not parse stops the run with the cell, corner and deck named.

Each source edge is a straight ramp whose 20 % to 80 % time is the table's slew. The transient step is a
fifth of the fastest source edge and at most 10 ps. A constraint is bisected from a bracket that holds
negative and positive times. At the first point it runs from −0.5 ns to 0.5 ns plus 4 ns for each pF on Z,
halved until it is at most 1 ps wide. At the other points it is the neighbouring point's result widened by
the change of ramp, halved 8 times. A search whose answer would lie at
either edge of its bracket stops the run. The CLK arcs are measured at the middle point in every state that
makes Z rise, and the slowest state is used for the whole table. The same is done for each input's arc among
the states in which it alone decides Z.

CI characterises every cell afresh from the netlist that it has just extracted, and the rebuilt check
compares the committed Liberty with the fresh one. The files are the same from run to run, since every
figure is written to fixed decimals. After a deliberate change, `make lib` writes lib/ and the Verilog models.
