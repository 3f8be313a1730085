# plest_isolo_1, the clamp-low isolation cell

plest_isolo_1 gives Y = A & !ISO on 3.3 V signals. It sits in a high row, runs from the 3.3 V periphery supply VDD and holds Y at VSS while ISO is high, whatever voltage a dead core driver leaves on A. It does not use the core supply VDDL, which only passes through it on the row's Metal2 track, so the clamp holds with VDDL at 0 V.

The cell is an inverter on ISO, a NAND of A and the inverted ISO (enable), and an output inverter. While ISO is high, enable is at VSS, so the enable nMOS cuts the NAND's pull-down and the enable pMOS holds the NAND's output (gated) at VDD. The A-driven pMOS then sits between two nodes at VDD, and the A-driven nMOS is in series with an off device, so no voltage on A opens a path from VDD to VSS. gated at VDD holds Y at VSS through the output inverter.

| Device | Drain, gate, source, bulk | Model | W (um) | L (um) | Fingers |
| --- | --- | --- | --- | --- | --- |
| MNI | enable, ISO, VSS, VSS | sg13_hv_nmos | 1.12 | 0.60 | 2 |
| MPI | enable, ISO, VDD, VDD | sg13_hv_pmos | 1.26 | 0.50 | 2 |
| MNA | gated, A, stack, VSS | sg13_hv_nmos | 1.12 | 0.60 | 2 |
| MNE | stack, enable, VSS, VSS | sg13_hv_nmos | 1.12 | 0.60 | 2 |
| MPA | gated, A, VDD, VDD | sg13_hv_pmos | 1.26 | 0.50 | 2 |
| MPE | gated, enable, VDD, VDD | sg13_hv_pmos | 1.26 | 0.50 | 2 |
| MNY | Y, gated, VSS, VSS | sg13_hv_nmos | 1.12 | 0.60 | 2 |
| MPY | Y, gated, VDD, VDD | sg13_hv_pmos | 1.26 | 0.50 | 2 |

The schematic is cells/plest_isolo_1/plest_isolo_1.cdl. Every device has a terminal pair that reaches the periphery supply, so every device uses the lengths for which the SG13G2 Process Specification (Sections 2.4 and 2.5) states a 3.3 V maximum: 0.60 um for nMOS and 0.50 um for pMOS.

## Layout

The cell is 18 sites wide (8.64 um by 3.78 um, 32.66 um2). The eight nMOS fingers form one strip and the eight pMOS fingers another, with each gate running straight from one strip to the other. From west to east the gates carry ISO, ISO, enable, A, A, enable, gated, gated, and the diffusion columns are:

| Strip | Columns |
| --- | --- |
| nMOS | VSS, enable, VSS, stack, gated, stack, VSS, Y, VSS |
| pMOS | VDD, enable, VDD, gated, VDD, gated, VDD, Y, VDD |

The pMOS gates are 0.1 um shorter than the nMOS gates, so the pMOS strip keeps 0.16 um between contact and gate instead of 0.11 um, and both strips have the same 0.98 um gate pitch. The two stack columns are joined by Metal1 under the nMOS strip, and the two enable gates by poly under it. The pins are Metal1 bars: ISO and A below the VDDL track, Y across it, so the router reaches each from Metal2 without crossing the track.

The high row differs from the core row in three places, all set in template/plest_template.tcl:

| Item | Value | Rule |
| --- | --- | --- |
| ThickGateOx | from 0.43 um above the VSS edge, across both side edges and past the NWell tie | TGO.b and TGO.e toward a row sharing VSS |
| nMOS diffusion | from 0.77 um | a thick gate needs 0.34 um of ThickGateOx around it (TGO.c) |
| NWell | 0.62 um past the thick NWell tie, above the top edge and past both side edges | NW.e1 |

The substrate tie under VSS is thin and lies outside the ThickGateOx. The finger windows are 0.56 um for nMOS (0.77 um to 1.33 um) and 0.63 um for pMOS (2.57 um to 3.20 um).

## Sizing

The sizes come from a sweep of the schematic with 10 fF on Y and 50 ps input edges, in a scratch deck that is not kept in the repository. It drives the cell from ideal sources and measures from 50% of the input to 50% of VDD. Its figures run about 6% above those of bench/delay.tcl on the same schematic (see below), but the comparison between sizes holds.

| Sizes | From A, typ | From ISO, typ | From A, slow | From ISO, slow |
| --- | --- | --- | --- | --- |
| one finger per device, nMOS 0.56 um, pMOS 0.63 um | 281 / 213 ps | 384 / 297 ps | 444 / 330 ps | 605 / 461 ps |
| two fingers, but one on MNI and MNY | 187 / 208 ps | 283 / 333 ps | 290 / 317 ps | 438 / 508 ps |
| two fingers per device (chosen) | 209 / 173 ps | 311 / 256 ps | 325 / 264 ps | 484 / 393 ps |
| two fingers, four on MPY | 182 / 211 ps | 285 / 294 ps | 281 / 323 ps | 442 / 451 ps |

Each entry is rise / fall of Y, at tt, 25 C, 3.3 V (typ) and ss, 125 C, 3.0 V (slow). Two fingers on every device halve the slowest delay against one finger and keep every device the same size, so one strip of each type holds the whole cell. Four fingers on MPY would balance the edges from ISO but lengthen the strips by two gate pitches.

## Schematic and extracted netlist

The figures below come from `signoff sim signoff/plest_high.toml BENCH --schematic` on the CDL and from `signoff run signoff/plest_high.toml` on the extracted netlist, both at 50 ps and 10 fF for the delays.

| Figure | Typ, schematic | Typ, extracted | Slow, schematic | Slow, extracted |
| --- | --- | --- | --- | --- |
| Delay from A, rise / fall | 197.3 / 162.6 ps | 202.5 / 166.8 ps | 308.0 / 249.1 ps | 317.2 / 257.5 ps |
| Delay from ISO, rise / fall | 292.6 / 240.2 ps | 305.2 / 249.6 ps | 456.7 / 369.7 ps | 479.4 / 385.9 ps |
| Energy from VDD per transition from A, rise / fall | 140 / 102 fJ | 142 / 106 fJ | 116 / 82 fJ | 118 / 86 fJ |
| VDD leakage, worse input state | 0.63 pA | 0.36 pA | 57.3 pA | 57.1 pA |
| Clamp: Y from VSS, fraction of VDD (ISO high, VDDL 0 V, A swept) | 1.6e-10 | 8.3e-11 | 2.3e-08 | 2.3e-08 |
| Crowbar: worst supply current over the sweep of A | 0.61 pA | 0.33 pA | 52.5 pA | 52.2 pA |

VDDL draws no current at any point, because no device of the cell touches it. The clamp rows (`isolo_clamp_level_*` and `isolo_crowbar_*`) pass at -40 C and each corner's temperature with the periphery at nominal and 10% below and above; the worst crowbar current is 54.7 pA at ss, 125 C and 3.3 V. doc/crowbar.md works through what that means for a boundary of many isolated signals.

## Device voltages

bench/stress.tcl toggles A with ISO low and ISO with A high, each at 50 ps with 10 fF and at the four corners of the Liberty grid. The cell misses the 3.3 V sg13_hv limit even at nominal periphery:

| Case | Typ, 3.30 V, schematic | Typ, 3.30 V, extracted | Slow, 3.00 V, schematic | Slow, 3.00 V, extracted |
| --- | --- | --- | --- | --- |
| A at 18.6 ps | 3.895 V | 3.852 V | 3.678 V | 3.609 V |
| A at 50 ps, 10 fF | 3.597 V | 3.587 V | 3.356 V | 3.341 V |
| A at 2.5 ns | 3.321 V | 3.316 V | 3.029 V | 3.022 V |
| ISO at 18.6 ps | 3.762 V | 3.712 V | 3.581 V | 3.498 V |
| ISO at 50 ps, 10 fF | 3.528 V | 3.484 V | 3.246 V | 3.225 V |
| ISO at 2.5 ns | 3.393 V | 3.371 V | 3.103 V | 3.078 V |

Each figure is the worst gate or drain-source voltage of any device, at 25 C (typ) and 125 C (slow). When A falls in 18.6 ps, the gate capacitance of MNA and MPA carries the edge into gated faster than the NAND can hold it, and gated dips about 0.55 V below VSS. MPY then has 3.85 V from gate to source and MPA and MPE as much from drain to source. Swapping MNA and MNE in the series pair lowers the worst figure only to 3.79 V (scratch stress run on the schematic, not kept). At 2.5 ns edges the Miller feedthrough of each stage's own input edge still carries its output 16 mV to 93 mV past a rail at typ, so at a 3.3 V supply no rail-to-rail node stays within the 3.3 V limit. At slow, where the periphery is 3.0 V, only the 18.6 ps and 50 ps edges from A exceed it. The rows `isolo_stress_hv_gate_*` and `isolo_stress_hv_ds_*` are therefore in signoff/pending with their figures. No device is short for its voltage (`isolo_stress_hv_short` is 0), and the worst reverse junction voltage is 4.31 V against 12 V.

## The polarity fault

tests/faults/iso_polarity.patch is a deliberate test bug that feeds ISO itself instead of enable to MNE and MPE, in the schematic and in the layout generator's gate list. The damaged cell gives Y = A & ISO, so it passes A through while ISO is high. It is the `[[fault]]` of signoff/plest_high.toml and fails `isolo_clamp_level_typ`. On the schematic its clamp bench gives a clamp distance of 1 (Y at VDD) and 117 uA from VDD, and tests/clamp.test checks that the damaged copy gives figures rather than an error.
