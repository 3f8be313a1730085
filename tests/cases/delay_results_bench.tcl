# Delay bench stand-in

set mode [expr {[info exists env(RESULTS_FAKE)] ? $env(RESULTS_FAKE) : "good"}]
set cell [file rootname [file tail $env(SIGNOFF_NETLIST)]]
set input ""
if {[lindex $argv 0] eq "-input"} { set input [lindex $argv 1] }
puts "delay: stand-in for $cell at $env(SIGNOFF_CORNER)"

# fail as asked
if {$mode eq "broken" && $env(SIGNOFF_CORNER) eq "slow"} {
    puts stderr "delay: ngspice failed (stand-in)"
    exit 1
}
if {$mode eq "garbled"} {
    puts "rise_ps = 1.2.3"
}

# print figures that show the corner each run was given
# the switching input adds its name's length to the rise, so rows differ
puts "rise_ps = [expr {$env(SIGNOFF_VDD) * 100 + [string length $input]}]"
puts "fall_ps = $env(SIGNOFF_TEMP)"
puts "distortion_ps = [expr {$env(SIGNOFF_VDD) * 100 - $env(SIGNOFF_TEMP)}]"
puts "leakage_vdd_low_pa = $env(SIGNOFF_VDDH)"
if {$mode ne "short"} {
    puts "leakage_vdd_high_pa = [string length $cell].5"
}
puts "energy_vdd_rise_fj = [expr {$env(SIGNOFF_VDD24) * 10}]"
puts "energy_vdd_fall_fj = [string length $cell]"

# the ladder's bias, which sinks current with the input high
if {$cell eq "plest_lsup24_1" && $mode ne "no_vbias"} {
    puts "leakage_vbias_low_pa = $env(SIGNOFF_VBIAS)"
    puts "leakage_vbias_high_pa = -$env(SIGNOFF_VBIAS)"
    puts "energy_vbias_rise_fj = -$env(SIGNOFF_TEMP)"
    puts "energy_vbias_fall_fj = 0.5"
}

# the isolation cell's track, which passes through
if {$cell eq "plest_isolo_1" && $mode ne "no_vddl"} {
    puts "leakage_vddl_low_pa = 0"
    puts "leakage_vddl_high_pa = 0"
    puts "energy_vddl_rise_fj = 0"
    puts "energy_vddl_fall_fj = [string length $input]"
}
