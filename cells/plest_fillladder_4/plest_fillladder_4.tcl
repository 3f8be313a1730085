# plest_fillladder_4 layout
source [file join [file dirname [file normalize [info script]]] .. .. layout plest.tcl]

plest::generate plest_fillladder_4 {
    plest::begin plest_fillladder_4 4 ladder
    plest::frame
}
