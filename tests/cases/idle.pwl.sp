* photomultiplier current of case idle, written by tests/cases/pmt_pulse.tcl; do not edit
* decay 12.352 ns, 85% of each pulse in its own period, seed 1
.subckt pmt_idle plus minus
ipmt minus plus pwl(
+ 0.000000e+00 0.000000e+00 1.297500e-07 0 1.300000e-07 0.000000e+00 )
.ends
