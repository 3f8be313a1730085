# plest_fill_1 layout
source [file join [file dirname [file normalize [info script]]] .. .. layout plest.tcl]

plest::generate plest_fill_1 {
    plest::begin plest_fill_1 1
    plest::frame
}
