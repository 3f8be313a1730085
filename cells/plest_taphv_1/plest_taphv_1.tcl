# plest_taphv_1 layout
source [file join [file dirname [file normalize [info script]]] .. .. layout plest.tcl]

plest::generate plest_taphv_1 {
    set width [plest::begin plest_taphv_1 6 high]
    plest::frame

    # Lift the track to Metal4 with three cuts per via, centred in the cell,
    # onto a landing 1.2 um high across the cell for the block's Metal4 stripe
    set space [plest::rule M1.b]
    set cut [plest::via_length 3]
    set left [expr {($width - 2 * $cut - $space) / 2.0}]
    set margin [expr {[plest::rule M4.e] / 2.0}]
    set centre $plest::template::track_centre
    plest::via_stack $left [expr {$left + $cut}] \
        [expr {$left + $cut + $space}] [expr {$left + 2 * $cut + $space}] \
        [list $margin [expr {$centre - 0.60}] [expr {$width - $margin}] [expr {$centre + 0.60}]]
}
