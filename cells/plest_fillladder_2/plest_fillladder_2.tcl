# plest_fillladder_2 layout
source [file join [file dirname [file normalize [info script]]] .. .. layout plest.tcl]

plest::generate plest_fillladder_2 {
    plest::begin plest_fillladder_2 2 ladder
    plest::frame
}
