# Crowbar current of plest_isolo_1

plest_isolo_1 is the isolation cell of the high row. It gives Y = A & !ISO on 3.3 V signals, is built from sg13_hv devices only and is powered from VDD, the 3.3 V periphery supply. VDDL, the 1.2 V core supply on the row's Metal2 track, passes through the cell unused. While ISO is high, Y is held at VSS whatever voltage A carries, which includes any level that a dead driver leaves on A while the core is off.

The cell is a NAND of A and enable (the inverse of ISO) followed by an inverter. The enable nMOS sits in series in the NAND's pull-down, so asserting ISO cuts every path from VDD to VSS that A could open. The cell then draws only the off current of its devices, and this page measures how much that is.

## Devices with ISO asserted

The schematic is cells/plest_isolo_1/plest_isolo_1.cdl. Every nMOS is sg13_hv_nmos at L 0.60 um and every pMOS is sg13_hv_pmos at L 0.50 um, each drawn as two fingers.

| Device | Drain, gate, source, bulk | W (um) | With ISO high and the core off |
| --- | --- | ---: | --- |
| MNI | enable, ISO, VSS, VSS | 1.12 | on, holds enable at VSS |
| MPI | enable, ISO, VDD, VDD | 1.26 | off, with VDD across it |
| MNA | gated, A, stack, VSS | 1.12 | off while A is low, in series with MNE |
| MNE | stack, enable, VSS, VSS | 1.12 | off, and holds the voltage of the pair while A is high |
| MPA | gated, A, VDD, VDD | 1.26 | no voltage across it, because gated sits at VDD |
| MPE | gated, enable, VDD, VDD | 1.26 | on, holds gated at VDD |
| MNY | Y, gated, VSS, VSS | 1.12 | on, holds Y at VSS |
| MPY | Y, gated, VDD, VDD | 1.26 | off, with VDD across it |

MNA and MNE form one off path between gated and VSS for every value of A, so they count once. The off width with ISO asserted is therefore 3.64 um (2.52 um of pMOS in MPI and MPY, 1.12 um of nMOS in the pull-down pair), out of 9.52 um of device width in the cell. The off width of each static state is:

| ISO | A | Off devices with VDD across them | Off width (um) |
| --- | --- | --- | ---: |
| high | low or high | MPI, MPY, MNA or MNE | 3.64 |
| low | low | MNI, MNA, MPY | 3.50 |
| low | high | MNI, MPA, MPE, MNY | 4.76 |

## Measurement

bench/clamp.tcl is a `command` bench. It reads the cell from $SIGNOFF_NETLIST (or from `-netlist PATH` when you run it by hand), feeds each supply pin from its own source and works in $SIGNOFF_DIR with one ngspice thread. In the clamp case VDDL is held at 0 V, ISO at VDD, and A is swept from 0 V to VDD in equal steps of at most 10 mV. The bench then raises VDDL to the core supply and sets A to 0 V and to VDD, once with ISO asserted and once with it released, for the cell's leakage with a valid input.

Below threshold a current changes at most tenfold per 46 mV (kT/q ln 10 at -40 C), so with 10 mV steps the largest sampled current is at least 78% of the true peak. A path that conducts draws microamperes over hundreds of millivolts of A, and a cut one stays under a nanoampere, so this resolution separates the two with a wide margin.

| Figure | Unit | Meaning |
| --- | --- | --- |
| clamp_distance | share of VDD | the output's largest distance from its clamp rail (VSS) over the sweep, divided by VDD |
| clamp_distance_v | V | the same distance in volts |
| crowbar_vdd_na, crowbar_vddl_na, crowbar_vss_na | nA | the largest current of each supply pin over the sweep |
| crowbar_na | nA | the largest of the three |
| leakage_valid_vdd_na, leakage_valid_vddl_na, leakage_valid_vss_na | nA | the largest current of each supply pin over the four valid states |
| leakage_valid_na | nA | the largest of the three |

Currents are magnitudes. The output must stay within 10% of VDD of its clamp rail, and the crowbar current must not exceed 10 nA per cell. The bench writes clamp_table.txt to its run folder, with each figure, its limit, the word "over" where the limit is exceeded and the point where the worst occurred. A missing or garbled value in ngspice's output, a supply away from its level, a sweep that stops short, a failed ngspice run or a cell or port that the bench does not know ends the bench with exit status 1 and a message on stderr, so no figure is printed as zero for lack of a measurement.

The cell's pins are given by one row of the bench's cell table: the data pin and the variable of its high level, the enable pin with its asserted and released levels, the output, the clamp rail, and each supply with its corner variable and whether it is at 0 V in the clamp case. A cell that clamps high, an enable asserted low or a supply at half of another variable (as VBIAS is) are written in the same form.

## Measured figures

The table gives the crowbar current (crowbar_na) and the leakage with a valid input (leakage_valid_na) at every point, in pA, on the schematic and on the extracted netlist. The bench prints them in nA.

| Corner | Temperature (C) | VDD (V) | Crowbar, schematic (pA) | Crowbar, extracted (pA) | Valid input, schematic (pA) | Valid input, extracted (pA) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| typ (tt) | -40 | 2.97 | 0.0288 | 0.0232 | 0.0324 | 0.0305 |
| typ (tt) | -40 | 3.30 | 0.0746 | 0.0390 | 0.0786 | 0.0470 |
| typ (tt) | -40 | 3.63 | 0.185 | 0.0747 | 0.189 | 0.0835 |
| typ (tt) | 25 | 2.97 | 0.339 | 0.237 | 0.359 | 0.261 |
| typ (tt) | 25 | 3.30 | 0.610 | 0.328 | 0.633 | 0.356 |
| typ (tt) | 25 | 3.63 | 1.15 | 0.504 | 1.18 | 0.537 |
| slow (ss) | -40 | 2.70 | 0.00781 | 0.0152 | 0.0111 | 0.0219 |
| slow (ss) | -40 | 3.00 | 0.00885 | 0.0171 | 0.0126 | 0.0245 |
| slow (ss) | -40 | 3.30 | 0.0102 | 0.0191 | 0.0143 | 0.0273 |
| slow (ss) | 125 | 2.70 | 50.0 | 49.9 | 54.4 | 54.3 |
| slow (ss) | 125 | 3.00 | 52.5 | 52.2 | 57.3 | 57.1 |
| slow (ss) | 125 | 3.30 | 55.2 | 54.7 | 60.6 | 60.1 |

VDDL draws exactly 0 A at every point on both netlists, because no device connects to it and the extracted netlist ties it only to coupling capacitors. The VDD and VSS currents of one run agree within 0.4%. The output stays within 73 nV of VSS at every point (2.7e-8 of VDD, at ss, 125 C and 2.70 V), and the worst valid state is always ISO released with A high, the state with the most off width.

At ss and 125 C the two netlists agree within 1%. Below 1.2 pA they differ by up to a factor of 2.5 in either direction, which is far below anything that the limit or a standby budget can resolve. At -40 C the currents are 8 to 190 fA. In a scratch probe, lowering ngspice's gmin and abstol to 1e-15 or 1e-16 left every sweep current unchanged to seven digits at tt and ss from -40 C to 125 C, so the bench keeps ngspice's defaults. The probe is not kept in the repository.

## Crowbar budget

At ss and 125 C, the slow corner and the hottest point measured here, the crowbar current is 52.5 pA at 3.0 V on the schematic (52.2 pA extracted). Over 3.64 um of off width that is 14.4 pA per um, inside the range of 4 to 22 pA per um of sg13_hv off current at ss and 125 C from which the 10 nA limit was set. The highest figure of all points is 55.2 pA at 3.3 V, or 15.2 pA per um. At 22 pA per um a cell with 10 um of off width would draw 0.22 nA, and plest_isolo_1, with 3.64 um, stays well below that.

The 10 nA limit is therefore 180 times the worst measured crowbar current, while a path that conducts draws microamperes. tests/clamp.test applies the deliberate test bug tests/faults/iso_polarity.patch to a copy of the cell, in which the NAND takes ISO in place of enable, and runs the bench on the copy's schematic. At tt, 25 C and 3.3 V that copy draws 116.7 uA from VDD and its output reaches VDD (clamp_distance 1).

A block boundary of a thousand isolated signals thus adds at most 55 nA to the periphery supply in standby at ss, 125 C and 3.3 V, and 0.61 nA at tt, 25 C and 3.3 V. The limit of 10 nA per cell bounds it at 10 uA for any isolation cell that meets its spec row.

The cell's leakage with a valid input is slightly above its crowbar current, because its worst valid state (ISO released, A high) has 4.76 um of off width: 57.3 pA at ss, 125 C and 3.0 V, or 12.0 pA per um. Isolating the signals therefore does not raise the cell's standby current above what it draws in normal operation.

## Reproducing the figures

The bench is the row `clamp_isolo` of signoff/plest_high.toml, with the spec rows `isolo_clamp_level_typ`, `isolo_clamp_level_slow`, `isolo_crowbar_typ` and `isolo_crowbar_slow`, which run it at -40 C and each corner's temperature with the periphery at nominal and 10% below and above. The schematic columns come from `signoff sim signoff/plest_high.toml clamp_isolo --schematic`, and the extracted columns from `signoff run signoff/plest_high.toml` on the netlist that signoff extracts from build/gds/plest_isolo_1.gds. Each point's run folder keeps the deck (clamp.sp), the three data tables and clamp_table.txt. The per-um figures and the boundary totals above are computed from those figures and the widths in the schematic.

The test file tests/clamp.test (`tclsh tests/clamp.test`) covers the bench's parts and its failures on a missing netlist, a garbled netlist line, an unknown cell and broken ngspice runs. It runs the bench at ss, 125 C and 3.0 V on the extracted netlist when build/extracted/plest_isolo_1.spice exists and on the schematic otherwise, and compares its crowbar figures within 1% with a plain ngspice deck on the same netlist (tests/cases/clamp/crowbar_cross.sp), which measures the supply currents with `.meas`. The comparison runs at 125 C because the current there is about 50 pA, fifty times ngspice's default abstol.
