# Routing tracks of stl_site, from the core origin, in database units
source [file join [file dirname [info script]] track_offset.tcl]

set block [ord::get_db_block]
set dbu [$block getDefUnits]
set core [$block getCoreArea]
set die [$block getDieArea]
set x0 [expr {[$core xMin] - [$die xMin]}]
set y0 [expr {[$core yMin] - [$die yMin]}]

# Place vertical tracks at site centres
set site_pitch [expr {round(0.48 * $dbu)}]
set x_offset [track_offset $x0 [expr {$site_pitch / 2}] $site_pitch]

# Place horizontal tracks on the row's twelve
set row_pitch [expr {round(0.42 * $dbu)}]
set y_offset [track_offset $y0 0 $row_pitch]

set x_um [expr {double($x_offset) / $dbu}]
set y_um [expr {double($y_offset) / $dbu}]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset $x_um -x_pitch 0.48 -y_offset $y_um -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
