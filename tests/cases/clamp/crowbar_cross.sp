* crowbar cross-check of plest_isolo_1, slow corner

* The run folder holds the corner's models and temperature (header.spice)
* and the cell with its devices as subcircuit calls (cell.spice). The
* comparison runs at ss and 125 C, where the crowbar current is about 50 pA,
* fifty times ngspice's default abstol, so gmin and abstol keep their
* defaults here as in the bench.
.include "header.spice"
.include "cell.spice"

.param vddh=3.0

XDUT a iso y vdd vddl vss plest_isolo_1
VVDD vdd 0 {vddh}
VVDDL vddl 0 0
VVSS vss 0 0
VA a 0 0
VISO iso 0 {vddh}

.dc VA 0 {vddh} 0.01

* VDD delivers current, so its worst is its most negative value
.meas dc cross_vdd min i(VVDD)
.meas dc cross_vddl max par('abs(i(VVDDL))')
.meas dc cross_vss max i(VVSS)

.end
