# Access step of the pin access check, filled in by the Python driver.
# Every instance goes to a fixed place, so the run needs no global placement and repeats exactly.

proc mark {args} {
    puts "pin_access: [join $args]"
}

proc lower_row {a b} {
    expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
}

read_lef @TECH_LEF@
read_lef @CELL_LEF@
foreach path @LEFS@ {
    read_lef $path
}

read_verilog @NETLIST@
link_design @TOP@

# Floorplan
initialize_floorplan -site @SITE@ -die_area @DIE_AREA@ -core_area @CORE_AREA@
set rows [lsort -command lower_row [[ord::get_db_block] getRows]]
if {[llength $rows] != @ROWS@} {
    error "the floorplan has [llength $rows] rows, not @ROWS@"
}

# Tracks and routing layers as ORFS's floorplan makes them
source @TRACKS@
set_routing_layers -signal @ROUTING_LAYERS@

# Instances, in the orientation of their row or mirrored in it
foreach {name index x mirrored} @PLACES@ {
    set row [lindex $rows $index]
    set y [ord::dbu_to_microns [lindex [$row getOrigin] 1]]
    set orientation [$row getOrient]
    if {$mirrored} {
        set orientation [dict get {R0 MY MX R180} $orientation]
    }
    place_inst -name $name -location [list $x $y] -orientation $orientation -status FIRM
}

# Ports
foreach {name x y} @PORTS@ {
    place_pin -pin_name $name -layer Metal3 -location [list $x $y] -pin_size @PIN_SIZE@
}

# Where the cells under test landed
mark begin places
foreach name @CELL_INSTANCES@ {
    set inst [[ord::get_db_block] findInst $name]
    set box [$inst getBBox]
    mark place $name [$inst getOrient] [$box xMin] [$box yMin]
}
mark end places

set_thread_count 1
mark begin access
set status [catch {pin_access}]
mark end access $status

# Access points of the cells under test
if {!$status} {
    mark begin points
    foreach name @CELL_INSTANCES@ {
        foreach iterm [[[ord::get_db_block] findInst $name] getITerms] {
            set mterm [$iterm getMTerm]
            if {[$mterm getSigType] ni {POWER GROUND}} {
                mark points $name [$mterm getName] [llength [$iterm getPrefAccessPoints]]
            }
        }
    }
    mark end points
}

mark done
