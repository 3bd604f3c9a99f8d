# The sequencer's co-simulation runs once per ngspice process

## Seen
The first function deck ran its trim search, set the code with alterparam, called reset and ran a second
transient. The second transient failed with "mismatched XSPICE/co-simulator input counts: 2/0". A second
transient without reset failed the same way (a small deck of the logic alone).

## Cause
The Icarus engine behind d_cosim is loaded once per process and cannot be started again.

## Fix
The trim search is a deck of its own (benches/trim_search.sp). The function, linearity and residue benches are
signoff command benches, run by benches/lib/trimmed.tcl, which runs the search and then the bench in two ngspice
processes at the same corner and sample and passes the code on as the parameter trim.

## Run
A scratch deck of the sequencer logic with two transients at tt (not committed), and the function bench at tt.
