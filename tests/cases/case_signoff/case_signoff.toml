# DRC, LVS and extraction of any case under tests/cases as the generator draws it. Name the case and its
# build folder with -D cell=CASE -D build=FOLDER, and run from the project root with --only drc,lvs,pex, since
# a case has no Liberty, benches or committed LEF. Each case gets a run folder of its own.
kind = "cells"
kit = "ihp-sg13g2"
name = "case-$cell"

[vars]
cell = "pad_bound_case"
build = "build"

[library]
cells = ["$cell"]
layout = "$build/gds/{cell}.gds"
schematic = "tests/cases/{cell}/{cell}.cdl"
lef = ["$build/lef/{cell}.lef"]
