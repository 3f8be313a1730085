# Cell table

# Each pin names its related supply pins. An input that swings beyond its
# power pin names the corner parameter of its high level in level.
namespace eval char {
    variable cells {
        plest_lsdn12_1 {
            row core
            kind logic
            pins {
                A {direction input power VDD ground VSS level vddh}
                Y {direction output power VDD ground VSS function A}
            }
            shifter {type HL data A input {2.16 3.63} output {1.08 1.32}}
        }
        plest_tiehi_1 {
            row core
            kind tie
            pins {
                Y {direction output power VDD ground VSS function 1}
            }
        }
        plest_tielo_1 {
            row core
            kind tie
            pins {
                Y {direction output power VDD ground VSS function 0}
            }
        }
        plest_tap_1 {
            row core
            kind tap
            pins {}
        }
        plest_fill_1 {
            row core
            kind fill
            pins {}
        }
        plest_fill_2 {
            row core
            kind fill
            pins {}
        }
        plest_fill_4 {
            row core
            kind fill
            pins {}
        }
    }
}
