# Test case: characterisation results of the core library at typ
row core
corner typ
cells {
    plest_lsdn12_1 {
        kind logic
        leakage {
            states {
                {state {A 0} power {VDD 7.85e-11 VSS 0.0}}
                {state {A 1} power {VDD 3.75e-11 VSS 0.0}}
            }
            worst {state {A 0} power 7.85e-11}
        }
        arcs {
            {
                input A output Y sense positive_unate
                tables {
                    cell_rise {
                        {0.06 0.07 0.11 0.26 0.89}
                        {0.07 0.08 0.12 0.27 0.90}
                        {0.06 0.08 0.12 0.28 0.91}
                        {-0.04 -0.02 0.02 0.18 0.82}
                        {-0.61 -0.58 -0.52 -0.35 0.27}
                    }
                    rise_transition {
                        {0.02 0.03 0.08 0.30 1.21}
                        {0.02 0.03 0.08 0.30 1.21}
                        {0.03 0.04 0.09 0.30 1.21}
                        {0.04 0.05 0.10 0.31 1.22}
                        {0.08 0.09 0.13 0.32 1.23}
                    }
                    cell_fall {
                        {0.46 0.48 0.55 0.70 1.20}
                        {0.44 0.47 0.53 0.68 1.18}
                        {0.51 0.54 0.60 0.75 1.25}
                        {0.87 0.90 0.96 1.11 1.61}
                        {2.15 2.17 2.24 2.38 2.89}
                    }
                    fall_transition {
                        {0.08 0.09 0.13 0.27 0.92}
                        {0.08 0.09 0.13 0.27 0.92}
                        {0.08 0.09 0.13 0.27 0.92}
                        {0.08 0.09 0.13 0.27 0.92}
                        {0.08 0.09 0.13 0.27 0.92}
                    }
                }
                power {
                    VDD {
                        rise_power {
                            {-0.0010 -0.0008 -0.0004 -0.0003 -0.0004}
                            {-0.0011 -0.0010 -0.0006 -0.0004 -0.0005}
                            {-0.0012 -0.0012 -0.0009 -0.0006 -0.0006}
                            {-0.0013 -0.0014 -0.0013 -0.0010 -0.0008}
                            {-0.0007 -0.0012 -0.0014 -0.0014 -0.0012}
                        }
                        fall_power {
                            {0.0145 0.0140 0.0137 0.0140 0.0142}
                            {0.0138 0.0132 0.0130 0.0132 0.0134}
                            {0.0132 0.0127 0.0124 0.0126 0.0128}
                            {0.0129 0.0124 0.0121 0.0123 0.0125}
                            {0.0128 0.0123 0.0119 0.0120 0.0122}
                        }
                    }
                }
            }
        }
        capacitance {A {rise 0.0035 fall 0.0034}}
    }
    plest_tiehi_1 {
        kind tie
        leakage {states {{state {} power {VDD 3.0e-11 VSS 0.0}}} worst {state {} power 3.0e-11}}
        arcs {}
        capacitance {}
    }
    plest_tielo_1 {
        kind tie
        leakage {states {{state {} power {VDD 3.5e-11 VSS 0.0}}} worst {state {} power 3.5e-11}}
        arcs {}
        capacitance {}
    }
    plest_tap_1 {kind tap arcs {} capacitance {}}
    plest_fill_1 {kind fill arcs {} capacitance {}}
    plest_fill_2 {kind fill arcs {} capacitance {}}
    plest_fill_4 {kind fill arcs {} capacitance {}}
}
