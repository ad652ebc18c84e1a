# DRC and LVS of tests/cases/or16_cmf_case as the generator draws it, for `make study-or16`, which
# builds the cell into a folder of its own and names it with -D build=FOLDER. Run it from the
# project root with --only drc,lvs: the case has no Liberty, benches or committed LEF.
kind = "cells"
kit = "ihp-sg13g2"

[vars]
build = "build"

[library]
cells = ["or16_cmf_case"]
layout = "$build/gds/{cell}.gds"
schematic = "tests/cases/{cell}/{cell}.cdl"
lef = ["$build/lef/{cell}.lef"]
