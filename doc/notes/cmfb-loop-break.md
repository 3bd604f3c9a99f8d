# The CMFB loop cannot be opened at the ota pins

## Seen
The common-mode run of benches/stab_integrator.sp (Tian injection at the ota outputs, both sides in phase) gave a loop gain that never crossed 0 dB, so no phase margin could be measured.

## Cause
The CMFB sense resistors sat inside the ota cell on its own output nodes. A break at the output pins opened only the outer common-mode path through C_F and the switches, which the input pair rejects. The CMFB loop itself stayed closed on the driver side.

A break between the sense node and the CMFB pair was tried first. It gave a loop gain of about -50 between 1 kHz and 1 MHz, because the outer path is positive feedback through the tail's output resistance and has a gain near 100 once the CMFB is open. A Bode margin read from that break means nothing.

## Fix
The sense network now hangs on two extra ota pins, SENSE_P and SENSE_N, which integrator.sp and track_hold.sp tie to OUTP and OUTN. The stability benches connect them on the load side of the output break, so the common-mode run opens the CMFB loop and the outer path at one point. `signoff sim signoff/survey_pulse.toml stab_integrator --corner tt` then printed pm_cm_deg = 48.8 and stab_track_hold printed 51.6. With the CMFB pair lengthened to 2 um (ota-cmfb-pair.md) they printed 55.1 and 56.9.
