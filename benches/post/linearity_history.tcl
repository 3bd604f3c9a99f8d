# Gain and line deviation of each half, from the pulses of the linearity_history case
set argv [list linearity_history]
source [file join [file dirname [info script]] linearity.tcl]
