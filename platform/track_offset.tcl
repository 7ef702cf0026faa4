# Track offset from the die origin, in database units
proc track_offset {origin start pitch} {
    foreach value [list $origin $start $pitch] {
        if {![string is integer -strict $value]} {
            error "track_offset: $value is not a whole number of database units"
        }
    }
    if {$pitch <= 0} {
        error "track_offset: pitch $pitch is not positive"
    }
    # Reduce origin plus start into one pitch
    set offset [expr {($origin + $start) % $pitch}]
    if {$offset < 0} {
        incr offset $pitch
    }
    return $offset
}
