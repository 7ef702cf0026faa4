# Keep every instance and net of the netlist as drawn
source [file join [file dirname [info script]] skip_repair.tcl]

# Join the supply pins first; the grid skips instances that are dont_touch
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
foreach inst [[ord::get_db_block] getInsts] {
    $inst setDoNotTouch 1
}
foreach net [[ord::get_db_block] getNets] {
    if {![$net isSpecial]} {
        $net setDoNotTouch 1
    }
}
