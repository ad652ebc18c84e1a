# Pin access check

A router can only use a cell whose pins it can reach. This check reads our LEFs into OpenROAD after the
kit's tech and cell LEFs, places each cell under test among kit buffers that drive and load every signal
pin, on the tracks of an ORFS block, and runs OpenROAD's `pin_access` on that small design. A pin passes
when the router finds an access point for it at every offset against the Metal2 tracks, in every
orientation that a row gives it, while kit cells abut the cell on every side.

## Running

    make access
    python3 blocks/pin_access/pin_access.py [--work DIR] [--kit-cell CELL]... LEF...

| input | meaning |
|---|---|
| LEF... | our LEF files, each named after the macro it defines, as in CELL.lef |
| --kit-cell CELL | a cell of the kit's cell LEF, checked in the same way as ours (the tests use sg13g2_or4_1 as the control) |
| --work DIR | folder for the scripts, netlists and logs, build/pin_access by default |
| $PDK_ROOT | folder that holds ihp-sg13g2 |
| $FLOW_HOME | the flow folder of OpenROAD-flow-scripts, which holds platforms/ihp-sg13g2 |
| $OPENROAD | the OpenROAD program, `openroad` from the PATH by default |

The script needs only the Python standard library. The OpenROAD steps are the Tcl templates read.tcl and
access.tcl, which the script fills in and runs with `openroad -no_init -exit`, one process at a time.

## Tracks

ORFS's floorplan sources the platform's make_tracks.tcl, and the access step sources the same file, so the
check sees the router's tracks rather than the LEF pitches. That file puts the Metal2 tracks at a pitch of
0.42 um, while cells sit on the 0.48 um site grid, so across a row a cell meets the Metal2 tracks at seven
offsets, 0 to 0.36 um in steps of 0.06 um. The routing layers are set from the platform's config.mk
(MIN_ROUTING_LAYER and MAX_ROUTING_LAYER), as the platform's fastroute.tcl sets them.

Each cell gets 28 places: the seven offsets, each in a row of either kind (R0 and MX) and mirrored in it
(MY and R180), since CoreSite is symmetric in Y and ORFS's detailed placement mirrors cells. The script
reads back where each instance landed and fails when some offset or orientation is not covered. The offset
of a place against the Metal1 tracks is whatever its row gives, so it is not swept against every Metal2
offset.

## Read step

The read step reads the two kit LEFs and then each of our LEFs between markers of its own. We judge only
the lines between those markers, since the kit LEFs print warnings that are not ours. Any line there other
than an INFO line fails the LEF, and so does a LEF that does not define the macro its file is named after.
The step then prints every macro of our LEFs and each kit cell under test with each pin's name, direction
and use, as OpenROAD's database holds them, and these lists are what the access step works from.

## Access step

The Verilog netlist holds one instance of a cell for each of its places. A kit sg13g2_buf_1 drives each
input pin from a top-level port and another loads each output pin, while the power pins are left to the
rows. Each place gets three CoreSite rows. The cell sits in the middle row with a buffer abutting it on
either side, and the other buffers abut one another in the rows below and above. Every instance is placed
at a fixed place with `place_inst`, so the run needs no global placement and gives the same result each
time. The ports sit on Metal3 at the die edges, because `pin_access` also looks for access to the
top-level pins.

## Report

| line | meaning |
|---|---|
| `lef PATH: read, macro CELL` | the LEF read cleanly and defines CELL |
| `lef PATH: FAIL, REASON` | the LEF is missing, misnamed or refused, with OpenROAD's own lines below |
| `kit CELL: read` | the kit's cell LEF defines CELL |
| `cell CELL: pins ..., access pass at 7 offsets in 4 orientations` | every signal pin has an access point at every place |
| `cell CELL: pins ..., no access point for ...` | the pins listed miss somewhere |
| `cell CELL pin PIN: no access point at offset ...` | each offset in um where PIN misses, with the orientations that miss there |
| `error: MESSAGE` | the check could not run, for example for a missing tool, kit or platform file, or marker |
| `PIN ACCESS PASS` | the last line when everything passed, with exit status 0 |
| `PIN ACCESS FAIL` | the last line otherwise, with exit status 1 |

A log line the script cannot place, an OpenROAD run that exits with an error or stops before the closing
marker, and a run that hangs past the time-out all fail the check.

## Pins without access

`pin_access` names every instance where the first pin that it cannot reach has no access point, with
`[ERROR DRT-0073] No access point for INSTANCE/PIN (CELL).`, and stops. It does not analyse a pin that is
left unconnected. So we record each pin that it names, leave it unconnected at those instances and run the
access step again, until a run finishes. The buffers stay in place, so every run sees the same layout.
The number of runs is bounded by the number of signal pins over all places.

Each run leaves netlist_N.v, access_N.tcl and access_N.log in the work folder, next to read.tcl and
read.log, so that any run can be repeated by hand.
