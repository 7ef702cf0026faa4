# Stub OpenROAD's database for make_tracks.tcl under tclsh
# Read the die and core corners from argv
lassign $argv script dbu die_x die_y core_x core_y
namespace eval ord {}
proc box {x y} {
    set name box[incr ::boxes]
    proc $name {method} "if {\$method eq {xMin}} {return $x} else {return $y}"
    return $name
}
proc block {method} {
    switch $method {
        getDefUnits {return $::dbu}
        getCoreArea {return [box $::core_x $::core_y]}
        getDieArea {return [box $::die_x $::die_y]}
    }
}
proc ord::get_db_block {} {return block}

# Print each make_tracks call
proc make_tracks {layer args} {
    puts "$layer $args"
}
source $script
