# amber-domino

amber-domino adds clocked domino gates to the rows of the IHP SG13G2 standard cells. Our datapath blocks are
limited by wide OR, zero-detect and match trees that synthesis builds from static NOR and NAND levels. A
domino gate evaluates such a function in one stage with an NMOS network, a clocked precharge and a keeper, so
it is faster and smaller at wide fan-in, at the cost of a clock and of inputs that only rise during
evaluation. The cells abut sg13g2_stdcell and share its row frame.

| cell | function of Z | style | nearest kit gate |
|---|---|---|---|
| domino_or4_fdl_1 | CLK & (A \| B \| C \| D) | footed domino, PMOS keeper | sg13g2_or4_1 |

CLK low precharges the dynamic node and holds Z low. CLK high evaluates. The cells, benches, blocks and
studies still to come are listed in signoff/pending.

## Set-up

    make        # builds and extracts every cell, then runs signoff run signoff/domino.toml
    make test   # the Rust and Python tests, then the list of open items

Only a last line of `SIGNOFF PASS` from signoff means the library is signed off. `SIGNOFF OPEN` means that
every failing item is on signoff/pending, which `make test` prints.

The project needs these tools.

| tool | used for |
|---|---|
| signoff | judging the library |
| IHP SG13G2 kit at $PDK_ROOT | rules, layer map, device models and the kit cells |
| ngspice, KLayout, Magic, Netgen | called through signoff |
| cargo | building the `domino` generator |
| Python 3.11 | the venv in .venv (`make venv`), with z3-solver, klayout and pytest from requirements.txt |

Other targets are `make cells`, which rebuilds every cell, and `make lef`, which copies build/lef/ to lef/
after a deliberate rebuild. The rebuilt check compares the committed LEF with the one just built.
.ci/run installs what it uses and runs `make` and `make test` with the time of each stage.

## Repository

| path | contents |
|---|---|
| src/ | the `domino` generator: parse, model, solve and draw |
| solve/ | the z3 bridge |
| template/ | the row frame measured from the kit, and its measuring script |
| cells/CELL/ | hand-written CDL and cell.toml |
| lef/, lib/ | committed abstracts and Liberty |
| signoff/ | the configuration, the locked limits and the open items |
| tests/ | unit tests, cases, fixtures and fault patches |
| build/ | everything generated, never committed |

## Departures from the plan's packages

The plan names gds21 and lef21 for writing GDS and LEF. Both are served on crates.io (0.2.0) and we use them
as named. We reach z3 through the z3-solver package from PyPI, which carries its own z3 library, so no system z3
is needed. OR-Tools joins requirements.txt with the CP-SAT bridge, when it is first imported.
