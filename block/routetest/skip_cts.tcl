# Skip clock tree synthesis; the block has only a virtual clock
source [file join [file dirname [info script]] skip_repair.tcl]
proc repair_clock_inverters {args} {
    puts "stl_routetest: repair_clock_inverters skipped"
}
proc clock_tree_synthesis {args} {
    puts "stl_routetest: clock_tree_synthesis skipped"
}
