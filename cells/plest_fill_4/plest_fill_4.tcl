# plest_fill_4 layout
source [file join [file dirname [file normalize [info script]]] .. .. layout plest.tcl]

plest::generate plest_fill_4 {
    plest::begin plest_fill_4 4
    plest::frame
}
