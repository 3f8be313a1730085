# plest_fillhv_4 layout
source [file join [file dirname [file normalize [info script]]] .. .. layout plest.tcl]

plest::generate plest_fillhv_4 {
    plest::begin plest_fillhv_4 4 high
    plest::frame
}
