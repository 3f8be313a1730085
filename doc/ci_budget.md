# CI budget

`.ci/run` prints the time of each of its steps and repeats them at the end. The figures below come from two runs of `bash .ci/run` in fresh clones of main at commit "Add the delay bench and the comparison table beside the kit's cells", on 2026-12-20, with an empty HOME: one with all 8 cores of this machine and one under `taskset -c 0,1`. The results bench is not part of CI; its row comes from `make results` in a fresh clone, with the kit cells' extraction included, on all cores and under `taskset -c 0,1`.

| Step | What runs | 8 cores | Budget on 8 cores | 2 cores | Budget on 2 cores |
| --- | --- | ---: | ---: | ---: | ---: |
| installs | apt-get update and install of tcl, tcllib, make, patch | 6 s | 2 min | 5 s | 2 min |
| layouts, LEF, extraction | `make -j cells` (seven Magic runs and the merged LEF); the extraction runs in the next step | 1 s | 2 min | 3 s | 4 min |
| characterisation, 5 by 5, two corners | `make liberty`: `signoff extract`, 58 ngspice runs, both Liberty files, the attribute check and verilog/plest.v | 37 s | 3 min | 71 s | 12 min |
| block place and route, GDS | not built yet | none | 3 min | none | 6 min |
| own tests and the results bench | `tests/all.tcl` (232 tests), then `make results` | 16 s + 4 s | 2 min | 14 s + 8 s | 4 min |
| signoff run | `signoff run signoff/plest_core.toml` whole; the high and ladder configurations are not built yet, and no fault is listed | 51 s | 15 min | 101 s | 22 min |
| whole `.ci/run` | | 110 s | 40 min | 194 s | 60 min |

Every step is far inside its budget, and the whole run leaves more than 36 minutes of reserve on 8 cores and more than 56 on two. The signoff step is the one that grows: each `at` case of a spec row is one more bench run, and the high and ladder configurations, their benches and the faults are still to come.
