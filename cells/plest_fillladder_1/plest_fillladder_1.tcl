# plest_fillladder_1 layout
source [file join [file dirname [file normalize [info script]]] .. .. layout plest.tcl]

plest::generate plest_fillladder_1 {
    plest::begin plest_fillladder_1 1 ladder
    plest::frame
}
