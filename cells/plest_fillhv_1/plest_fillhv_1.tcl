# plest_fillhv_1 layout
source [file join [file dirname [file normalize [info script]]] .. .. layout plest.tcl]

plest::generate plest_fillhv_1 {
    plest::begin plest_fillhv_1 1 high
    plest::frame
}
