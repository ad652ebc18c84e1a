# Read step of the pin access check, filled in by the Python driver.
# Each of our LEFs is read between its own markers, so that the driver judges only what OpenROAD
# says about that file and not the warnings of the kit LEFs.

proc mark {args} {
    puts "pin_access: [join $args]"
}

proc list_macro {owner master} {
    set name [$master getName]
    mark macro $owner $name [$master getWidth] [$master getHeight]
    foreach mterm [$master getMTerms] {
        mark pin $name [$mterm getName] [$mterm getIoType] [$mterm getSigType]
    }
}

read_lef @TECH_LEF@
read_lef @CELL_LEF@

# Kit facts
set db [ord::get_db]
set tech [ord::get_db_tech]
mark begin kit
mark units [$tech getDbUnitsPerMicron]
foreach lib [$db getLibs] {
    set site [$lib findSite @SITE@]
    if {$site ne "NULL"} {
        mark site [$site getName] [$site getWidth] [$site getHeight]
    }
}
foreach name {Metal1 Metal2 Metal3} {
    set layer [$tech findLayer $name]
    mark layer $name [$layer getDirection] [$layer getPitch] [$layer getWidth]
}
foreach name [lsort -unique [concat [list @BUFFER@] @KIT_CELLS@]] {
    set master [$db findMaster $name]
    if {$master ne "NULL"} {
        list_macro kit $master
    }
}
mark end kit

# Our LEFs
set ours {}
set index 0
foreach path @LEFS@ {
    set before [$db getLibs]
    mark begin read $index
    set status [catch {read_lef $path}]
    mark end read $index $status
    foreach lib [$db getLibs] {
        if {$lib ni $before} {
            lappend ours $index $lib
        }
    }
    incr index
}

# Macros as the database holds them
mark begin macros
foreach {index lib} $ours {
    foreach master [$lib getMasters] {
        list_macro $index $master
    }
}
mark end macros

mark done
