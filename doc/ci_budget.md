# CI budget

`.ci/run` prints the time of each of its steps and repeats them at the end. The figures below come from two runs of `bash .ci/run` in fresh clones of main at commit "Name the down-shifter's overshoot in the review table", on 2026-12-20, with an empty HOME: one with all 8 cores of this machine and one under `taskset -c 0,1`. The results bench is not part of CI; its row comes from `make results` in the 8-core clone after its CI run, on all cores and under `taskset -c 0,1`.

| Step | What runs | 8 cores | Budget on 8 cores | 2 cores | Budget on 2 cores |
| --- | --- | ---: | ---: | ---: | ---: |
| installs | apt-get update and install of tcl, tcllib, make, patch | 4 s | 2 min | 3 s | 2 min |
| layouts, LEF, extraction | `make -j cells` (twelve Magic runs and the two merged LEF files); the extraction runs in the next step | 1 s | 2 min | 2 s | 4 min |
| characterisation, 5 by 5, two corners | `make liberty`: `signoff extract` of both libraries, 58 core runs and 56 ladder runs with their reruns, four Liberty files, the attribute check and verilog/plest.v | 123 s | 3 min | 314 s | 12 min |
| block place and route, GDS | not built yet | none | 3 min | none | 6 min |
| own tests and the results bench | `tests/all.tcl` (391 tests, 2 listed misses), then `make results` | 89 s + 26 s | 2 min | 88 s + 23 s | 4 min |
| signoff run | `signoff run` whole on signoff/plest_core.toml and signoff/plest_ladder.toml, with the ladder's fault; the high configuration is not built yet | 402 s | 15 min | 1450 s | 22 min |
| whole `.ci/run` | | 619 s | 40 min | 1857 s | 60 min |

The signoff step is the one that grows. On two cores it took 24.2 minutes for two of the three configurations, over the 22 minutes that the plan gives all three, so it is on the pending list. Of that time, plest_ladder.toml took about 20 minutes: its spec rows 17.4 minutes and its fault 3.5 minutes. Each `at` case of a stress row is five transients of the 46-device cell on its extracted netlist, the power-up rows run three microsecond-long transients beside the end cell, and the fault runs its stress row again on the damaged copy. The core configuration took about 4 minutes, most of it plest_lsdn12_1's stress rows. The whole run still leaves 29 minutes of reserve on two cores and 30 on eight.
