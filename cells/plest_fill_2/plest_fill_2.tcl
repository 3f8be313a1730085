# plest_fill_2 layout
source [file join [file dirname [file normalize [info script]]] .. .. layout plest.tcl]

plest::generate plest_fill_2 {
    plest::begin plest_fill_2 2
    plest::frame
}
