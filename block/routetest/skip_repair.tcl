# Skip the flow's buffering and repair; the block keeps every instance as drawn
proc repair_design_helper {args} {
    puts "stl_routetest: repair_design skipped"
}
proc repair_timing_helper {args} {
    puts "stl_routetest: repair_timing skipped"
}
