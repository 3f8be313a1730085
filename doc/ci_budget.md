# CI budget

`.ci/run` prints the time of each of its steps and repeats them at the end. The figures below come from two runs of `bash .ci/run` in fresh clones of main on 2026-12-21, with an empty HOME: one with all 8 cores of this machine at commit "Add the high library: plest_isolo_1, plest_taphv_1, fillers, the clamp bench and the polarity fault", and one under `taskset -c 0,1` at the next commit, "Test the high library's Liberty attributes and its ThickGateOx margin at VSS", which adds 16 tests and changes nothing else that CI runs. The results bench is not part of CI; its row comes from `make results` in the 8-core clone after its CI run, on all cores and under `taskset -c 0,1`. The times of the three signoff configurations are read from the times at which each wrote its report.

| Step | What runs | 8 cores | Budget on 8 cores | 2 cores | Budget on 2 cores |
| --- | --- | ---: | ---: | ---: | ---: |
| installs | apt-get update and install of tcl, tcllib, make, patch | 3 s | 2 min | 2 s | 2 min |
| layouts, LEF, extraction | `make -j cells` (seventeen Magic runs and the three merged LEF files); the extraction runs in the next step | 1 s | 2 min | 2 s | 4 min |
| characterisation, 5 by 5, two corners | `make liberty`: `signoff extract` of the three libraries, 58 core runs, 56 ladder runs and 108 high runs with their reruns, six Liberty files, the attribute check and verilog/plest.v | 143 s | 3 min | 332 s | 12 min |
| block place and route, GDS | not built yet | none | 3 min | none | 6 min |
| own tests and the results bench | `tests/all.tcl` (504 and 520 tests, 2 listed misses), then `make results` | 84 s + 18 s | 2 min | 84 s + 19 s | 4 min |
| signoff run | `signoff run` whole on signoff/plest_core.toml, signoff/plest_ladder.toml and signoff/plest_high.toml, with the ladder's and the high library's faults | 469 s | 15 min | 1510 s | 22 min |
| whole `.ci/run` | | 700 s | 40 min | 1930 s | 60 min |

| signoff configuration | 8 cores | 2 cores |
| --- | ---: | ---: |
| plest_core | 43 s | 172 s |
| plest_ladder | 336 s | 1077 s |
| plest_high | 90 s | 260 s |

The signoff step is the one that grows. On two cores it took 25.2 minutes for the three configurations, over the 22 minutes that the plan gives them, so it stays on the pending list. The ladder configuration takes 18 of those minutes: each `at` case of a stress row is five transients of the 46-device cell on its extracted netlist, the power-up rows run three microsecond-long transients beside the end cell, and the fault runs its stress row again on the damaged copy. The high configuration adds 4.3 minutes, most of it plest_isolo_1's stress rows (ten transients per `at` case, five from each input); its fault rebuilds only plest_isolo_1 and runs one clamp row. The whole run still leaves 28 minutes of reserve on two cores and 28 on eight.
