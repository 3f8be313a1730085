# plest_fillhv_2 layout
source [file join [file dirname [file normalize [info script]]] .. .. layout plest.tcl]

plest::generate plest_fillhv_2 {
    plest::begin plest_fillhv_2 2 high
    plest::frame
}
