# Pin access check

A router can only use a cell whose pins it can reach. This check reads our LEFs into OpenROAD after the
kit's tech and cell LEFs, places each domino cell among kit buffers that drive and load every signal pin,
and runs OpenROAD's `pin_access` on that small design. A pin passes when the router finds an access point
for it while kit cells abut the domino cell on every side.

## Running

    make access
    python3 blocks/pin_access/pin_access.py [--work DIR] LEF...

| input | meaning |
|---|---|
| LEF... | our LEF files, each named after the macro it defines, as in CELL.lef |
| --work DIR | folder for the scripts, netlists and logs, build/pin_access by default |
| $PDK_ROOT | folder that holds ihp-sg13g2 |
| $OPENROAD | the OpenROAD program, `openroad` from the PATH by default |

The script needs only the Python standard library. The OpenROAD steps are the Tcl templates read.tcl and
access.tcl, which the script fills in and runs with `openroad -no_init -exit`, one process at a time.

## Read step

The read step reads the two kit LEFs and then each of our LEFs between markers of its own. We judge only
the lines between those markers, since the kit LEFs print warnings that are not ours. Any line there other
than an INFO line fails the LEF, and so does a LEF that does not define the macro its file is named after.
The step then prints every macro of our LEFs with each pin's name, direction and use, as OpenROAD's
database holds them, and these lists are what the access step works from.

## Access step

The Verilog netlist holds one instance of each domino cell. A kit sg13g2_buf_1 drives each input pin from a
top-level port and another loads each output pin, while the power pins are left to the rows. Each domino
cell gets three CoreSite rows. It sits in the middle row with a buffer abutting it on either side, and the
other buffers abut one another in the rows below and above. Every instance is placed at a fixed place with
`place_inst`, so the run needs no global placement and gives the same result each time. Tracks for Metal1
to Metal3 run from the die origin, spaced by the tech LEF's Metal2 pitch in x and its Metal1 pitch in y.
The ports sit on Metal3 at the die edges, because `pin_access` also looks for access to the top-level pins.

## Report

| line | meaning |
|---|---|
| `lef PATH: read, macro CELL` | the LEF read cleanly and defines CELL |
| `lef PATH: FAIL, REASON` | the LEF is missing, misnamed or refused, with OpenROAD's own lines below |
| `cell CELL: pins ..., access pass` | every signal pin has an access point |
| `cell CELL: pins ..., no access point for ...` | the pins listed have none |
| `error: MESSAGE` | the check could not run, for example for a missing tool, kit file or marker |
| `PIN ACCESS PASS` | the last line when everything passed, with exit status 0 |
| `PIN ACCESS FAIL` | the last line otherwise, with exit status 1 |

A log line the script cannot place, an OpenROAD run that exits with an error or stops before the closing
marker, and a run that hangs past the time-out all fail the check.

## Pins without access

`pin_access` stops at the first pin it cannot reach with `[ERROR DRT-0073] No access point for u_CELL/PIN
(CELL).` and does not analyse a pin that is left unconnected. So when a DRT-0073 names one of our pins, we
record it, leave that pin unconnected and run the access step again, until a run finishes. The buffers stay
in place, so every run sees the same layout. The number of runs is bounded by the number of signal pins.

Each run leaves netlist_N.v, access_N.tcl and access_N.log in the work folder, next to read.tcl and
read.log, so that any run can be repeated by hand.
