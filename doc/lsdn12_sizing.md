# Sizing of plest_lsdn12_1

plest_lsdn12_1 takes a signal from the 3.3 V or 2.4 V periphery and gives it to the 1.2 V core. The input stage is an sg13_hv inverter on the core supply VDD, which drives an sg13_lv inverter, so Y follows A. Both stages sit on VDD, so the cell needs one NWell net and no periphery supply pin.

| Device | Net: drain, gate, source, bulk | Model | W (um) | L (um) | Fingers |
| --- | --- | --- | --- | --- | --- |
| MN0 | inverted, A, VSS, VSS | sg13_hv_nmos | 0.40 | 0.60 | 1 |
| MP0 | inverted, A, VDD, VDD | sg13_hv_pmos | 2.40 | 0.50 | 4 |
| MN1 | Y, inverted, VSS, VSS | sg13_lv_nmos | 0.60 | 0.13 | 1 |
| MP1 | Y, inverted, VDD, VDD | sg13_lv_pmos | 0.70 | 0.13 | 1 |

The schematic is cells/plest_lsdn12_1/plest_lsdn12_1.cdl.

## Lengths

The gates of MN0 and MP0 see the full input voltage against source, drain and bulk, and MP0 sees it against its well when the core is at 0 V. They therefore use the lengths for which the SG13G2 Process Specification (Sections 2.4 and 2.5) states a 3.3 V maximum gate-source voltage: 0.60 um for the nMOS and 0.50 um for the pMOS. tests/lengths.test checks this for every CDL under cells/, using the table of high nets in tests/cases/high_nets.txt. When you add a cell with sg13_hv devices, add its nets that swing above the core supply to that table, or the test fails.

## Input threshold

The input threshold is the voltage on A at which Y crosses VDD/2. The rule is that the threshold lies between 20% and 80% of the lowest periphery high level, 2.16 V, which is between 0.432 V and 1.728 V, at every corner, temperature and periphery supply. A driver from either periphery then has at least 0.43 V of margin at its low level and, at its lowest high level of 2.16 V, well over 1 V at its high level.

bench/threshold.tcl measures the threshold with a DC sweep of A from 0 V to the corner's periphery supply, once rising and once falling, and prints threshold_low_v and threshold_high_v. The figures below come from `signoff sim signoff/plest_core.toml threshold --schematic`, run on this schematic with the periphery at 2.16, 2.40, 2.64, 2.97, 3.30 and 3.63 V at each temperature. The periphery supply does not move the threshold.

| Corner | Process | VDD (V) | -40 C | 25 C | 125 C |
| --- | --- | --- | --- | --- | --- |
| typ | tt | 1.20 | 0.625 V | 0.638 V | 0.669 V |
| slow | ss | 1.08 | 0.570 V | 0.581 V | 0.602 V |

The rising and falling sweeps agree within 1 mV, so the cell has no hysteresis. The sizing sweep on the schematic (run h_0.4_2.4_0.6_0.7, a scratch script under build/sizing that is not kept in the repository) also covers the skewed and fast models, which are not signoff corners yet: 0.538 V (fs, -40 C, 1.08 V), 0.574 V (fs, 125 C), 0.600 V (sf, -40 C), 0.637 V (sf, 125 C) and 0.683 V (ff, -40 C, 1.32 V). The lowest case, fs at -40 C, still keeps 0.1 V above the rule's lower bound.

The threshold stays near the sg13_hv nMOS threshold voltage, because the input pMOS has only VDD minus the input voltage of gate drive and is nearly off at the switching point. Widths move it by a few tens of millivolts only. Note that the cell does not accept the customary input-low level of 0.8 V of a 3.3 V interface. A low on A must stay below the threshold, which the rule keeps at 0.43 V or more and which is at least 0.57 V at the signoff corners.

## Delay

The delays below are for a 50 ps input slew (20% to 80%) and 10 fF on Y, measured from 50% of the input swing to 50% of VDD. sg13g2_buf_1 is simulated beside the cell with a core-level input. The figures come from the same sizing sweep on the schematic (run h_0.4_2.4_0.6_0.7, not kept in the repository). For the extracted netlist, see doc/results.md and the delay rows of signoff/plest_core.toml, which bench/delay.tcl measures: 128 ps rise and 249 ps fall at typ, 197 ps and 404 ps at slow, in the run that doc/results.md names.

| Corner | Temperature | Input high (V) | Rise (ps) | Fall (ps) | Rise minus fall (ps) | sg13g2_buf_1 rise, fall (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| typ | 25 C | 2.16 | 173 | 251 | -79 | 86, 87 |
| typ | 25 C | 3.30 | 133 | 262 | -129 | 86, 87 |
| typ | 25 C | 3.63 | 128 | 263 | -135 | 86, 87 |
| typ | -40 C | 3.63 | 114 | 258 | -144 | 85, 86 |
| slow | 125 C | 2.16 | 251 | 401 | -150 | 125, 126 |
| slow | 125 C | 3.63 | 187 | 427 | -240 | 125, 126 |
| slow | -40 C | 2.16 | 192 | 484 | -292 | 125, 128 |
| slow | -40 C | 3.63 | 152 | 506 | -353 | 125, 128 |

The output slews at typ are 82 ps rising and 66 ps falling, against 49 ps and 39 ps for sg13g2_buf_1.

The fall is the slow edge. When A falls, MP0 pulls the inner node up with at most VDD of gate drive, and an sg13_hv pMOS at 1.2 V carries about 12 uA per um at tt and 25 C (about 5 uA per um at ss, -40 C and 1.08 V), against about 210 uA per um for an sg13_lv pMOS. MP0 is therefore the widest device. It is drawn as four fingers of 0.60 um, because the core row leaves room for short thick-oxide fingers only: the thick nMOS finger and one thick pMOS finger, stacked, may take at most 1.14 um of the row. The schematic sweep ran MP0 as three fingers of 0.80 um with the same total width. The output inverter is kept small and skewed towards its nMOS, so that it loads the inner node little and switches early on the slow edge. The rest of the rise-fall difference comes from the threshold itself: A crosses the threshold well before 50% of its swing when it rises and well after when it falls.

## Limits

The gates of MN0 and MP0 see the full periphery voltage. At 3.63 V (periphery +10%) this is above the 3.3 V that the Process Specification states, and the stress rows for that case stay in the pending list until a higher rating is cited.
