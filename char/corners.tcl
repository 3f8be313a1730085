# Corners and row supplies

namespace eval char {
    # Corner values, as in the signoff configurations
    variable corners {
        typ  {process tt temp 25  vdd 1.20 vddh 3.30 vdd24 2.40 vbias 1.20}
        slow {process ss temp 125 vdd 1.08 vddh 3.00 vdd24 2.16 vbias 1.08}
    }

    # Row kinds: the parameter behind each supply pin
    variable rows {
        core {
            supplies {VDD {type primary_power param vdd} VSS {type primary_ground param 0}}
            corners {typ slow}
        }
        high {
            supplies {
                VDD {type primary_power param vddh}
                VDDL {type primary_power param vdd}
                VSS {type primary_ground param 0}
            }
            corners {typ slow}
        }
        ladder {
            supplies {
                VDD {type primary_power param vdd24}
                VBIAS {type primary_power param vbias}
                VSS {type primary_ground param 0}
            }
            corners {typ slow}
        }
    }

    # Index grid, identical on every machine
    variable slews {0.0186 0.0633 0.2157 0.7343 2.5}
    variable loads {0.001 0.0042 0.0173 0.0721 0.3}

    # Liberty thresholds in percent of swing
    variable thresholds {delay 50 slewLower 20 slewUpper 80}
}

# Return a parameter's value at a corner; a number stands for itself
proc char::param {corner name} {
    variable corners
    if {[string is double -strict $name]} {
        return $name
    }
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner'"
    }
    if {![dict exists $corners $corner $name]} {
        error "corner '$corner' has no parameter '$name'"
    }
    return [dict get $corners $corner $name]
}

# Name a library file after the kit's pattern
proc char::libraryName {row corner} {
    set vdd [param $corner vdd]
    set temp [param $corner temp]
    set volts [string map {. p} [format %.2f $vdd]]V
    set degrees [string map {- m} $temp]C
    return plest_${row}_${corner}_${volts}_${degrees}
}
