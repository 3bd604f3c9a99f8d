# Phase driver netlist lost its last ports

## Seen
After CLR, CLR_N and two steering straps were added to the phase driver, the phases bench stopped at once with
"Too many parameters for subcircuit type phase_driver".

## Cause
xschem wraps a .subckt line after about 128 characters and writes the rest as a `*+` continuation. The netlists
rule of the Makefile restores only the `**.subckt` line, so the wrapped ports stayed commented out and the cell
had fewer pins than its instances.

## Fix
The port list is kept within one line: the clear outputs are called CLR and CLR_N, and a single static strap,
PARK, chooses the steering state that a driver holds while DVDD is absent. The netlists rule now also restores
the `*+` continuation lines that follow a `**.subckt` line, so a longer port list would work too; every
netlist of the project came out unchanged by that rule.

## Run
`signoff sim signoff/survey_pulse.toml phases --corner tt`, 2026-12-22.
