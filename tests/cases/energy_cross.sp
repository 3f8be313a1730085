* energy cross-check of plest_lsup33_1, typical corner

* The run folder holds the corner's models and temperature (header.spice)
* and the cell with its devices as subcircuit calls (cell.spice). The input
* edges and windows are those of bench/delay.tcl at 50 ps and 10 fF, with
* the cell's 20 ns window. At typ the standby current (below 0.3 pA) times
* the window is below 1e-20 C, so no leakage is taken off.
.include "header.spice"
.include "cell.spice"

.param vddh=3.3 vddl=1.2

XDUT a y vdd vddl 0 plest_lsup33_1
VVDD vdd 0 {vddh}
VVDDL vddl 0 {vddl}
VA a 0 pwl(0 0 100p 0 183.333p {vddl} 20.5833n {vddl} 20.6667n 0)
CLOAD y 0 10f

.tran 1p 41.0667n 0 1p

* VDD delivers current, so its charge is negative
.meas tran charge_rise integ i(VVDD) from=100p to=20.5833n
.meas tran charge_fall integ i(VVDD) from=20.5833n to=41.0667n
.meas tran cross_rise_fj param='-charge_rise * vddh * 1e15'
.meas tran cross_fall_fj param='-charge_fall * vddh * 1e15'

.end
