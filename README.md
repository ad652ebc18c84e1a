# amber-domino

amber-domino adds clocked domino gates to the rows of the IHP SG13G2 standard cells. Our datapath blocks are
limited by wide OR, zero-detect and match trees that synthesis builds from static NOR and NAND levels. A
domino gate evaluates such a function in one stage with an NMOS network, a clocked precharge and a keeper, so
it is faster and smaller at wide fan-in, at the cost of a clock and of inputs that only rise during
evaluation. The cells abut sg13g2_stdcell and share its row frame.

| cell | function of Z | style | nearest kit gate | width (`make cells`) |
|---|---|---|---|---|
| domino_or4_fdl_1 | CLK & (A \| B \| C \| D) | footed domino, PMOS keeper | sg13g2_or4_1 | 10 sites |

The benches of domino_or4_fdl_1 (benches/domino_or4_fdl_1/README.md) run on its extracted netlist at both
corners under `signoff run signoff/domino.toml`. The kit bench drives the cell and sg13g2_or4_1 through the same
kit buffer at the same load. The cell's evaluate edge takes 0.95 times the kit gate's rising edge and 0.44 to
0.45 times its slower falling edge. The unity noise gain bench finds 0.586 V at typ_1p20V_25C and 0.550 V at
slow_1p08V_125C against a limit of 0.45 V, and the hold bench keeps Z below 0.2 % of VDD over 100 us of
evaluate. doc/datasheets/domino_or4_fdl_1.md is the cell's datasheet.

CLK low precharges the dynamic node and holds Z low. CLK high evaluates. doc/cells.md says how the cells
are timed and what their Liberty and Verilog views hold. The cells, benches, blocks and studies still to come
are listed in signoff/pending.

## Set-up

    make        # builds, extracts and characterises every cell, routes the every-cell block, then runs signoff
    make test   # the Rust and Python tests, then the list of open items

Only a last line of `SIGNOFF PASS` from signoff means the library is signed off. `SIGNOFF OPEN` means that
every failing item is on signoff/pending, which `make test` prints.

You provide five things, and the project builds its venv and generator from them.

| what you provide | used for | where `make` looks |
|---|---|---|
| signoff | judging the library | `signoff` on PATH, or `make SIGNOFF=command` |
| IHP SG13G2 kit | rules, layer map, device models and the kit cells | $PDK_ROOT/ihp-sg13g2 |
| Rust toolchain | building the `domino` generator | `cargo` on PATH, or `make CARGO=command` |
| Python 3.11 or newer with its venv module | the venv in .venv (`make venv`), with z3-solver, klayout and pytest from requirements.txt | `python3` on PATH, or `make BASE_PYTHON=command` |
| OpenROAD-flow-scripts with the ihp-sg13g2 platform | placing and routing the every-cell block (`make block`) | the flow folder in $FLOW_HOME |

Both commands first run `make tools` (setup/check-tools.sh), which checks these in the order of the table and
prints the cargo and Python versions it found. The first one missing stops `make` at once with a line that
names it and says how to provide it, for example

    set-up: 'cargo' was not found. Install a Rust toolchain and put cargo on PATH, or name it with make CARGO=<command>.

With rustup, cargo is a link to rustup, which keeps its toolchains in RUSTUP_HOME, or in ~/.rustup when that
is unset. In a shell whose HOME does not hold rustup's home, set RUSTUP_HOME and put rustup's cargo on PATH.
rustup also needs a default toolchain, which `rustup default stable` sets.

The Python scripts read TOML with tomllib, which sets the lower bound on the version, and a Debian Python
needs the python3-venv package for the venv. CI builds the venv with Python 3.11.7. Both set-up commands
also pass in a fresh shell with an empty HOME, only the system's bin folders and cargo's folder on PATH, and
RUSTUP_HOME set, where python3 is Debian's 3.13.5 (the run of issue 14's repairs, 128 Python tests).

Beyond these, signoff calls ngspice, KLayout, Magic and Netgen, `make access` and the pin access tests
call OpenROAD (`openroad` on PATH, or $OPENROAD), and tests/test_verilog_falls.py runs the Verilog model in
Icarus Verilog (`iverilog` and `vvp` on PATH). ORFS finds its own OpenROAD, Yosys and KLayout. `make tools`
does not check these programs.

Other targets are `make cells`, which rebuilds every cell, and `make lef`, which copies build/lef/ to lef/
after a deliberate rebuild. The rebuilt check compares the committed LEF with the one just built. In the same
way `make char` writes the Liberty of both corners to build/lib/, and `make lib` copies it to lib/ and writes
each cell's Verilog model from the typical Liberty. `make access`
reads every committed LEF into OpenROAD after the kit's tech and cell LEFs, places each domino cell among kit
cells with every pin connected, at every offset against the block's Metal2 tracks, and runs OpenROAD's pin
access, as the tests also do. `make study-or4` runs the OR4 sizing study, which takes a few minutes and stays
out of CI. `make study-or16` builds the sixteen-input stand-in tests/cases/or16_cmf_case and runs DRC and LVS
on it, which CI leaves out because z3 gives up on it after about 12 minutes (plan:generator:or16_case).
`make study-nfoot` runs the N-FOOT study of doc/studies/nfoot.md, which took 49 minutes on three cores and stays out of CI.
`make datasheets` writes doc/datasheets/CELL.md and its plot for every cell from the committed views and the
specification table of the last `make signoff`, and stops, naming `make signoff`, when that table is missing.
CI starts with an empty HOME, so .ci/run sets RUSTUP_HOME, CARGO_HOME and PATH before it runs `make` and
`make test` with the time of each stage. `make test` runs the Python tests side by side with pytest-xdist,
one worker for each core that it may use, and prints the five longest. The tests read the views that `make`
has built, so run `make` first.

## Repository

| path | contents |
|---|---|
| src/ | the `domino` program: parse, model, solve and draw, the characteriser, the Verilog writer and the datasheet writer |
| solve/ | the z3 bridge |
| template/ | the row frame measured from the kit, and its measuring script |
| cells/CELL/ | hand-written CDL and cell.toml, and the generated Verilog model |
| lef/, lib/ | the committed LEF and Liberty |
| char/decks/ | the ngspice deck templates of the characteriser |
| benches/CELL/ | the cell's signoff benches, with their post scripts kit_ratios.py, ung.py and hold.py in benches/ and the figure parser that they share, figures.py |
| doc/ | the user guide (cells.md), our design review table, datasheets/ with the generated datasheets, and studies/ with the sizing and N-FOOT studies and the second review's schematic cases |
| setup/ | the tool check that `make` and `make test` run first |
| blocks/pin_access/ | the OpenROAD check that every LEF reads and every pin has an access point |
| blocks/every_cell/ | the every-cell block: its netlist and generator, ORFS configuration, SDC, runner and clock-tree check |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | unit tests, cases, fixtures and fault patches |
| build/ | everything generated, never committed |

## Generator

`domino build CELL` runs four stages, each writing a file under build/CELL/ so that a failure can be
reproduced from the file before it. Parse reads the CDL, folds each device into fingers that fit its row and
writes problem.json. Model writes the placement and the track use of every net as SMT-LIB2. Solve runs z3
under a fixed resource count and proves each optimum by refuting the next smaller value. Draw turns the
solution into GDS and LEF and searches nothing. It ends with one line for the cell, its width beside the
program's floor, its Metal2 risers, the solver's largest check in z3 resource units and the time taken.
`make cell CELL=name` builds one cell and extracts it, as a fault's build does.

A stage first removes its own output and that of every later stage, and removes them again if it fails, so
a failed build leaves no view behind for signoff to judge. Each file is written under a temporary name and
renamed once complete. The generator finds template/ and solve/ in the nearest folder above its executable
that holds template/sg13g2.toml, or in the folder named by --root, and reads cells/ and writes build/ there
unless --cells or --build say otherwise. It therefore runs from any working folder.

The LEF carries the kit's antenna data, so that a block router can protect our gates. Each input pin has
ANTENNAGATEAREA, the poly over diffusion on its net, and Z has ANTENNADIFFAREA, the source and drain
diffusion that its contacts reach, both measured on the drawn layout. For domino_or4_fdl_1 these are
0.1209 um² on A to D, 0.3068 um² on CLK and 0.5234 um² on Z (`make cells`).

### Rows and tracks

The rows are laid out for the devices. The channel between them keeps two Metal1 levels and sits where the
narrower of the two rows' finger limits is widest (src/problem.rs). With the kit's rules and our template both
rows then hold fingers of up to 0.935 um.

The model works on half-slot columns, even ones for contacts and odd ones for gates, and on six Metal1 levels
(src/tracks.rs). Beside each rail runs an inner track, at y = 0.52 um and 3.26 um, which keeps the wide-line
space (M1.e) from the rail that it follows for more than a micrometre. Over each row's inner edge lies its row
level, the Metal1 track j = 3 at 1.26 um or j = 6 at 2.52 um, and between the rows lie the two channel levels,
j = 4 at 1.68 um and j = 5 at 2.10 um. Every level but the inner tracks holds a Via1. The heights and the
strap cuts below follow from the rail width, M1.b, M1.e and Cnt.c, and the cargo test
levels_and_cuts_match_a_hand_count works them out by hand.

A node, one column of one level, holds at most one net, and two nets never hold neighbouring nodes of a level,
which keeps every pair of wires a Metal1 space apart by construction. Each net that needs wiring may run along
one stretch of each level. A jog joins two neighbouring levels in one column. Over the diffusion, between an
inner track and its row level, a jog stands only in a contact column with no diffusion of that row. A net may
jog through several levels in one column, and it then holds every node in between. A Metal2 riser joins two
via levels that are not neighbours, in one column, with a Via1 at each end, and any net may have one. Every
strap and stretch of a net must reach the net's first stretch through these joins, which the model states with
a depth for each of them.

A strap is a vertical Metal1 piece over its contact column, and its extent follows the nodes that its net
holds. It crosses its row's inner track where its net holds that node, and elsewhere it stops a Metal1 space
(M1.b, 0.18 um) short of the track, at 0.78 um in the NMOS row and 3.00 um in the PMOS row. A finger narrower
than 0.58 um keeps no contact on such a short strap, so its net always holds the inner track there. In the
same way the strap reaches its row level where its net holds that node, and is otherwise cut back the same
space short of it, at 0.975 um or 2.805 um. No contact fits between the two cuts, so a strap always holds one
of the two levels, and a wide finger whose strap is cut keeps one contact.

A gate has its pad on a level whose stretch of its net covers its column. An NMOS gate may use the NMOS row
level or either channel level, and a PMOS gate either channel level or the PMOS row level. A pad on a row
level needs every finger of that row in its own slot and the slots beside it to be at most 0.56 um wide, so
that the pad's poly and contact keep their spaces to the diffusion (Gat.d and Cnt.e). Two gates of one net in
a column share a pad, and two of different nets sit apart with the NMOS pad below. The channel levels are
0.42 um apart against 0.48 um for two pads and the poly space, so where the two pads take both channel levels,
one of them moves 60 nm toward its own row. That side then needs fingers of at most 0.875 um around the
column, so that the neighbouring straps keep their Metal1 space to the moved pad, and its row level clear in
the three columns around it. The cargo tests row_pad_limit_matches_a_hand_count and
moved_pad_limits_match_a_hand_count check these widths against the kit's rules by hand.

A pin is all of its net's Metal1, in the LEF and in the GDS pin shapes alike. The model asks each pin for two
Via1 positions, which a stretch of a via level at least one column long holds, as does a jog, or a strap that
reaches its row level or stands on a finger at least 0.335 um wide, with no Metal2 riser in the next column.
It states no router offset and no Metal2 track. Two pins keep two columns between their access points,
since the router's vias on them could not both be placed closer (tests/cases/lef_stacked_pins). The LEF
shows all of our Metal2 as an obstruction, and OpenROAD lengthens the Metal2 over an access via to meet the
Metal2 area rule. Draw therefore counts the Via1 positions on the 5 nm grid that each pin's Metal1 encloses and whose Metal2 pad
keeps the Metal2 space to every Metal2 shape of the cell, with the pad lengthened to 0.72 um, the Metal2
minimum area at 0.20 um width, on each side that stays inside the cell. It fails below two.
build/CELL/report.json gives these counts, the Metal2 area of each net and the width beside the floor. For
domino_or4_fdl_1 `make cells` counts 71 on A to D, 82 on CLK and 332 on Z.

The pin access test (blocks/pin_access) judges the pins with OpenROAD on the tracks of a block, not on the LEF
pitches. It sources the platform's make_tracks.tcl, the file that ORFS's floorplan sources, which puts the
Metal2 tracks 0.42 um apart while cells sit on the 0.48 um site grid. A cell therefore meets the router's
Metal2 tracks at seven offsets across a row, and a pin that the router reaches at one of them may have no
access point at another. The test places every cell at all seven offsets, in both kinds of row and mirrored in
each, and fails for any pin that misses at any of them, naming the offset. The kit's sg13g2_or4_1 passes the
same test as its control, and domino_or4_fdl_1 passes it at every offset and orientation in `make access`.

### Objectives and bounds

The objectives are the width in sites, then the number of Metal2 risers, then the wire length, which counts
the stretches in columns and one for each jog. The model fixes the order of interchangeable devices and of the
fingers of one device, breaks the sideways shift of a cell with spare slots, and states its own lower bound on
slots, as the plan's design review asked. Every layout also has a mirror image, so the model keeps one finger
that lies in no such order in the left half of the cell.

The bound is the larger of the fuller row with its diffusion breaks and the gate columns. The gate columns are
the gates less a maximum bipartite matching of the NMOS and PMOS gates that may share a column, because they
are of one net or because one side is narrow enough for a moved pad or a row-level pad. In domino_or4_fdl_1
the second 0.93 um finger of the output PMOS could share a column only with MNOUT, which the first finger
takes, so it needs a column of its own and the floor is 8 slots, or 10 sites.

The width is proved over every placement. The Metal2 count and the wire length are proved with the placement
held at the one that the width proof found, because over every placement a single Metal2 proof of the OR4 ran
for minutes (plan:generator:joint_objectives on signoff/pending).

In `make cells`, with z3 5.5.0 through the bridge at the committed count of 650 M resource units a check, the
OR4 came out as below. The earlier four-level model drew it at 13 sites (23.59 um²).

| check of domino_or4_fdl_1 | result | z3 resource units |
|---|---|---|
| width at the floor of 10 sites | found, with 2 Metal2 risers, one on DYN and one on Z | 628 M |
| Metal2 count and wire length | proved | 354 M |
| all three objectives | 267 s on one core | 982 M |

Draw realises the solution. Every shape follows from the placement and the stretches, and a solution that it
cannot realise fails the build with the net and the place named, as a defect of the model. Draw fills the
notch between two pieces of one net that lie closer than M1.b, and checks that no two nets' Metal1 come within
M1.b, naming both nets and the place.

## Every-cell block

blocks/every_cell places eight of each row cell between kit flip-flops, synthesises, places, clocks and
routes them in ORFS, and hands the routed block to signoff's routed check, which runs the kit's DRC and LVS
on it. netlist.py writes every_cell.v from the library's cells and their Verilog models. Each domino cell has
its inputs from a chain of sg13g2_dfrbp_1 launched on the rising clock, so that they are stable while the
domino CLK is high, and its Z captured by a flip-flop on the next rising clock. The domino CLK pins are
driven from one sg13g2_inv_1 on the block clock, which ORFS copies into one inverter for each domino cell,
so the cells precharge while the clock is high and evaluate while it is low. A static cone of the OR4's
shape, e & (a | b | c | d), gives synthesis something to map.

`make block` runs ORFS into build/block, emptied first, with two cores. It stops before synthesis, naming
the cell, when a cell of the netlist has no LEF, or a domino cell has no Liberty at either corner, no layout
in the GDS files or no place in DONT_USE_CELLS. It then runs synth, floorplan, place, cts, route and finish
one at a time and prints each stage's time. After synthesis it fails unless every domino cell has as many
instances as in the netlist. After clock-tree synthesis, cts_report.tcl reports at the typical corner the
worst hold slack, and for every domino CLK pin its arrival, slew and clock, and the hold slack at Z, where
the precharge races the capturing flip-flop. check_cts.py fails on a negative hold slack, on a CLK pin that
is no clock-tree sink, or on a slew outside the CLK index of the cell's Liberty tables, naming the pin.

To use the cells in an ORFS design of your own, give the platform our views and keep synthesis off them,
with DOMINO set to the folder of this project in your config.mk. The ihp-sg13g2 platform ignores
ADDITIONAL_LIBS and reads Liberty only through the lines below. We have no fast-corner Liberty yet, so
ADDITIONAL_FAST_LIBS stays unset and a flow that reads the fast corner does not see our cells.

    export ADDITIONAL_LEFS = $(DOMINO)/lef/domino_or4_fdl_1.lef
    export ADDITIONAL_GDS = $(DOMINO)/build/gds/domino_or4_fdl_1.gds
    export ADDITIONAL_TYP_LIBS = $(DOMINO)/lib/domino_typ_1p20V_25C.lib
    export ADDITIONAL_SLOW_LIBS = $(DOMINO)/lib/domino_slow_1p08V_125C.lib
    export DONT_USE_CELLS = domino_or4_fdl_1

Instantiate the domino cells in your netlist. Without DONT_USE_CELLS, ABC maps ordinary AND-OR logic onto
a domino cell with a data signal on its CLK pin, which tests/test_every_cell.py shows on the block's static
cone. The CLK arcs are edge-typed, so clock-tree synthesis takes the domino CLK pins as sinks and balances
them with the flip-flops.

## Departures from the plan

The plan proves each objective over the whole model. We prove the width that way, and the Metal2 count and
the wire length for the placement found at that width, as the Generator section says. This stays open in
signoff/pending.

The plan has the OR4 drawn both with the kit's row split, one shared row of gate pads, and with two channel
levels, and the faster kept. Our model has no shared pad row yet, so the OR4 is drawn at two channel levels
only. Its sizing comes from the study in doc/studies/or4_sizing on extracted netlists, and the cell's CDL header
says why.

The plan runs one ngspice process for each cell and corner. The characteriser runs one for each deck, pin,
cell and corner, twelve for the OR4 at a corner, and each still loops over its points with alterparam, so
the cores share the work of one cell. The plan measures the CLK arcs with one path conducting. We try every
state that makes Z rise, because the arcs check takes the slowest state that an arc's condition allows, and
the OR4's precharge is slowest with all four inputs high.

## Departures from the plan's packages

The plan names gds21 and lef21 for writing GDS and LEF. We write GDS with gds21 0.2.0 as named. lef21 puts a
semicolon after the MACRO name, both in 0.2.0 and in 3.0.0-pre.2, the newest version on crates.io. LEF allows
none there, and OpenROAD discards the whole file. KLayout, the plan's fallback, reads LEF but does not write
it, so draw writes the LEF text itself and lef21 is no longer a dependency. We reach z3 through the z3-solver package from PyPI, which carries its own z3 library, so no system z3
is needed. OR-Tools joins requirements.txt with the CP-SAT bridge, when it is first imported.
