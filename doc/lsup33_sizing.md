# Sizing of plest_lsup33_1

plest_lsup33_1 takes a signal from the 1.2 V core (A, at the level of VDDL) and gives it to the 3.3 V periphery (Y, at the level of VDD). It sits in a high row, uses sg13_hv devices only and needs one NWell net, VDD.

The cell is a latch of two branches with an output inverter. The input branch node inverted is pulled down by MNA, whose gate is A. The complementary branch node buffered is pulled down by MNB, whose gate sits on VDDL and whose source is A, so MNB conducts while A is low and is off while A is at VDDL. This gives the complementary input without an inverter on VDDL, which would need an NWell of a second net. MPK and MPZ are the cross-coupled pMOS pair. They are narrow and long, so the 1.08 V-driven pull-downs win against them with little contention, and they restore each node to the full VDD once it has switched.

A weak pull-up alone would make inverted rise slowly, and inverted drives the output inverter, so the falling output would be late. MPS and MNS add a charge path from VDD to inverted that opens while buffered is low and Y is still high, which is exactly the time between the fall of buffered and the fall of Y. Once Y has fallen, MNS cuts the path, so MNA never fights it while A is high, and no static current flows in either state. MNS is an nMOS in the substrate, so the cell still has one NWell net. The output inverter is skewed towards its nMOS, because the falling output has one stage more than the rising output (buffered, then inverted, then Y).

| Device | Drain, gate, source, bulk | Model | W (um) | L (um) | Fingers |
| --- | --- | --- | --- | --- | --- |
| MNA | inverted, A, VSS, VSS | sg13_hv_nmos | 3.36 | 0.60 | 6 |
| MNB | buffered, VDDL, A, VSS | sg13_hv_nmos | 4.48 | 0.60 | 8 |
| MPK | inverted, buffered, VDD, VDD | sg13_hv_pmos | 0.30 | 2.00 | 1 |
| MPZ | buffered, inverted, VDD, VDD | sg13_hv_pmos | 0.30 | 1.00 | 1 |
| MPS | charge, buffered, VDD, VDD | sg13_hv_pmos | 0.63 | 0.50 | 1 |
| MNS | charge, Y, inverted, VSS | sg13_hv_nmos | 0.56 | 0.60 | 1 |
| MNY | Y, inverted, VSS, VSS | sg13_hv_nmos | 2.24 | 0.60 | 4 |
| MPY | Y, inverted, VDD, VDD | sg13_hv_pmos | 1.26 | 0.50 | 2 |

The schematic is cells/plest_lsup33_1/plest_lsup33_1.cdl.

## Lengths

The drains of both pull-downs reach VDD, and they turn on with that voltage across them, so MNA and MNB use 0.60 um, the length for which the SG13G2 Process Specification (Sections 2.4 and 2.5) states the 3.3 V maximum, although their gates see the core level only. Every other device has a terminal on a node that swings to VDD and uses at least the stated length too. MNB's source is A and its gate VDDL, but its drain is buffered, so no device of the cell stays within the core supply and none may use the minimum length. The stress bench (bench/stress.tcl) reports each device's length beside its worst voltages, and the spec row lsup33_stress_hv_short of signoff/plest_high.toml fails a short device whose worst pair exceeds 1.32 V.

## Worst case

Contention is worst where the pMOS that a pull-down overcomes is strongest against a weak pull-down: the ss models with VDDL at 1.08 V and VDD at 3.6 V. There an sg13_hv nMOS at 1.08 V of gate drive carries about 24 uA per um at -40 C and 16 uA per um at 125 C (0.60 um long, 1.8 V across it), while an sg13_hv pMOS at 3.6 V of gate drive carries 185 and 135 uA per um (0.50 um long), about eight times as much. These currents come from an operating point of single devices in the same scratch folder. The rising output, which waits for MNA to pull inverted down, is slowest at 125 C and 3.6 V, so the high library's third Liberty corner (slow_high in signoff/plest_high.toml) is ss, VDDL 1.08 V, VDD 3.60 V at 125 C.

## Sweep

The sweep ran on the schematic in a scratch deck (build/lsup33_dev/proto.py, not kept in the repository) with 10 fF on Y and a 50 ps input slew, at ss, VDDL 1.08 V and VDD 3.6 V. It varies one pull-down at a time from the chosen sizes, and compares the plain latch (the same pull-downs and output inverter, the cross-coupled pMOS as the only pull-ups, 0.50 um long). A case that gives no figure did not switch within 20 ns.

| Circuit | MNA (um) | MNB (um) | Rise, 125 C (ps) | Fall, 125 C (ps) | Rise, -40 C (ps) | Fall, -40 C (ps) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| chosen | 0.56 | 4.48 | 7760 | 776 | 10558 | 533 |
| chosen | 1.12 | 4.48 | 2792 | 784 | 2305 | 538 |
| chosen | 1.68 | 4.48 | 1743 | 795 | 1365 | 545 |
| chosen | 2.24 | 4.48 | 1286 | 801 | 982 | 549 |
| chosen | 3.36 | 4.48 | 889 | 819 | 664 | 560 |
| chosen | 4.48 | 4.48 | 708 | 835 | 523 | 571 |
| chosen | 3.36 | 0.56 | 900 | none | 671 | none |
| chosen | 3.36 | 1.12 | 895 | 3476 | 668 | 7741 |
| chosen | 3.36 | 2.24 | 892 | 1185 | 666 | 906 |
| plain latch, pull-ups 0.30 um | 3.36 | 4.48 | 1255 | 923 | 1219 | 832 |
| plain latch, pull-ups 0.63 um | 3.36 | 4.48 | 2477 | 2158 | 8017 | 8075 |

The plain latch with 0.63 um pull-ups, the width of MPS, takes 8 ns at -40 C, and with 0.30 um pull-ups it is still 40% to 80% slower on the rising edge than the chosen circuit, because inverted then rises through a 0.30 um pMOS. The chosen circuit switches down to MNA of 0.56 um, a sixth of the chosen width, so MNA has a margin of six in strength at the worst pair. MNB does not switch the latch at 0.56 um and does at 1.12 um, so it has a margin of four. The widths above those points buy speed, and MNA is sized where its delay stops falling fast.

## Delays of the chosen sizes

These figures come from `signoff sim` with `--schematic` and the delay bench (bench/delay.tcl) on a scratch copy of signoff/plest_high.toml with corners added at -40 C, at 50 ps and 10 fF. They run within 1% of the sweep above.

| Process, temperature | VDDL (V) | VDD (V) | Rise (ps) | Fall (ps) | Rise minus fall (ps) |
| --- | ---: | ---: | ---: | ---: | ---: |
| ss, 125 C | 1.08 | 2.70 | 738 | 1032 | -294 |
| ss, 125 C | 1.08 | 3.00 | 781 | 925 | -145 |
| ss, 125 C | 1.08 | 3.30 | 831 | 859 | -28 |
| ss, 125 C | 1.08 | 3.60 | 889 | 819 | 70 |
| ss, -40 C | 1.08 | 2.70 | 544 | 669 | -125 |
| ss, -40 C | 1.08 | 3.00 | 577 | 610 | -32 |
| ss, -40 C | 1.08 | 3.30 | 618 | 577 | 40 |
| ss, -40 C | 1.08 | 3.60 | 664 | 560 | 104 |
| tt, 25 C | 1.20 | 2.97 | 395 | 576 | -181 |
| tt, 25 C | 1.20 | 3.30 | 412 | 520 | -108 |
| tt, 25 C | 1.20 | 3.63 | 432 | 484 | -51 |
| tt, -40 C | 1.20 | 2.97 | 325 | 463 | -139 |
| tt, -40 C | 1.20 | 3.30 | 338 | 421 | -83 |
| tt, -40 C | 1.20 | 3.63 | 354 | 394 | -39 |

The rise grows with VDD, because MPK is stronger there, and the fall shrinks, because the charge path and the output inverter are stronger. The rise is worst at ss, 125 C and 3.6 V, which confirms the worst pair. The fall is worst at the lowest periphery supply.

## Layout

The cell is 41 sites wide (19.68 um by 3.78 um, 74.39 um2), drawn by cells/plest_lsup33_1/plest_lsup33_1.tcl with the strip code in layout/strip.tcl and the high row's channel rows in layout/high.tcl. From west to east the nMOS strip holds the eight fingers of MNB with A at both ends, a pad where A comes up from its bar under the strips, then MNS, three fingers of MNA, the four fingers of MNY and the other three fingers of MNA, so that MNY shares VSS with MNA on both sides. The pMOS strip holds MPZ and MPK on a shared VDD column, MPS with its drain above that of MNS, and MPY above the middle gates of MNY. The gates of MNB take VDDL from the track through Via1s. inverted runs on a Metal2 lane above the pMOS strip to the pMOS pair, clear of the track, because its wiring capacitance sets both delays. A is a pin below the track and Y a pin above it.

The extracted netlist carries 16.1 fF of wiring capacitance, of which 5.3 fF is on inverted and 5.2 fF on A. It makes the cell about 25% slower than its schematic, as the table below shows.

## Extracted figures

The spec rows of signoff/plest_high.toml run bench/delay.tcl on the extracted netlist at every `at` point, at 50 ps and 10 fF. These figures come from `signoff run signoff/plest_high.toml` (build/signoff/plest_high/spec/values.csv) in the CI run of 2026-12-21 that doc/ci_budget.md names; the delay limits in that file are these worst figures with 20% margin.

| Corner | Temperature | VDD (V) | Rise (ps) | Fall (ps) | Rise minus fall (ps) |
| --- | --- | ---: | ---: | ---: | ---: |
| typ | 25 C | 2.97 | 487 | 683 | -195 |
| typ | 25 C | 3.30 | 510 | 614 | -104 |
| typ | 25 C | 3.63 | 537 | 570 | -33 |
| typ | -40 C | 3.30 | 418 | 494 | -77 |
| slow | 125 C | 2.70 | 927 | 1251 | -324 |
| slow | 125 C | 3.00 | 982 | 1115 | -133 |
| slow | 125 C | 3.30 | 1047 | 1033 | 14 |
| slow | -40 C | 3.00 | 726 | 729 | -3 |
| slow_high | 125 C | 3.60 | 1122 | 984 | 139 |
| slow_high | -40 C | 3.60 | 838 | 669 | 169 |

The worst rise is at slow_high and 125 C, 1122 ps, and the limit there is 1350 ps, so the cell keeps 17% of margin at its worst case after extraction. Under mismatch at typ (30 samples, signoff's fixed seeds) the delay spreads from 601 ps to 626 ps, with a mean of 615 ps and a standard deviation of 5.6 ps, against a limit of 820 ps.

With MNA halved (tests/faults/lsup33_pulldown_half.patch, the fault of signoff/plest_high.toml), the rise takes 2123 ps at slow_high and 125 C and 1664 ps at -40 C, so the row lsup33_delay_slow_high fails at both temperatures.

## Stress

Every node of the latch and the output swings from rail to rail, so every device sees the full periphery supply on some pair. When A falls fast, MNA turns off while its gate-drain capacitance pulls inverted, which nothing else holds at that moment, 0.3 V below VSS, so MPY and MPK see 3.60 V at a 3.30 V supply (typ, 18.6 ps) and 3.58 V at 50 ps and 10 fF. At slow with 3.00 V the worst pair is 3.26 V and meets the 3.3 V limit. The typ rows, the +10% rows and the slow_high rows are in signoff/pending with their figures. No device is shorter than the stated length, so lsup33_stress_hv_short counts none.
