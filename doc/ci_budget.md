# CI budget

`.ci/run` prints the time of each of its steps and repeats them at the end. The figures below come from four runs of `bash .ci/run` in fresh clones of main on 2026-12-21, with an empty HOME: before this change at commit "Share the strip column and gate shorthands of the ladder code instead of redefining them in each generator", and after it at commit "Let the stress and delay transients take steps of up to 1 ns, which agree with their quarter-step runs as 400 ps and 100 ps did", each once with all 8 cores of this machine and once under `taskset -c 0,1`. The two-core run before the change shared the machine with bench studies on the other six cores. The machine ran 1.5 to 1.8 times slower on that day than in the runs recorded earlier (898 s and 2777 s for the whole run at commit "Characterise the three libraries side by side in CI"), so compare only runs of the same day. The results bench is not part of CI; its row comes from `make results` in the clones after their CI runs.

| Step | What runs | Before, 8 cores | After, 8 cores | Budget on 8 cores | Before, 2 cores | After, 2 cores | Budget on 2 cores |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: |
| installs | apt-get update and install of tcl, tcllib, make, patch | 6 s | 4 s | 2 min | 4 s | 6 s | 2 min |
| layouts, LEF, extraction | `make -j cells`; the extraction runs in the next step | 3 s | 3 s | 2 min | 6 s | 6 s | 4 min |
| characterisation, 5 by 5 | `make -j3 liberty`: `signoff extract` of the three libraries, 58 core, 56 ladder and 243 high runs with their reruns, seven Liberty files, the attribute check and verilog/plest.v | 371 s | 68 s | 3 min | 1155 s | 232 s | 12 min |
| block place and route, GDS | not built in these runs | none | none | 3 min | none | none | 6 min |
| own tests and the results bench | `tests/all.tcl` (570 tests before, 601 after, 2 listed misses), then `make results` | 194 s + not measured | 77 s + 12 s | 2 min | 197 s + not measured | 219 s + 21 s | 4 min |
| signoff run | `signoff run` whole on the three configurations, faults included | 963 s | 337 s | 15 min | 3504 s | 1070 s | 22 min |
| whole `.ci/run` | | 1537 s | 490 s | 40 min | 4866 s | 1533 s | 60 min |

`tests/all.tcl` now runs the test files side by side, as many as there are cores, because the time-step tests each simulate for a minute or more.

The repair that moved the strip procedures into layout/strip.tcl, renamed the characteriser's procedures in snake_case and gave every script one file reader changed no simulation: every deck that signoff wrote is the same as before but for its run folder's path, and every figure and verdict of the three configurations is identical. Two more runs of `bash .ci/run` in fresh clones of main at commit "Share one file reader in the layout scripts, the LEF merger and the template's GDS scripts, and rename the ladder's drop, which Magic's own drop command would stand in for unseen" on 2026-12-21, with an empty HOME, measured it:

| Step | 8 cores | 2 cores |
| --- | ---: | ---: |
| installs | 5 s | 4 s |
| layouts, LEF, extraction | 3 s | 6 s |
| characterisation, 5 by 5 | 78 s | 230 s |
| own tests (`tests/all.tcl`, 600 tests, 2 listed misses) | 91 s | 206 s |
| signoff run | 362 s | 1188 s |
| whole `.ci/run` | 539 s | 1635 s |

The results bench took 14 s on 8 cores after the first of these runs. Against the runs after the time-step change the steps took 5% to 11% longer, within this machine's spread from run to run: plest_lsup24_1's delay row took 640 CPU seconds against 489 s with identical decks. At 1635 s the projection below comes to 4600 s, or 77 minutes.

| signoff configuration, from its first file to its report | Before, 8 cores | After, 8 cores | Before, 2 cores | After, 2 cores |
| --- | ---: | ---: | ---: | ---: |
| plest_core | 99 s | 44 s | 320 s | 158 s |
| plest_ladder | 595 s | 205 s | 2296 s | 660 s |
| plest_high | 265 s | 84 s | 884 s | 248 s |

## The routed block

`make block` maps counter_io onto the kit's cells, places and routes it and streams its GDS. `make check` then compares it with its netlist in the kit's KLayout LVS deck (`make block-lvs`) and times it at the slow corner (`make block-timing`), and signoff's routed check runs in each of the three configurations. Two runs of `bash .ci/run` in fresh clones of main at commit "Route counter_io, a block that uses every row cell, and stand the kit's LVS deck in for the routed check's LVS" on 2026-12-21, with an empty HOME, measured it, once with all 8 cores and once under `taskset -c 0,1`:

| Step | 8 cores | 2 cores | Budget on 8 cores | Budget on 2 cores |
| --- | ---: | ---: | ---: | ---: |
| installs | 6 s | 6 s | 2 min | 2 min |
| layouts, LEF, extraction | 2 s | 7 s | 2 min | 4 min |
| characterisation, 5 by 5 | 64 s | 236 s | 3 min | 12 min |
| block place and route, GDS (`make block`) | 16 s | 22 s | 3 min | 6 min |
| block LVS in the kit's deck and timing | 15 s | 13 s | | |
| own tests (`tests/all.tcl`, 664 tests, 2 listed misses) | 81 s | 226 s | 2 min | 4 min |
| signoff run, three configurations | 352 s | 972 s | 15 min | 22 min |
| whole `.ci/run` | 535 s | 1482 s | 40 min | 60 min |

The detailed router takes one thread per core, and both runs wrote the same DEF. The routed check took 19 s, 18 s and 20 s of each configuration's run on 8 cores (core, ladder, high) and 57 s, 115 s and 38 s on two, while the configuration's other checks ran beside it. Most of it is the kit's DRC deck on the whole block, which each configuration runs again.

## Settled edges

The characteriser runs each edge of an arc point as a transient of its own from the operating point at the input's old level, the fall after an alter of the input source in the same ngspice process, and a rerun with a doubled window repeats only the edges whose output had not settled. Characterising each row alone with all 8 cores (`tclsh char/characterise.tcl -row ROW`) took these CPU seconds before and after the change, on the same extracted netlists:

| Row | Runs with their reruns, after | Before (CPU s) | After (CPU s) |
| --- | ---: | ---: | ---: |
| core | 58 | 21.3 | 18.7 |
| ladder | 68 | 157.5 | 161.7 |
| high | 267 | 160.4 | 171.1 |

The new benches settled_lsup24 (two runs) and settled_lsup33 (three runs) took 6.4 and 3.1 CPU seconds in the 8-core run below. Three runs of `bash .ci/run` in fresh clones of main on 2026-12-21 with an empty HOME measured the change: at commit "Characterise every edge from a settled cell, and regenerate the Liberty files and Verilog delays" once with all 8 cores and once under `taskset -c 0,1`, and before it at commit "Record the block's CI times and sign-off results, list its power intent as pending, and name the power-column stripe positions once in the flow" under `taskset -c 0,1` right after.

| Step | After, 8 cores | Before, 2 cores | After, 2 cores |
| --- | ---: | ---: | ---: |
| installs | 5 s | 4 s | 4 s |
| layouts, LEF, extraction | 2 s | 5 s | 4 s |
| characterisation, 5 by 5 | 50 s | 150 s | 147 s |
| block place and route, GDS | 10 s | 20 s | 14 s |
| own tests (`tests/all.tcl`, 664 tests before, 688 after, 2 listed misses) | 49 s | 129 s | 145 s |
| signoff run, three configurations | 251 s | 721 s | 826 s |
| whole `.ci/run` | 375 s | 1039 s | 1148 s |

The characterisation step costs the same within this machine's spread. The signoff step's 105 s difference on two cores is mostly that spread, because the two new benches cost under 10 CPU seconds: every check of the run after the change took 10% to 20% longer, the unchanged ones too. Earlier that day, at the commit before, whose benches and characteriser were the same, the whole run took 1482 s on two cores (see The routed block).

## Where the signoff time goes

Almost all of the signoff step is spent in the project's own benches. The table gives the CPU seconds of each `[[bench]]`, summed over every corner, `at` point and mismatch sample of the configuration, from the 8-core runs. Each figure is the sum of the spans from the first to the last file of each run folder; every run is one single-threaded ngspice process at a time, so a span is the CPU time of that run.

| Configuration | Bench | Runs | Before (CPU s) | After (CPU s) |
| --- | --- | ---: | ---: | ---: |
| plest_core | stress_lsdn12 | 48 | 562 | 158 |
| plest_core | threshold (DC sweeps, not changed) | 42 | 140 | 140 |
| plest_core | delay_lsdn12 | 42 | 66 | 35 |
| plest_ladder | stress_lsup24 | 16 | 1910 | 547 |
| plest_ladder | delay_lsup24, with 30 mismatch samples | 44 | 1535 | 521 |
| plest_ladder | ramps_lsup24 | 8 | 320 | 388 |
| plest_ladder | stress_lsup24 on the bias fault | 8 | 795 | 73 |
| plest_ladder | settled_lsup24, added after this table's runs (see Settled edges) | 2 | none | 6 |
| plest_high | stress_isolo | 18 | 889 | 218 |
| plest_high | stress_lsup33 | 20 | 680 | 139 |
| plest_high | delay_lsup33, with 30 mismatch samples | 47 | 216 | 121 |
| plest_high | clamp_isolo (DC sweeps, not changed) | 12 | 66 | 83 |
| plest_high | delay_isolo and delay_isolo_iso | 4 | 13 | 7 |
| plest_high | the two faults' rows | 8 | 13 | 9 |
| plest_high | settled_lsup33, added after this table's runs (see Settled edges) | 3 | none | 3 |

The stress bench runs five transients at each `at` point, ten for plest_isolo_1 with its two inputs. Their CPU seconds, summed over the configuration's points:

| Cell | Points | 50 ps, 10 fF | 18.6 ps, 1 fF | 18.6 ps, 300 fF | 2.5 ns, 1 fF | 2.5 ns, 300 fF |
| --- | ---: | --- | --- | --- | --- | --- |
| plest_lsdn12_1 | 48 | 48 to 30 | 58 to 30 | 202 to 32 | 76 to 28 | 169 to 31 |
| plest_lsup24_1 | 16 | 128 to 86 | 169 to 78 | 685 to 83 | 232 to 79 | 575 to 84 |
| plest_isolo_1, A switching | 18 | 31 to 17 | 39 to 16 | 167 to 20 | 56 to 18 | 140 to 19 |
| plest_isolo_1, ISO switching | 18 | 31 to 20 | 39 to 18 | 157 to 20 | 56 to 18 | 152 to 20 |
| plest_lsup33_1 | 20 | 49 to 28 | 63 to 26 | 260 to 29 | 92 to 26 | 215 to 30 |

Before the change every case cost its stop time over a step of at most 2 ps, so the 300 fF cases, whose windows are longest, cost the most. After it, a case costs about the same at every load. A ladder case takes about 5 s, 1.3 s of it for ngspice to load the models and solve the operating point, and a high-row case about 1 s, most of it that start-up. The power-up cases of the ladder cost about as much as before, because they were not converged before (see below). The CPU figures of this machine vary by about 15% from run to run.

## Time step

With ngspice's default truncation tolerances (trtol 7, chgtol 1e-14) the adaptive step never acts on nets of a few femtofarads, so every transient took exactly its stop time over its maximum step. Every transient bench, and the characteriser, now sets a tight trtol and reltol 1e-4 and lets ngspice place short steps on the edges and long ones between them. reltol 1e-4 matters, because at the default 1e-3 the Newton tolerance alone moved figures by about 1 mV and 1 ps.

| Transients | Maximum step | trtol | reltol |
| --- | ---: | ---: | ---: |
| stress bench, five cases | 1 ns | 3e-3 | 1e-4 |
| stress bench, power-up cases (Gear) | 1 ns | 1e-3 | 1e-4 |
| delay bench | 1 ns | 1e-4 | 1e-4 |
| characteriser, every arc | 1 ns | 1e-2 | 1e-4 |

Each setting is the coarsest that agreed with a run whose every step is a quarter as long, within 1 mV (stress) or 0.5 ps (delay), on each cell's worst case. The quarter-step run divides the maximum step by 4 and trtol by 64, because the step of a second-order method goes with the cube root of trtol; it took 3.7 to 7.7 times the points. The benches take this as `-step_divisor 4`. The study ran every case of the worst `at` point of each cell on the extracted netlist, in the run folders of the 8-core run after the change, and compared each case's worst figure:

| Bench | Cell, point | Worst case | At the bench's step | At a quarter | Largest difference over the point's cases | Points, step and quarter |
| --- | --- | --- | ---: | ---: | ---: | ---: |
| stress | plest_lsdn12_1, typ, 125 C, core 1.32 V, periphery 3.63 V | 18.6 ps, 1 fF, sg13_lv | 2.2187 V | 2.2188 V | 0.1 mV | 2864 and 11755 |
| stress | plest_lsup24_1, typ, 25 C, core 1.20 V, ladder 2.64 V | 18.6 ps, 1 fF, sg13_lv | 1.4705 V | 1.4706 V | 0.3 mV | 5879 and 23880 |
| stress | plest_isolo_1, typ, 25 C, periphery 3.30 V | A falling at 18.6 ps, 1 fF, sg13_hv gate | 3.8528 V | 3.8528 V | 0.4 mV | 8362 and 31216 |
| stress | plest_lsup33_1, typ, 25 C, periphery 3.30 V | 18.6 ps, 300 fF, sg13_hv gate | 3.5979 V | 3.5979 V | 0.4 mV | 4192 and 15724 |
| power-up | plest_lsup24_1 with plest_tapladder_1, typ, 25 C, ladder 2.64 V | VBIAS floating, sg13_lv | 2.1815 V | 2.1815 V | 0.1 mV (lowest VBIAS 0.0 mV) | 16469 and 74292 |
| delay | plest_lsup24_1, slow, -40 C, ladder 1.944 V | fall | 4182.5 ps | 4182.6 ps | 0.1 ps | 3527 and 21418 |
| delay | plest_lsup33_1, slow, 125 C, periphery 2.70 V | fall | 1250.8 ps | 1250.8 ps | 0.0 ps | 2190 and 8992 |
| delay | plest_lsdn12_1, slow, -40 C, periphery 3.63 V | fall | 485.46 ps | 485.46 ps | 0.0 ps | 1582 and 12154 |
| delay | plest_isolo_1 from A and from ISO, slow | ISO rise | 480.30 ps | 480.30 ps | 0.0 ps | 4160 and 16873 |

Energies and leakage agreed within 0.2% in the same runs. The maximum steps of 400 ps (stress) and 100 ps (delay) tried first gave the same figures within 0.1 mV and 0.1 ps in every row of the 8-core run. Coarser truncation came too close to the limits or past them: trtol 1e-2 moved plest_lsup33_1's 2.5 ns case with 300 fF by 0.9 mV, the delay bench's trtol 3e-4 moved the ladder's schematic rise by 0.51 ps, and the power-up cases with a 2 ns maximum step moved the floating VBIAS's lowest level by 1.5 mV on the schematic, because a floating VBIAS drifts too slowly for the truncation error to notice.

The characteriser's study ran fourteen arcs and then every arc of the three libraries at each candidate setting against its own quarter-step run. At 1 ns and trtol 1e-2 every delay and slew entry stays within 0.5 ps or 0.5%, using at most 0.84 of that allowance (plest_lsdn12_1's slow fall slew at 2.5 ns into 1 fF), and every energy entry within 2% except two VBIAS fall energies of plest_lsup24_1 where the table crosses zero (0.271 against 0.285 fJ and 0.480 against 0.501 fJ). trtol 3e-2 failed three slews. The Liberty files moved by at most 0.9 ps on any delay entry and 4.7 ps (0.19%) on any slew entry; the largest relative energy change is 0.025 fJ on a 0.26 fJ VBIAS entry. The study also found that `char::integral` took the value after a breakpoint across the whole last step of a window that ends on one, which moved an input charge by 3% at 100 ps steps; each segment is now integrated on its own.

`tests/steps_stress.test`, `tests/steps_ramps.test` and `tests/steps_delay.test` run the same comparison on plest_lsup24_1's schematic (cells/plest_lsup24_1/plest_lsup24_1.cdl) for one case of each bench, at the worst device of the case, and fail if the two runs differ by more than 1 mV or 0.5 ps or if the quarter-step run took fewer than three times the points. `tests/char.test` (char-step-1 and char-step-2) does the same for the characteriser.

## Stop time and settling

No transient stops on a settle rule. A case runs to its last input or supply event plus a settling span: the cell's window after each input edge plus 40 ps per fF of load, and 100 ns after the last input edge of a power-up case. The windows are set per cell in bench/delay.tcl, which the stress bench shares:

| Cell | Window |
| --- | ---: |
| plest_lsdn12_1 and the kit's cells | 3 ns |
| plest_lsup33_1 | 20 ns |
| plest_isolo_1 | 50 ns |
| plest_lsup24_1 | 60 ns |

Every node that the stress bench probes must move less than 1 mV in the last nanosecond before the second input edge and before the stop time (for a power-up case, before the input rises and before the stop time), or the run fails. The delay bench judges its output the same way. The windows are the shortest that pass this at every corner and case. Before the change every cell of the stress bench had 3 ns, and there the complementary input of plest_lsup33_1, which rises through its pass device, still moved by up to 366 mV in the last nanosecond, and the series node of plest_isolo_1 by 16 mV. Inner nodes of plest_lsup24_1 and plest_isolo_1 that only subthreshold current moves creep at about 2 mV per ns 20 ns after an edge and 0.8 mV per ns after 50 ns, so their windows are longer. Those of plest_lsup24_1 keep creeping more slowly for microseconds, so the benches' second edge still meets a cell that has not come to rest (doc/lsup24_design.md gives the fall delay against the rest before it). A 2 us tail on the ladder's 50 ps case at typ raised no device's figure, so the creep does not hide a later maximum there.

## Figures before and after

Every spec row was compared between the 8-core runs before and after, at every `at` point. All agree within 1 mV, 0.5 ps and 2% except the rows below, whose old figures came from runs that had not settled or had not converged.

| Rows | Before | After | Largest change at one point | Cause |
| --- | ---: | ---: | --- | --- |
| `lsup24_ramps_lv_limit_*`, `lsup24_ramps_vbias_window_*` (pending) | 2.1581 V, 1.9790 V | 2.1815 V, 1.9822 V | +41.8 mV at typ, -40 C, 2.64 V | the fixed 0.5 ns step read the power-up cases 8 mV to 33 mV low against their quarter-step run |
| `lsup24_delay_*`, `lsup24_duty_cycle_*`, `lsup24_mismatch_delay` | 1680.3 ps, 4130.0 ps, 513.14 ps, 2016.97 ps, 1255.2 ps | 1702.7 ps, 4182.5 ps, 535.34 ps, 2069.34 ps, 1286.8 ps | +99 ps (3.6%) at slow, 125 C, 1.944 V | the ladder's fall depends on how long its inner nodes crept before the edge; with the old 10 ns window and the new step the fall was 4129.3 ps, within 0.7 ps of the old figure |
| `lsup24_stress_lv_*`, `lsup24_stress_junction_*` | row figures unchanged within 0.1 mV | | -11.7 mV at typ, -40 C, 2.40 V | the second edge now comes 60 ns after the first instead of 3 ns |
| `lsup33_delay_slow`, `lsup33_duty_cycle_slow`, `lsup33_duty_cycle_slow_high` | 1249.64 ps, 322.33 ps, 169.15 ps | 1250.80 ps, 323.52 ps, 169.13 ps | +1.2 ps at slow, 125 C, 2.70 V; -0.67 ps at slow_high, 125 C | the output still moved 29 mV in the last nanosecond of the old 3 ns window at slow, 125 C and 2.70 V |

The delay bench's energies move for the same reason: plest_lsup33_1's fall energy from VDD at typ rises from 461.8 fJ to 473.2 fJ (doc/results.md), and a plain deck with the same 20 ns windows gives 473.1 fJ (tests/delay.test, delay-upshifter-energy). The pending rows hold the new figures.

## Cells still to come

A cell lands only while the projected two-core total of `.ci/run`, with every cell of the plan still to come, stays under 60 minutes. Each cell below is costed at the measured two-core cost of its nearest built sibling in the run after the change: the CPU seconds of the sibling's benches and characterisation halved, with the benches that toggle each input counted once per input.

| Cell | Sibling and assumptions | Benches | Characterisation | Total |
| --- | --- | ---: | ---: | ---: |
| plest_isohi_1 | plest_isolo_1 | 125 s | 66 s | 191 s |
| plest_lsup33en_1 | plest_lsup33_1 with a second input, and plest_isolo_1's clamp bench | 207 s | 79 s | 286 s |
| plest_lsup24en_1 | plest_lsup24_1 with a second input (its stress cases and 14 more delay runs), and a clamp bench at plest_isolo_1's cost times 6.6, the ratio of the two cells' stress cost per case | 1204 s | 208 s | 1412 s |
| plest_nonoverlap_1 | plest_lsdn12_1: a gap bench as costly as its stress bench, 30 gap samples at the cost of a delay run, and delay runs for two outputs | 117 s | 41 s | 158 s |
| plest_srlatch_1 | plest_lsdn12_1, delay runs for two inputs | 36 s | 41 s | 77 s |
| plest_inv_1 | plest_lsdn12_1 | 18 s | 20 s | 38 s |
| plest_buf_1 | plest_lsdn12_1 | 18 s | 20 s | 38 s |
| tests of the new parts | about 15 s each on two cores | | | 120 s |
| signoff's own checks of the new cells | 15 s each; in the run after the change the checks other than the benches added at most 14 s to a configuration | | | 105 s |

The block is built now, so its cost is part of the measured run. The two-core run after the settled-edge change took 1148 s, so the projected total is 1148 s + 2200 s + 120 s + 105 s = 3573 s, or 59.6 minutes. That is 27 s under 60 minutes, well inside the spread of this machine: two-core runs before the change took 1482 s and 1039 s on the same day, with only the flow's stripe positions and documents changed between them. So the projection does not reliably stay under 60 minutes and the pending row `plan:budget:projection_two_cores` holds it. plest_lsup24en_1 alone would add 24 minutes, as much as its sibling's stress, power-up, delay and mismatch rows cost with a second input and a clamp bench. The next savings must come from these benches before any cell of the plan lands. About 1.3 s of each ladder case and most of each small cell's case is ngspice loading the models, so running the cases of one `at` point in one ngspice process would save roughly a quarter of the stress bench, and the 30 mismatch samples of plest_lsup24_1's delay row take two thirds of that bench.
