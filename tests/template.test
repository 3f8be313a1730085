# Template tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases kit_heights]
set scratch [file join $root build tests template]
file delete -force $scratch
file mkdir $scratch
source [file join $root template plest_template.tcl]
source [file join $root tcl files.tcl]
namespace import ::files::*

# Find KLayout's Python; a missing one fails every test that needs it
proc python {} {
    global env
    if {![info exists env(PYTHON_EXE)] || ![file executable $env(PYTHON_EXE)]} {
        error "PYTHON_EXE does not name KLayout's Python"
    }
    return $env(PYTHON_EXE)
}

# Run kit_heights.py on a GDS (the kit's without one) and return its report
proc kit_heights {args} {
    global root
    puts "template.test: kit_heights.py [expr {$args eq "" ? "(kit)" : $args}]"
    return [exec [python] [file join $root template kit_heights.py] {*}$args 2>@1]
}

# Drop the script's progress lines from a report
proc numbers {report} {
    return [join [lsearch -all -inline -not [split $report \n] kit_heights:*] \n]
}

# Value of one key in a report
proc value {report key} {
    foreach line [split $report \n] {
        if {[lindex $line 0] eq $key} {
            return [lrange $line 1 end]
        }
    }
    error "no $key in report"
}

# Write a case's kit-like cells to GDS with KLayout
set writer {
import sys
import klayout.db as db

defaults = dict(height=3.78, nwell_bottom=1.75, nwell_top=4.17, nwell_left=0.24,
                nwell_right=0.24, psd_bottom=1.76, psd_top=3.60, psd_left=0.07,
                psd_right=0.16)
layout = db.Layout()
layout.dbu = 0.001

def box(cell, layer, x1, y1, x2, y2):
    index = layout.layer(layer, 0 if layer != 189 else 4)
    cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

for line in open(sys.argv[1]):
    words = line.split()
    if not words or words[0].startswith("#"):
        continue
    if words[0] != "cell":
        sys.exit("unread case line: " + line)
    values = dict(defaults)
    for word in words[3:]:
        key, number = word.split("=")
        if key not in values:
            sys.exit("unknown case key " + key)
        values[key] = float(number)
    cell = layout.create_cell(words[1])
    width = float(words[2])
    top = values["height"]
    box(cell, 189, 0, 0, width, top)
    box(cell, 1, 0, -0.15, width, 0.15)
    box(cell, 1, 0, top - 0.15, width, top + 0.15)
    box(cell, 8, 0, -0.22, width, 0.22)
    box(cell, 8, 0, top - 0.22, width, top + 0.22)
    for site in range(int(round(width / 0.48))):
        box(cell, 6, 0.16 + 0.48 * site, -0.08, 0.32 + 0.48 * site, 0.08)
    box(cell, 31, -values["nwell_left"], values["nwell_bottom"],
        width + values["nwell_right"], values["nwell_top"])
    box(cell, 14, -values["psd_left"], values["psd_bottom"],
        width + values["psd_right"], values["psd_top"])
    box(cell, 14, -0.07, -0.18, width + 0.07, 0.18)
layout.write(sys.argv[2])
}

proc case_gds {name} {
    global cases scratch writer
    set gds [file join $scratch $name.gds]
    exec [python] - [file join $cases $name.txt] $gds << $writer
    return $gds
}

# Kit against the template
test kit-1 {the kit's numbers are the template's} -body {
    plest::template::kit_mismatches [numbers [kit_heights]]
} -result {}

test kit-2 {every kit cell one row high is read} -body {
    expr {[value [numbers [kit_heights]] cells] > 80}
} -result 1

# Script on made-up cells
test heights-1 {kit-like cells give the template's numbers} -body {
    plest::template::kit_mismatches [numbers [kit_heights [case_gds plain]]]
} -result {}

test heights-2 {a higher NWell edge in the first cell shows both edges} -body {
    set report [numbers [kit_heights [case_gds nwell_high_first]]]
    list [value $report nwell_bottom] [plest::template::kit_mismatches $report]
} -result {{1.75 1.76} {{nwell_bottom: kit cells differ (1.75 1.76), template 1.75}}}

test heights-3 {a higher NWell edge in the second cell shows both edges} -body {
    set report [numbers [kit_heights [case_gds nwell_high_second]]]
    list [value $report nwell_bottom] [plest::template::kit_mismatches $report]
} -result {{1.75 1.76} {{nwell_bottom: kit cells differ (1.75 1.76), template 1.75}}}

test heights-4 {the least NWell overhang is kept, wide cell first} -body {
    value [numbers [kit_heights [case_gds nwell_overhang_wide_first]]] nwell_overhang_least
} -result 0.24

test heights-5 {the least NWell overhang is kept, wide cell second} -body {
    value [numbers [kit_heights [case_gds nwell_overhang_wide_second]]] nwell_overhang_least
} -result 0.24

test heights-6 {the greatest pSD overhang is kept, narrow cell first} -body {
    value [numbers [kit_heights [case_gds psd_overhang_narrow_first]]] psd_overhang_greatest
} -result 0.16

test heights-7 {the greatest pSD overhang is kept, narrow cell second} -body {
    value [numbers [kit_heights [case_gds psd_overhang_narrow_second]]] psd_overhang_greatest
} -result 0.16

test heights-8 {a pSD overhang 1 nm past the template's fails} -body {
    plest::template::kit_mismatches [numbers [kit_heights [case_gds psd_overhang_past]]]
} -result {{psd_overhang_greatest: kit 0.161, template 0.16}}

test heights-9 {a pSD edge 1 nm above the template's fails} -body {
    plest::template::kit_mismatches [numbers [kit_heights [case_gds psd_bottom_past]]]
} -result {{psd_bottom: kit 1.761, template 1.76}}

test heights-10 {a missing GDS fails} -body {
    kit_heights [file join $scratch missing.gds]
} -returnCodes error -match glob -result {*no GDS at*}

test heights-11 {a garbled GDS fails} -body {
    kit_heights [file join $cases garbled.gds.txt]
} -returnCodes error -match glob -result {*cannot read*}

test heights-12 {a GDS with no cell one row high fails} -body {
    kit_heights [case_gds double_height]
} -returnCodes error -match glob -result {*no cell one row high*}

# Comparison
test compare-1 {a garbled report line fails} -body {
    plest::template::kit_mismatches "nwell_bottom 1.75\npsd_bottom high"
} -returnCodes error -result {unread kit_heights line: psd_bottom high}

test compare-2 {a report without a key fails that key} -body {
    set report [numbers [kit_heights [case_gds plain]]]
    plest::template::kit_mismatches [join [lsearch -all -inline -not [split $report \n] psd_top*] \n]
} -result {{psd_top: kit_heights gave no value}}

test compare-3 {an empty report fails every key} -body {
    llength [plest::template::kit_mismatches ""]
} -result [dict size [plest::template::kit_numbers]]

# Template and site LEF
test template-1 {every row kind names its site and NWell edge} -body {
    lmap kind {core high ladder} {plest::template::row $kind site}
} -result {plest_site plest_hv_site plest_ladder_site}

test template-2 {an unknown row kind fails} -body {
    plest::template::row nokit site
} -returnCodes error -result {unknown row kind nokit}

test template-3 {the site LEF has each row's site at the template's size} -body {
    set text [read_text [file join $root template plest_sites.lef]]
    set sizes {}
    foreach kind {core high ladder} {
        set site [plest::template::row $kind site]
        if {![regexp "SITE $site\\s+CLASS CORE ;\\s+SYMMETRY Y ;\\s+SIZE (\\S+) BY (\\S+) ;\\s+END $site" $text -> width height]} {
            error "no SITE $site"
        }
        lappend sizes [expr {$width == $plest::template::site_width && $height == $plest::template::row_height}]
    }
    set sizes
} -result {1 1 1}

test template-4 {the Metal2 track is centred at half the row height} -body {
    expr {abs($plest::template::track_centre - $plest::template::row_height / 2.0) < 1e-9}
} -result 1

# Layout helpers, read outside Magic
source [file join $root layout plest.tcl]
set layout_cases [file join $root tests cases layout]
set fake_root [file join $scratch root]
foreach number {1 2 3 5 6} {
    file mkdir [file join $fake_root cells plest_case_$number]
    file copy -force [file join $layout_cases plest_case_$number.cdl] [file join $fake_root cells plest_case_$number]
}

# Read a case schematic as if it were a cell's
proc case_devices {name} {
    global fake_root
    set saved $::plest::root
    set ::plest::root $fake_root
    try {
        return [plest::schematic_devices $name]
    } finally {
        set ::plest::root $saved
    }
}

proc case_ports {name} {
    global fake_root
    set saved $::plest::root
    set ::plest::root $fake_root
    try {
        return [plest::schematic_ports $name]
    } finally {
        set ::plest::root $saved
    }
}

# Merge case LEF files into the scratch folder
proc merge {output args} {
    global root layout_cases scratch
    set inputs [lmap name $args {file join $layout_cases $name.lef}]
    puts "template.test: merge_lef.tcl $args"
    return [exec [info nameofexecutable] [file join $root layout merge_lef.tcl] [file join $scratch $output] {*}$inputs 2>@1]
}

test layout-1 {sizes convert to microns} -body {
    list [plest::microns 500.00n] [plest::microns 1.12u] [plest::microns 2e-7]
} -result {0.5 1.12 0.2}

test layout-2 {a garbled size fails} -body {
    plest::microns 1.1x
} -returnCodes error -result {size 1.1x is not a number}

test layout-3 {device lines are read, continuations joined} -body {
    set devices [case_devices plest_case_1]
    list [dict get $devices MN0 w] [dict get $devices MP0 l] [dict get $devices MP0 nets]
} -result {0.5 0.5 {inverted A VDD VDD}}

test layout-4 {ports come in the schematic's order} -body {
    case_ports plest_case_1
} -result {A Y VDD VSS}

test layout-5 {an unread device field fails} -body {
    case_devices plest_case_2
} -returnCodes error -result {cells/plest_case_2/plest_case_2.cdl: unread field w500n}

test layout-6 {a schematic without the cell's subcircuit fails} -body {
    case_ports plest_case_3
} -returnCodes error -result {cells/plest_case_3/plest_case_3.cdl has no .SUBCKT plest_case_3}

test layout-7 {a missing schematic fails} -body {
    case_devices plest_case_4
} -returnCodes error -result {cells/plest_case_4/plest_case_4.cdl does not exist}

test layout-8 {one device of a model is found by its nets} -body {
    dict get [plest::schematic_device [case_devices plest_case_1] sg13_hv_nmos inverted A] w
} -result 0.5

test layout-9 {two devices of a model fail} -body {
    plest::schematic_device [case_devices plest_case_1] sg13_lv_pmos Y inverted
} -returnCodes error -result {schematic has 2 sg13_lv_pmos devices, the layout draws one}

test layout-10 {a device on other nets fails} -body {
    plest::schematic_device [case_devices plest_case_1] sg13_lv_nmos inverted Y
} -returnCodes error -result {sg13_lv_nmos has drain Y and gate inverted, the layout draws inverted and Y}

test layout-11 {a width at the finger limit stays one finger} -body {
    plest::split_width 0.66 0.66
} -result {1 0.660}

test layout-12 {a width 5 nm past the limit splits in two} -body {
    plest::split_width 0.67 0.66
} -result {2 0.335}

test layout-13 {a width that cannot split on the grid fails} -body {
    plest::split_width 1.0 0.32
} -returnCodes error -result {width 1.0 does not split into fingers of 0.300 to 0.32 um on the grid}

test layout-14 {cell LEF files merge into one library} -body {
    merge merged.lef plest_case_a plest_case_b
    set text [read_text [file join $scratch merged.lef]]
    list [regexp -all {\nMACRO } $text] [string match "# Generated by*" $text] [string match "*END LIBRARY\n" $text]
} -result {2 1 1}

test layout-15 {an unfinished MACRO fails and writes nothing} -body {
    file delete [file join $scratch broken.lef]
    list [catch {merge broken.lef plest_case_a plest_case_c} message] [file exists [file join $scratch broken.lef]]
} -result {1 0}

test layout-16 {a missing cell LEF fails} -body {
    merge missing.lef plest_case_a plest_case_d
} -returnCodes error -match glob -result {*cannot read */plest_case_d.lef*}

# High-row fingers
test layout-17 {each width splits into the drawn fingers} -body {
    plest::high::fingers [case_devices plest_case_5] {MN0 2 MP0 1}
} -result {MN0 {0.560 0.560} MP0 0.630}

test layout-18 {a drawn finger count other than ng fails} -body {
    plest::high::fingers [case_devices plest_case_5] {MN0 3 MP0 1}
} -returnCodes error -result {MN0 has ng=2, the layout draws 3 fingers}

test layout-19 {a schematic device that the layout leaves out fails} -body {
    plest::high::fingers [case_devices plest_case_5] {MN0 2}
} -returnCodes error -result {the layout draws no MP0}

test layout-20 {a drawn device missing from the schematic fails} -body {
    plest::high::fingers [case_devices plest_case_5] {MN0 2 MP0 1 MN9 1}
} -returnCodes error -result {the schematic has no MN9}

test layout-21 {a finger 1 nm off the 5 nm grid fails} -body {
    plest::high::fingers [case_devices plest_case_6] {MN0 2}
} -returnCodes error -result {MN0 finger width 0.561 um is off the 5 nm grid}

# Strip item lists
test layout-22 {strip parts that share their end columns join} -body {
    plest::strip::chain [plest::strip::alternate MN0 2 A B] {} [plest::strip::alternate MN1 1 A C]
} -result {A MN0 B MN0 A MN1 C}

test layout-23 {strip parts that do not share a column fail} -body {
    plest::strip::chain [plest::strip::alternate MN0 1 A B] [plest::strip::alternate MN1 1 A C]
} -returnCodes error -result {strip part from A does not continue column B}

# High-row channel rows
test layout-24 {the high row's channel rows and lanes sit where the cells expect} -body {
    plest::high::levels
} -result {low_row {1.490 1.650} middle_row {1.870 2.030} high_row {2.250 2.410} under_row {0.440 0.600} under_bar {0.220 0.410} lane_k {0.945 1.155} lane_m {2.780 2.990}}

# High-row ThickGateOx at VSS
set margin_writer {
import sys
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("plest_case_high")
bottom = float(sys.argv[1])
tie = float(sys.argv[2])
cell.shapes(layout.layer(1, 0)).insert(db.DBox(0, -0.15, 0.48, tie))
cell.shapes(layout.layer(1, 0)).insert(db.DBox(0, 3.63, 0.48, 3.93))
if bottom > 0:
    cell.shapes(layout.layer(44, 0)).insert(db.DBox(-0.27, bottom, 0.75, 4.20))
layout.write(sys.argv[3])
}

# Write a one-site high cell with ThickGateOx from BOTTOM (none at 0) and
# its substrate tie up to TIE
proc margin_gds {name bottom tie} {
    global scratch margin_writer
    set gds [file join $scratch $name.gds]
    exec [python] - $bottom $tie $gds << $margin_writer
    return $gds
}

proc vss_margin {args} {
    global root
    puts "template.test: vss_margin.py [lmap path $args {file tail $path}]"
    return [exec [python] [file join $root template vss_margin.py] {*}$args 2>@1]
}

proc margin_report {output} {
    return [join [lsearch -all -inline -not [split $output \n] vss_margin:*] \n]
}

test margin-1 {every built high cell keeps ThickGateOx 0.43 um above VSS} -body {
    set paths {}
    foreach name {plest_isolo_1 plest_lsup33_1 plest_taphv_1 plest_fillhv_1 plest_fillhv_2 plest_fillhv_4} {
        set path [file join $root build gds $name.gds]
        if {![file exists $path]} {
            error "no $path; run make cells first"
        }
        lappend paths $path
    }
    plest::template::vss_margin_problems [margin_report [vss_margin {*}$paths]]
} -result {}

test margin-2 {ThickGateOx from 0.43 um over a tie to 0.15 um passes} -body {
    plest::template::vss_margin_problems [margin_report [vss_margin [margin_gds at 0.43 0.15]]]
} -result {}

test margin-3 {ThickGateOx from 0.425 um fails} -body {
    plest::template::vss_margin_problems [margin_report [vss_margin [margin_gds low 0.425 0.15]]]
} -result {{plest_case_high: ThickGateOx from 0.425 um, below 0.43 um}}

test margin-4 {a thin tie 0.005 um too close to ThickGateOx fails TGO.b} -body {
    plest::template::vss_margin_problems [margin_report [vss_margin [margin_gds tall 0.43 0.165]]]
} -result {{plest_case_high: ThickGateOx 0.265 um above the thin tie, below 0.27 um (TGO.b)}}

test margin-5 {a cell without ThickGateOx fails} -body {
    vss_margin [margin_gds none 0 0.15]
} -returnCodes error -match glob -result {*has no ThickGateOx*}

test margin-6 {a missing GDS fails} -body {
    vss_margin [file join $scratch missing.gds]
} -returnCodes error -match glob -result {*cannot read*}

test margin-7 {a garbled report line fails} -body {
    plest::template::vss_margin_problems "plest_case_high thkox_bottom low thin_activ_top 0.15"
} -returnCodes error -result {unread vss_margin line: plest_case_high thkox_bottom low thin_activ_top 0.15}

test margin-8 {an empty report fails} -body {
    plest::template::vss_margin_problems ""
} -returnCodes error -result {vss_margin gave no cell}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
