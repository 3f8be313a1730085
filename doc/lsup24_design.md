# Design of plest_lsup24_1

plest_lsup24_1 shifts a 1.2 V core signal up to the 2.4 V ladder supply with sg13_lv devices only. The cell sits between three rails: VSS, VBIAS at half of the ladder supply on the row's Metal2 track, and VDD at 2.4 V. Every node of the lower half stays between VSS and VBIAS, every node of the upper half between VBIAS and VDD, and the three nodes that swing rail to rail (the latch nodes yL and yR and the output Y) are each reached through three stacked devices from either side. No device then needs to hold more than about half of the ladder supply. The principle is the stacked-device level shifter of the reference book (Design of High Voltage xDSL Line Drivers in Standard CMOS, Section 5.2.2, Level-Shifter), and the gate biasing of the stacks follows its bias circuit for stacked transistors (Section 5.2.2, The Bias Circuit: Analytical Description).

## Circuit

The schematic is cells/plest_lsup24_1/plest_lsup24_1.cdl.

The cell is a latch of two branches followed by an output stage. Each branch is a stack of six devices from VDD to VSS, meeting at its full-swing node y:

| Position | Left branch | Right branch | Output leg | Gate |
| --- | --- | --- | --- | --- |
| outer nMOS | MN1L, source VSS | MN1R, source A (pass device) | MNO, source VSS | A; VBIAS; xL |
| middle nMOS | MN2L | MN2R | MNM | VBIAS |
| top nMOS | MN3L | MN3R | MNT | gnL; gnR; gnY |
| top pMOS | MP3L | MP3R | MPT | gpL; gpR; gpY |
| middle pMOS | MP2L | MP2R | MPM | VBIAS |
| outer pMOS | MP1L, source VDD | MP1R, source VDD | MPO, source VDD | gnR; gnL; P |

A rising pulls the left branch down through MN1L. A falling pulls the right branch down through MN1R, an nMOS pass device whose gate sits on VBIAS and whose source is A, so the core gate that drives A also drives the complementary branch and the lower half needs no inverter. The outer pMOS pair is cross-coupled through the branches' upper gate images gnL and gnR, which swing from VBIAS to VDD. A branch pulled down overpowers its own outer pMOS, its image falls to VBIAS, the other branch's outer pMOS turns on, and the other image rises and turns the first outer pMOS off, so neither branch holds a static current. This is the current-sense pair of the plan.

The output stage copies the latch. Its pMOS leg is driven by P, an inverter between VBIAS and VDD on gnR, and its nMOS leg by xL, the left branch's lowest node, which sits at VBIAS while A is low and at VSS while A is high. P turns the pMOS leg off as soon as the right branch falls, and xL turns the nMOS leg off as soon as the left branch falls, so the two legs never conduct together for long.

### Gate images that follow y

Each full-swing node y has two gate images. gn is y above VBIAS and VBIAS below it: a pMOS (MA) with its gate on VBIAS passes y to gn while y is above VBIAS, and a pMOS (MB) with its gate on y ties gn to VBIAS while y is below. gp is the mirror below VBIAS, made from two nMOS (MC, MD). gn drives the top nMOS and gp the top pMOS of the same stack. While y is high, the top nMOS gate is at VDD, so the node under it rests about one threshold below VDD and the middle nMOS sees VBIAS on its gate and source; while y is low, the top nMOS gate is at VBIAS. The top devices therefore follow y the way the plan asks of the cascodes, and the drop across a stack is shared by three devices rather than two. A small pMOS capacitor from each of gnL and gnR to VDD keeps the image from dipping below VBIAS when y falls quickly.

### Inner nodes held at VBIAS

While an outer switch is off, the node above it is held at VBIAS: an nMOS holder (MHL, MHR, MHY) whose gate is the node above the middle device ties the lowest node of an nMOS stack to VBIAS, and a pMOS holder (MKL, MKR, MKY) ties the highest node of a pMOS stack to VBIAS. The holders conduct only while their stack is off and their node has drifted, so they draw no static current.

### Coupling across the middle devices

The node between the top and middle devices of an idle stack creeps by leakage to about one threshold from the far rail: about 2.1 V above an idle nMOS stack at typ. When the outer switch turns on, the middle device starts to conduct only once its source has fallen a threshold below VBIAS, so without help it would briefly hold about 1.45 V from drain to source. A MOS capacitor from the node above the middle device to the node below it (MCVL, MCVR, MCVY on the nMOS side and MCWL, MCWR, MCWY on the pMOS side) pulls the upper node down together with the lower one, which keeps that voltage near 1.2 V.

## Devices

| Group | Devices | W (um) | L (um) |
| --- | --- | --- | --- |
| latch, left | MN1L, MN2L, MN3L; MP3L, MP2L, MP1L | 1.00, 3.00, 1.20; 1.00, 1.00, 1.10 | 0.13 |
| latch, right | MN1R, MN2R, MN3R; MP3R, MP2R, MP1R | 0.70, 2.50, 2.00; 1.00, 1.00, 1.10 | 0.13 |
| images of yL, yR and Y | MA, MB (pMOS); MC, MD (nMOS) | 0.75, 0.45; 0.30, 0.30 | 0.13 |
| holders | MHL, MHR, MHY (nMOS); MKL, MKR, MKY (pMOS) | 0.60, 0.30, 0.50; 0.60, 0.60, 0.50 | 0.13 |
| coupling capacitors | MCVL, MCVR, MCVY (nMOS); MCWL, MCWR, MCWY (pMOS) | 1.00 each | 0.30 |
| image capacitors | MCGL, MCGR (pMOS) | 0.60 each | 0.30 |
| pMOS leg driver | MPB (pMOS), MNB (nMOS, source VBIAS) | 0.60, 1.10 | 0.13 |
| output stage | MNO, MNM, MNT; MPT, MPM, MPO | 1.70, 3.00, 1.20; 3.00, 3.00, 2.70 | 0.13 |

Every pMOS sits in the cell's one NWell on VDD, including those whose source is at VBIAS or below; their wells are then reverse biased by up to 2.4 V, which is far from the 12 V junction limit. nMOS bulks are all on VSS.

## Device voltages

bench/stress.tcl runs both output edges at 50 ps input slew with 10 fF and at the four corners of the Liberty grid (18.6 ps and 2.5 ns, each with 1 fF and 300 fF), and reports every device's worst gate-source, gate-drain and drain-source voltage and its gate-bulk voltage in accumulation. The schematic figures below come from `signoff sim signoff/plest_ladder.toml stress_lsup24 --schematic` on the schematic as committed, run on 2026-12-21 after the code repair that doc/ci_budget.md names, at -40 C and each corner's temperature; "+10%" is the worst of the cases in which the ladder supply, the core supply or both are 10% above nominal. VBIAS is half of the ladder supply in every case.

| Corner | Supplies | Gate-source (V) | Gate-drain (V) | Drain-source (V) | Gate-bulk (V) |
| --- | --- | ---: | ---: | ---: | ---: |
| typ | nominal | 1.2815 | 1.2815 | 1.2815 | 0.0596 |
| typ | +10% | 1.3875 | 1.3875 | 1.3875 | 0.0647 |
| slow | nominal | 1.1345 | 1.1357 | 1.1600 | 0.0545 |
| slow | +10% | 1.2474 | 1.2474 | 1.2574 | 0.0592 |

Every pair stays within the 1.32 V target at nominal supplies and within the 1.65 V limit at +10% on the schematic.

The same cases on the extracted netlist, from the rows `lsup24_stress_*` of `signoff run signoff/plest_ladder.toml` in the 8-core CI run of the same commit (run folder build/signoff/plest_ladder/spec/stress_lsup24). The run of 2026-12-20 gave the same figures to the millivolt.

| Corner | Supplies | Gate-source (V) | Gate-drain (V) | Drain-source (V) | Gate-bulk (V) |
| --- | --- | ---: | ---: | ---: | ---: |
| typ | nominal | 1.3611 | 1.3611 | 1.3611 | 0.0431 |
| typ | +10% | 1.4714 | 1.4714 | 1.4714 | 0.0458 |
| slow | nominal | 1.1790 | 1.1790 | 1.2690 | 0.0407 |
| slow | +10% | 1.2802 | 1.2802 | 1.3360 | 0.0433 |

The 1.65 V limit holds everywhere. At typ and nominal supplies the extracted cell misses the 1.32 V target by 41 mV, which stays on the pending list. The worst devices are the output leg's middle pMOS (MPM), its holder MKY and its capacitor MCWY, all between wo and uo, 0.9 ns after a fast input rise with 1 fF on Y. When the pMOS leg turns on, the top pMOS MPT has its gate at 0 V and holds uo close to Y, so the middle device takes the drop until Y rises. The wiring capacitance on uo (about 3.9 fF in the extraction) dilutes MCWY's coupling, which the schematic does not show.

## Power-up

`bench/stress.tcl -ramps` runs the cell beside plest_tapladder_1 while VDD ramps from 0 V in 1 us, with VBIAS driven alongside, with the bias source connecting 1 us after VDD is up, and with VBIAS floating; in each case A toggles once 2 us after the ramp. In the CI run of 2026-12-21 that doc/ci_budget.md names, the first two cases keep every device within 1.41 V (typ, +10%). In the floating case each output edge moves charge from VDD into VBIAS, because the upper half and the pMOS leg driver discharge into VBIAS and the lower half draws less from it, and VBIAS climbs to 2.18 V at typ and 1.98 V at slow. The run of 2026-12-20 gave 2.16 V, because its fixed 0.5 ns step was too coarse for the floating bias (doc/ci_budget.md). The clamp in plest_tapladder_1 is sized for leakage and cannot drain that charge between edges, so this case stays on the pending list. Hold the ladder inputs still while VBIAS floats. While VBIAS floats, the core supply that drives A must stay steady too. An input that rises with its core supply is an edge and overstresses the cell, so bring the core up before the ladder supply, or only once VBIAS is driven.

## Timing, power and area

The cell is 65 sites wide (31.20 um by 3.78 um, 117.94 um²). doc/results.md gives its figures beside the kit's buffers. At 50 ps input slew and 10 fF the extracted cell rises in 982 ps and falls in 1217 ps at typ, and in 1572 ps and 2074 ps at slow, against 86 ps and 127 ps for sg13g2_buf_1 (the CI run of 2026-12-21 that doc/ci_budget.md names). The fall depends on how long the cell has idled, because inner nodes that only subthreshold current moves keep creeping for microseconds after each edge. At the same slew and load the extracted cell falls in 1.17 ns at typ when A falls 2.3 ns after it rose, in 1.22 ns after the delay bench's 60 ns, in 1.27 ns after 1 us and in 1.34 ns from an operating point with A high, and in 1.95, 2.07, 2.21 and 2.27 ns at slow (a probe of 2026-12-21 on the extracted netlist, with the step control of bench/settled.tcl and a rising edge ahead of the fall). The Liberty tables are measured from the operating point, the slowest of these, so they hold however long the cell has idled. Each output edge takes 410 fJ to 430 fJ from VDD at typ, and VBIAS returns 20 fJ to 73 fJ. Standby current is 0.48 nA from VDD and 0.30 nA into or out of VBIAS at typ, and 5.7 nA and 2.9 nA at slow. These figures hold with the core supply up. With the core supply off, a plest_lsup24_1 whose input was high draws current from VBIAS into the core supply through its pass device, far above the leakage target.

The delay comes from the latch. The branch pulled down must first win against its own outer pMOS through five stacked devices, and the other branch then rises through three pMOS in series before its gate image turns the first branch's pull-up off. Each stage is slowed by the wiring capacitance of the gate images, gnR above all (about 8 fF in the extraction). The input's capacitance in the Liberty files is about 80 fF, because the pass device MN1R draws the right branch's charge from the gate that drives A.

## Fault

tests/faults/bias_to_vss.patch moves every device connection on VBIAS to VSS in the schematic and joins the layout's internal bias network to the VSS rail instead of the track. The damaged cell still passes LVS. Its upper half then has 0 V on the gates of its middle pMOS, and the row `lsup24_stress_lv_limit_typ` fails on it, which is the `[[fault]]` entry of signoff/plest_ladder.toml. tests/stress.test applies the patch to a copy of the sources and shows that the stress bench gives figures on the damaged schematic (2.4 V across a device) rather than an error.
