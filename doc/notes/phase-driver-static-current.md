# Phase driver static current

## Seen

In the first run of the phases bench at tt the two phase drivers took 0.86 mA from AVDD, more than twice the budget. AZ and TRK also came out inverted, so the gaps were negative.

## Cause

The even-path predriver of AZ and TRK had been given the name of the decode node that feeds it (`az_pre`, `trk_pre`). Its input and output were therefore one net, and each of those inverters was a diode-connected nmos and pmos from AVDD to VSS.

## Fix

The predriver nodes are called `<output>_even`, `<output>_odd1` and `<output>_odd2`, and no node name is shared with a decode node. Both drivers together now take 0.36 mA at tt, and the outputs have the right polarity.

## Run

benches/phases.sp at tt, run directly in ngspice with the kit's .spiceinit and the netlists from build/xschem.
