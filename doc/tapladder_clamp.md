# VBIAS clamp of plest_tapladder_1

plest_tapladder_1 is the end cell of a ladder row. It ties both wells, carries the VBIAS track on Metal2 and lifts it to a Metal4 landing, and it holds VBIAS within 1.65 V of VSS and of VDD while the bias source is missing or late. The cell is 35 sites wide (16.80 um by 3.78 um). The ladder row's fillers plest_fillladder_1, plest_fillladder_2 and plest_fillladder_4 are 0.48 um, 0.96 um and 1.92 um wide and carry the same rails, tie strips, NWell, pSD band and track.

## Circuit

The clamp is two stacks of diode-connected transistors and two MOS capacitors, all sg13_lv. Every pMOS sits in the cell's one NWell on VDD and every nMOS bulk is on VSS. The schematic is cells/plest_tapladder_1/plest_tapladder_1.cdl.

| Device | Net: drain, gate, source, bulk | Model | W (um) | L (um) | Role |
| --- | --- | --- | --- | --- | --- |
| MN1 | VDD, VDD, upper1, VSS | sg13_lv_nmos | 0.30 | 0.13 | upper clamp, first diode |
| MN2 | upper1, VDD, upper2, VSS | sg13_lv_nmos | 0.30 | 0.13 | upper clamp, first diode |
| MN3 | upper2, upper2, upper3, VSS | sg13_lv_nmos | 0.30 | 0.13 | upper clamp, second diode |
| MN4 | upper3, upper2, upper4, VSS | sg13_lv_nmos | 0.30 | 0.13 | upper clamp, second diode |
| MN5 | upper4, upper4, upper5, VSS | sg13_lv_nmos | 0.30 | 0.13 | upper clamp, third diode |
| MN6 | upper5, upper4, VBIAS, VSS | sg13_lv_nmos | 0.30 | 0.13 | upper clamp, third diode |
| MP1 | lower1, lower1, VBIAS, VDD | sg13_lv_pmos | 0.80 | 1.00 | lower clamp, first diode |
| MP2 | lower2, lower2, lower1, VDD | sg13_lv_pmos | 0.80 | 1.00 | lower clamp, second diode |
| MP3 | VSS, VSS, lower2, VDD | sg13_lv_pmos | 0.80 | 1.00 | lower clamp, third diode |
| MP4 | VDD, VBIAS, VDD, VDD | sg13_lv_pmos | 1.00 | 4.00 | capacitor from VBIAS to VDD |
| MP5 | VBIAS, VSS, VBIAS, VDD | sg13_lv_pmos | 1.20 | 4.80 | capacitor from VBIAS to VSS |

The upper clamp pulls VBIAS up when it falls towards VDD - 1.65 V, and the lower clamp pulls it down when it rises towards 1.65 V. Each clamp is built from the device type whose bulk sits on the far rail: nMOS from VDD down to VBIAS, pMOS from VBIAS down to VSS. Their sources are then well away from their bulk, so the body effect raises their thresholds, and it eases as VBIAS moves towards the clamp's rail. This makes both stacks turn on more steeply than a stack whose sources sit near their bulk, which is what lets three diodes draw under 1 nA at VDD/2 and still hold tens of nanoamperes at the window's edge. Each nMOS diode is drawn as two 0.13 um segments in series with one gate, because in the kit's models a single sg13_lv nMOS conducts more, not less, below threshold as its length grows from the minimum. These two choices, and the choice of pMOS capacitors below, come from scratch probes of single devices and stacks made while sizing, which are not kept in the repository. The figures on this page come only from the bench named at the end.

The capacitors hold VBIAS near VDD/2 while VDD ramps faster than the stacks can follow. Both are pMOS, because in the kit's models an sg13_lv nMOS gate leaks several times more per area than a pMOS gate. MP5 has its channel on VBIAS and its source below its well, so its channel forms later during a ramp than that of MP4, and MP5 is drawn larger to keep the divider from lifting VBIAS.

## Normal operation

With VBIAS driven at VDD/2 each stack holds VDD/2 across three diodes and conducts only below threshold. The table gives the current of each supply pin. VDD and VBIAS are positive when the supply delivers current into the cell, and VSS is positive when it takes current back. VBIAS takes only the difference between the two stacks.

| Corner | VDD, VBIAS (V) | Netlist | VDD (nA) | VBIAS (nA) | VSS (nA) | Target (nA) |
| --- | --- | --- | ---: | ---: | ---: | ---: |
| typ (tt, 25 C) | 2.40, 1.20 | schematic | 0.771 | 0.025 | 0.796 | 1 |
| typ (tt, 25 C) | 2.40, 1.20 | extracted | 0.769 | 0.025 | 0.794 | 1 |
| slow (ss, 125 C) | 2.16, 1.08 | schematic | 1.547 | 0.156 | 1.703 | 10 |
| slow (ss, 125 C) | 2.16, 1.08 | extracted | 1.546 | 0.155 | 1.701 | 10 |

Both corners meet their targets. At the typical corner with VDD raised by 10% (2.64 V) the extracted cell draws 1.514 nA from VDD, and at tt and 125 C it draws 8.7 nA at 2.40 V. The figures for every point are at the end of this page.

## Missing or late bias

While VBIAS floats, it is set by the clamp against the leakage of the ladder cells on the track. That leakage is modelled as an imbalance current from VDD into VBIAS, or from VBIAS to VSS, per tap cell:

| Process | -40 C | 25 C | 125 C |
| --- | ---: | ---: | ---: |
| tt | 1 nA | 20 nA | 20 nA |
| ss | 0.2 nA | 2 nA | 20 nA |

The 20 nA at tt, 25 C and at ss, 125 C is the project's assumption for several ladder cells per tap. The other points scale it with the off current of a minimum sg13_lv device (W 1 um, L 0.13 um, 1.2 V across it), which the bench prints as off_n_pa and off_p_pa. Relative to tt at 25 C (23.9 pA nMOS, 42.0 pA pMOS), that current is 1/25 and 1/28 at tt and -40 C, 1/18 and 1/15 at ss and 25 C, and 1/158 and 1/231 at ss and -40 C, and the table rounds each scaled figure up. At tt and 125 C the off current is 62 to 66 times that at 25 C, so a row there may leak far more than 20 nA, and the table keeps 20 nA only for lack of a better figure.

The imbalance grows in proportion to VDD during the ramp, and like a transistor's leakage it fades within a few kT/q of the rail that it flows to, so that it never drives VBIAS past a rail while VDD is low. VBIAS also carries 20 fF for the track and ladder cells beyond the tap, placed to VDD when the imbalance flows into VBIAS and to VSS when it flows out, so that both push the same way. VDD ramps from 0 V in 1 us or 100 us. A floating case runs 20 us past the ramp, and a DC operating point gives the level that VBIAS settles at. In a late case the bias source is off for 1 us after VDD is up, and then its output conductance rises to 1 mS over another 1 us, pulling VBIAS to VDD/2. That 1 mS models a source that is connecting, not one that can feed switching cells.

The clamp holds VBIAS inside the window at every point, on the schematic and on the extracted netlist. The table gives the extracted cell's lowest and highest VBIAS once VDD is up, over the floating and late cases at both ramps and the settled levels, and the largest voltage between VBIAS and each rail at any time. The last two columns give the current that the clamp draws from VBIAS held at 1.65 V and delivers into VBIAS held at VDD - 1.65 V, which is the largest imbalance it holds inside the window.

| Process | Temperature (C) | VDD (V) | Imbalance (nA) | Lowest VBIAS (V) | Highest VBIAS (V) | Window (V) | Worst from VDD (V) | Worst from VSS (V) | Margin (V) | Sinks at 1.65 V (nA) | Sources at VDD - 1.65 V (nA) |
| --- | ---: | ---: | ---: | ---: | ---: | --- | ---: | ---: | ---: | ---: | ---: |
| tt | -40 | 2.16 | 1 | 0.757 | 1.351 | 0.51 to 1.65 | 1.403 | 1.351 | 0.247 | 132.7 | 41.5 |
| tt | -40 | 2.40 | 1 | 0.926 | 1.425 | 0.75 to 1.65 | 1.474 | 1.425 | 0.176 | 56.8 | 21.1 |
| tt | -40 | 2.64 | 1 | 1.105 | 1.495 | 0.99 to 1.65 | 1.535 | 1.495 | 0.115 | 21.6 | 10.9 |
| tt | 25 | 2.16 | 20 | 0.686 | 1.416 | 0.51 to 1.65 | 1.474 | 1.416 | 0.176 | 231.1 | 135.1 |
| tt | 25 | 2.40 | 20 | 0.873 | 1.486 | 0.75 to 1.65 | 1.527 | 1.486 | 0.123 | 125.4 | 79.6 |
| tt | 25 | 2.64 | 20 | 1.062 | 1.555 | 0.99 to 1.65 | 1.578 | 1.555 | 0.072 | 63.3 | 47.0 |
| tt | 125 | 2.16 | 20 | 0.886 | 1.265 | 0.51 to 1.65 | 1.274 | 1.265 | 0.376 | 472.4 | 477.8 |
| tt | 125 | 2.40 | 20 | 1.000 | 1.378 | 0.75 to 1.65 | 1.400 | 1.378 | 0.250 | 312.7 | 330.4 |
| tt | 125 | 2.64 | 20 | 1.125 | 1.486 | 0.99 to 1.65 | 1.515 | 1.486 | 0.135 | 200.1 | 227.6 |
| ss | -40 | 2.16 | 0.2 | 0.754 | 1.312 | 0.51 to 1.65 | 1.406 | 1.312 | 0.244 | 28.3 | 3.6 |
| ss | -40 | 2.40 | 0.2 | 0.941 | 1.407 | 0.75 to 1.65 | 1.459 | 1.407 | 0.191 | 9.0 | 1.7 |
| ss | -40 | 2.64 | 0.2 | 1.093 | 1.520 | 0.99 to 1.65 | 1.547 | 1.520 | 0.103 | 2.9 | 0.9 |
| ss | 25 | 2.16 | 2 | 0.674 | 1.382 | 0.51 to 1.65 | 1.486 | 1.382 | 0.164 | 79.2 | 19.6 |
| ss | 25 | 2.40 | 2 | 0.849 | 1.456 | 0.75 to 1.65 | 1.551 | 1.456 | 0.099 | 35.0 | 10.4 |
| ss | 25 | 2.64 | 2 | 1.033 | 1.527 | 0.99 to 1.65 | 1.607 | 1.527 | 0.043 | 14.7 | 5.7 |
| ss | 125 | 2.16 | 20 | 0.710 | 1.354 | 0.51 to 1.65 | 1.450 | 1.354 | 0.200 | 239.7 | 128.4 |
| ss | 125 | 2.40 | 20 | 0.896 | 1.429 | 0.75 to 1.65 | 1.504 | 1.429 | 0.145 | 143.0 | 80.3 |
| ss | 125 | 2.64 | 20 | 1.078 | 1.541 | 0.99 to 1.65 | 1.562 | 1.541 | 0.088 | 81.6 | 50.8 |

The smallest margin, 43 mV, is at ss, 25 C and 2.64 V, where the imbalance pulls VBIAS down during the 100 us ramp. The schematic gives the same figures within 7 mV, and its smallest margin is 44 mV at the same point. With no imbalance VBIAS settles within 48 mV of VDD/2 at every point.

At the typical corner (tt, 25 C, 2.40 V) the cases give, on the extracted netlist:

| Case | Lowest VBIAS (V) | Highest VBIAS (V) | Worst from VDD (V) | Worst from VSS (V) |
| --- | ---: | ---: | ---: | ---: |
| floating, 1 us ramp, imbalance into VBIAS | 1.417 | 1.483 | 0.983 | 1.483 |
| floating, 1 us ramp, imbalance out of VBIAS | 0.879 | 0.970 | 1.521 | 0.970 |
| late, 1 us ramp, imbalance into VBIAS | 1.200 | 1.466 | 1.200 | 1.466 |
| late, 1 us ramp, imbalance out of VBIAS | 0.908 | 1.200 | 1.492 | 1.200 |
| floating, 100 us ramp, imbalance into VBIAS | 1.483 | 1.486 | 0.917 | 1.486 |
| floating, 100 us ramp, imbalance out of VBIAS | 0.873 | 0.879 | 1.527 | 0.879 |
| late, 100 us ramp, imbalance into VBIAS | 1.187 | 1.486 | 1.213 | 1.486 |
| late, 100 us ramp, imbalance out of VBIAS | 0.873 | 1.215 | 1.527 | 1.215 |
| settled, imbalance into VBIAS | 1.483 | | | |
| settled, imbalance out of VBIAS | 0.879 | | | |
| settled, no imbalance | 1.198 | | | |

The window holds only for the loads assumed above. The clamp holds at most the currents in the last two columns of the point table, which fall to 0.9 nA at ss, -40 C and 2.64 V. A fast ramp with more one-sided capacitance on VBIAS than the 20 fF assumed moves VBIAS further before the stacks catch up.

## Device voltages

The bench judges every device over every case and settled level by the project's pairs: gate-source, gate-drain, drain-source, and gate-bulk in accumulation only. No clamp device is ever in accumulation. MN1, MN2, MP3 and MP5 have up to the full VDD between gate and bulk in the other direction, which the rule does not count, because their channels sit at their source's potential and shield the oxide. The diodes of both stacks share the voltage between VBIAS and a rail, and none of them sees more than 0.64 V. The largest is 0.632 V on the schematic and 0.633 V on the extracted netlist, both on MP3 from gate to source at ss, -40 C and 2.64 V during the 1 us ramp. The capacitors hold the full voltage between VBIAS and their rail:

| Device | Driven, 2.16 and 2.40 V | Driven, 2.64 V | Missing or late, 2.16 V | Missing or late, 2.40 V | Missing or late, 2.64 V |
| --- | ---: | ---: | ---: | ---: | ---: |
| MP4 | 1.08, 1.20 | 1.32 | 1.486 | 1.551 | 1.607 |
| MP5 | 1.08, 1.20 | 1.32 | 1.416 | 1.486 | 1.555 |

The figures in the last three columns are from the extracted netlist, at the worst process and temperature of each supply. Every clamp device stays within the 1.65 V limit at nominal and +10% supplies in every case. In normal operation every device also stays within the 1.32 V target. While the bias is missing or late, MP4 and MP5 exceed the 1.32 V target at nominal supplies, by up to 0.23 V, because VBIAS itself then sits that far from VDD/2. This is a measured miss of the target. Any device of the ladder's cells connected between VBIAS and a rail sees the same voltage in those cases.

## Layout

The first two sites hold the substrate and NWell tie columns of plest_tap_1, and the pSD band starts to their right. The upper clamp is one nMOS strip of six gates between the tie columns and the NWell, with MP4 above it. The lower clamp is one pMOS strip of three gates, followed by MP5, at the bottom of the pMOS region. VBIAS reaches the track through Via1 at the upper clamp, MP4's gate, the lower clamp and both ends of MP5. Over the lower clamp, three Via2 cuts take the track to a Metal3 strip and three Via3 cuts take that to the Metal4 landing, which spans the cell from x = 0.12 um to 16.68 um and from y = 1.29 um to 2.49 um. The landing is a second port of the VBIAS pin, so the LEF names both the Metal2 track and the Metal4 landing under VBIAS, and the block flow can tie a Metal4 stripe to any part of it. The landing keeps 0.12 um, half of the wide Metal4 space, from the side edges.

The layout generator is cells/plest_tapladder_1/plest_tapladder_1.tcl. It reads every size from the schematic and refuses a schematic whose devices or nets differ from what it draws. The via stack and the landing's port come from layout/via.tcl, and the tie columns from the proc tie_columns in layout/row.tcl.

## Reproducing the figures

Every simulated figure above comes from bench/clamp_ladder.tcl, in two runs:

- `tclsh bench/clamp_ladder.tcl -work build/ladder_dev/cdl` on the schematic
- `tclsh bench/clamp_ladder.tcl -netlist build/extracted/plest_tapladder_1.spice -work build/ladder_dev/pex` on the extracted netlist, which `signoff extract signoff/plest_ladder.toml plest_tapladder_1` writes after `make cells`

The bench runs tt and ss at -40 C, 25 C and 125 C with VDD at 2.16, 2.40 and 2.64 V, 11 ngspice runs for each of the 18 points, and at most three ngspice processes at a time (-jobs). Each point's folder keeps its decks, logs and waveforms. Every figure is printed as `POINT.NAME = VALUE`, followed by each device's worst pair. Run under signoff as a `command` bench, it runs one corner at SIGNOFF_VDD24 and prints the same figures without the point's prefix. tests/clamp_ladder.test covers the bench's parts, its failures on a missing netlist and on broken ngspice runs, and one run of the schematic at the typical point.

### All points

Current of each supply pin with VBIAS driven at VDD/2, signed as in the first table:

| Process | Temperature (C) | VDD (V) | VDD, schematic (nA) | VBIAS, schematic (nA) | VSS, schematic (nA) | VDD, extracted (nA) | VBIAS, extracted (nA) | VSS, extracted (nA) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| tt | -40 | 2.16 | 0.157 | 0.047 | 0.204 | 0.156 | 0.046 | 0.202 |
| tt | -40 | 2.40 | 0.253 | 0.068 | 0.321 | 0.252 | 0.067 | 0.319 |
| tt | -40 | 2.64 | 0.414 | 0.083 | 0.496 | 0.412 | 0.082 | 0.494 |
| tt | 25 | 2.16 | 0.406 | 0.047 | 0.453 | 0.405 | 0.047 | 0.451 |
| tt | 25 | 2.40 | 0.771 | 0.025 | 0.796 | 0.769 | 0.025 | 0.794 |
| tt | 25 | 2.64 | 1.517 | -0.098 | 1.419 | 1.514 | -0.099 | 1.415 |
| tt | 125 | 2.16 | 5.099 | -0.051 | 5.048 | 5.096 | -0.053 | 5.044 |
| tt | 125 | 2.40 | 8.719 | -0.587 | 8.132 | 8.715 | -0.589 | 8.126 |
| tt | 125 | 2.64 | 15.507 | -2.215 | 13.291 | 15.501 | -2.217 | 13.284 |
| ss | -40 | 2.16 | 0.051 | 0.019 | 0.070 | 0.051 | 0.019 | 0.069 |
| ss | -40 | 2.40 | 0.077 | 0.030 | 0.107 | 0.077 | 0.030 | 0.107 |
| ss | -40 | 2.64 | 0.114 | 0.046 | 0.160 | 0.114 | 0.046 | 0.160 |
| ss | 25 | 2.16 | 0.082 | 0.042 | 0.123 | 0.081 | 0.042 | 0.123 |
| ss | 25 | 2.40 | 0.138 | 0.070 | 0.208 | 0.137 | 0.070 | 0.207 |
| ss | 25 | 2.64 | 0.237 | 0.111 | 0.348 | 0.236 | 0.111 | 0.347 |
| ss | 125 | 2.16 | 1.547 | 0.156 | 1.703 | 1.546 | 0.155 | 1.701 |
| ss | 125 | 2.40 | 2.210 | 0.379 | 2.590 | 2.209 | 0.379 | 2.587 |
| ss | 125 | 2.64 | 3.424 | 0.654 | 4.077 | 3.422 | 0.653 | 4.074 |

A negative VBIAS figure means that VBIAS sinks the difference between the stacks.
