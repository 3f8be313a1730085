# PLEST

PLEST is a cell library for IHP SG13G2 that lets a 1.2 V core drive a 3.3 V or 2.4 V periphery and be powered down safely. It holds level shifters, isolation cells and the tie, tap and fill cells that OpenROAD needs around them, each with layout, LEF, Liberty and Verilog.

The cells sit in rows of three kinds, each with its own SITE and its own library:

| Row | SITE | Supply on the VDD rail | Library |
| --- | --- | --- | --- |
| core | plest_site | 1.2 V core supply | lef/plest_core.lef, lib/plest_core_*.lib |
| high | plest_hv_site | 3.3 V periphery | lef/plest_high.lef, lib/plest_high_*.lib |
| ladder | plest_ladder_site | 2.4 V periphery | lef/plest_ladder.lef, lib/plest_ladder_*.lib |

The core library holds these cells now:

| Cell | Function | Pins |
| --- | --- | --- |
| plest_lsdn12_1 | Y = A, input from the 3.3 V or 2.4 V periphery, output on the 1.2 V core supply | A, Y, VDD, VSS |
| plest_tiehi_1, plest_tielo_1 | constant 1 and 0 | Y, VDD, VSS |
| plest_tap_1 | row-end cell that ties both wells | VDD, VSS |
| plest_fill_1, plest_fill_2, plest_fill_4 | fillers with tie strips | VDD, VSS |

Core cells share their rows with the kit's sg13g2_stdcell cells and abut them on both sides.

The ladder library holds these cells:

| Cell | Function | Pins |
| --- | --- | --- |
| plest_lsup24_1 | Y = A, input from the 1.2 V core, output on the 2.4 V ladder supply | A, Y, VDD, VBIAS, VSS |
| plest_tapladder_1 | row-end cell that ties both wells, lifts VBIAS to Metal4 and clamps it | VDD, VBIAS, VSS |
| plest_fillladder_1, plest_fillladder_2, plest_fillladder_4 | fillers with tie strips and the VBIAS track | VDD, VBIAS, VSS |

The high library holds these cells:

| Cell | Function | Pins |
| --- | --- | --- |
| plest_isolo_1 | Y = A & !ISO on 3.3 V signals; holds Y low while ISO is high, also with the core supply at 0 V | A, ISO, Y, VDD, VDDL, VSS |
| plest_lsup33_1 | Y = A, input from the 1.2 V core, output on the 3.3 V periphery | A, Y, VDD, VDDL, VSS |
| plest_taphv_1 | row-end cell that ties both wells and lifts VDDL to Metal4 | VDD, VDDL, VSS |
| plest_fillhv_1, plest_fillhv_2, plest_fillhv_4 | fillers with tie strips and the VDDL track | VDD, VDDL, VSS |

A high row carries the 1.2 V core supply VDDL on a Metal2 track at mid-height. plest_isolo_1 does not use it, so its clamp holds whatever VDDL does. Drive ISO from the always-on 3.3 V domain and assert it before the core supply goes down. doc/isolo_design.md describes the cell and doc/crowbar.md its standby current with the core off.

plest_lsup33_1 takes VDDL on the gate of its complementary pull-down, whose source is A, so the core cell that drives A sinks that pull-down's current while A is low (about 70 uA at ss and 125 C just after A falls, on the extracted netlist). Its output is not defined while VDDL is at 0 V, so keep an isolation cell after it where the core can be switched off. doc/lsup33_sizing.md describes the cell. The high library has three Liberty corners: typ, slow (VDD 3.00 V) and slow_high (ss, VDDL 1.08 V, VDD 3.60 V, 125 C), the legal supply pair at which plest_lsup33_1 rises slowest, so close setup timing on both slow files.

A ladder row carries VBIAS, half of its VDD, on a Metal2 track at mid-height. Feed VBIAS like a supply, from a low-impedance, decoupled source as for VDD24, never through a resistor or from a divider. Whenever the ladder supply is up, that source must be at half of the ladder supply or switched off (high impedance), and it must sink current as well as deliver it, because the shifter's upper half returns charge into VBIAS on every output edge. The ladder cells' figures hold with VBIAS held by an ideal source. With a source as soft as the 1 mS of the late bias case in doc/tapladder_clamp.md, count24 of counter_io stops following the count.

plest_tapladder_1 holds a floating VBIAS within 1.65 V of both rails while the ladder cells are idle, but it cannot drain the charge of switching cells, so hold the ladder inputs still while VBIAS floats. While VBIAS floats, the core supply that drives the ladder inputs must stay steady too. An input that rises with its core supply is an edge and overstresses the ladder cells, so bring the core up before the ladder supply, or only once VBIAS is driven. No cell can hold VBIAS against a source that drives it near 0 V while VDD is at 2.4 V, and the ladder cells are then overstressed.

The ladder's standby figures hold with the core supply up. With the core supply off, a plest_lsup24_1 whose input was high draws current from VBIAS into the core supply through its pass device, far above the leakage target. doc/lsup24_design.md describes the shifter and doc/tapladder_clamp.md the clamp.

## Setting up

You need a machine with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Magic, Netgen, ngspice, KLayout with its Python module in `$PYTHON_EXE`, OpenSTA, Yosys, OpenROAD with the ihp-sg13g2 platform of OpenROAD-flow-scripts under `$FLOW_HOME` (for its extraction rules), Tcl with tcllib, and the sign-off command `signoff`. The project needs `signoff`: it judges every cell against the kit's DRC and LVS, re-simulates the Liberty files and runs the project's benches.

On a fresh clone, these two commands are the whole set-up:

| Command | Does |
| --- | --- |
| `make` | builds every layout, the LEF, the extracted netlists and the Liberty and Verilog files, copies LEF, Liberty and Verilog into lef/, lib/ and verilog/, places and routes the block counter_io, and writes the comparison table doc/results.md |
| `make check` | builds into build/ only, routes the block counter_io and compares it with its netlist in the kit's KLayout LVS deck and times it, runs the project's own tests, then `signoff run` whole on signoff/plest_core.toml, signoff/plest_ladder.toml and signoff/plest_high.toml, and fails when any of them fails |

`make check` never writes into lef/, lib/ or verilog/, so signoff compares the committed views with the ones just built.

## Sign-off

A library is signed off only when the last line of `signoff run` on its configuration reads SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, each row with its reason. The list holds every part of the plan that is not built or not met yet, and no release is cut while it holds a row.

## Layout of the repository

| Folder | Holds |
| --- | --- |
| template/ | the three SITEs and the template's numbers |
| layout/ | Magic Tcl procedures shared by the cell generators |
| cells/NAME/ | the layout generator (NAME.tcl), the schematic (NAME.cdl) and the Verilog model (NAME.v) |
| char/ | the characteriser and the Liberty and Verilog writers |
| bench/ | the project's own benches |
| tcl/ | the file reader and writer that char/, bench/ and tests/ share |
| blocks/counter_io/ | a routed block that uses every row cell, with its OpenROAD flow (doc/counter_io.md) |
| lef/, lib/, verilog/ | the committed views |
| signoff/ | the sign-off configurations and the pending list |
| tests/ | tcltest files, their inputs (tests/cases/) and fault patches (tests/faults/) |
| doc/ | the design review table, the CI budget and notes |
