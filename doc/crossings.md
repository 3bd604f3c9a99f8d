# Block benches at the crossings

The three sign-off corners pair slow MOS with cold, low supply and worst-case passives, and fast MOS with hot,
high supply and best-case passives. The ranges of the specification (AVDD 3.0 to 3.6 V, -40 to 105 C, any
process and passive corner of the kit) also allow the crossings between them, where a block can lose headroom or
margin that neither sign-off corner shows. Each block's shortest bench was therefore run once at those crossings,
outside CI, with `make crossings` on 2026-12-22. The runs take their corners from benches/crossings.toml, which
adds the crossings to the locked limits, and simulate the extracted netlist of the drawn mux core and the
schematic netlists of every other cell. The 31 runs took 17 minutes, two at a time.

## Crossings

| crossing | MOS | AVDD | DVDD | temperature | res, cap, hbt |
|---|---|---|---|---|---|
| slow_cold | ss | 3.0 V | 1.08 V | -40 C | wcs |
| fast_hot_low | ff | 3.0 V | 1.08 V | 105 C | bcs |
| slow_mos_fast_passives | ss | 3.3 V | 1.2 V | 27 C | bcs |
| fast_mos_slow_passives | ff | 3.3 V | 1.2 V | 27 C | wcs |
| slow_cold_high | ss | 3.6 V | 1.08 V | -40 C | wcs |

Slow and cold at 3.0 V is the sign-off corner slow_cold itself. It was run again here with the others, so that
all the figures below come from the same build. The high-supply cold crossing,
slow_cold_high, is run only on the blocks that hold npn13G2 devices (gm, ota and mux), for their
collector-emitter voltage.

## Results

Every figure is from `make crossings` on 2026-12-22, one run of the bench named in the row at the crossing named
in the row. The limits are those of the specification's rows: gm_balance within +-150 mV, a differential loop
margin of at least 60 deg and a common-mode margin of at least 45 deg, a buffer margin of at least 60 deg,
crosstalk at most 0.1 % of FS, and an npn13G2 Vce of at most 1.5 V. The phases bench must keep every gap between
switch phases at 100 ps or more, leave no phase in the wrong state during reset and spread the windows by at most
10 ps.

| block | bench | crossing | figures | verdict |
|---|---|---|---|---|
| gm | gm_balance | slow_cold | cm_error -0.1 mV | met |
| gm | gm_balance | fast_hot_low | cm_error 59.6 mV | met |
| gm | gm_balance | slow_mos_fast_passives | cm_error 8.0 mV | met |
| gm | gm_balance | fast_mos_slow_passives | cm_error -2.1 mV | met |
| gm | gm_balance | slow_cold_high | cm_error -79.2 mV | met |
| ota | ota | slow_cold | vce_max 1.11 V | met |
| ota | ota | fast_hot_low | vce_max 1.12 V | met |
| ota | ota | slow_mos_fast_passives | vce_max 1.06 V | met |
| ota | ota | fast_mos_slow_passives | vce_max 1.22 V | met |
| ota | ota | slow_cold_high | vce_max 1.16 V | met |
| integrator | stab_integrator | slow_cold | dm 70.6 deg, cm 64.4 deg | met |
| integrator | stab_integrator | fast_hot_low | dm 65.4 deg, cm 58.2 deg | met |
| integrator | stab_integrator | slow_mos_fast_passives | dm 67.0 deg, cm 58.5 deg | met |
| integrator | stab_integrator | fast_mos_slow_passives | dm 78.4 deg, cm 63.6 deg | met |
| track-and-hold | stab_track_hold | slow_cold | dm 66.4 deg, cm 65.2 deg | met |
| track-and-hold | stab_track_hold | fast_hot_low | dm 66.7 deg, cm 58.9 deg | met |
| track-and-hold | stab_track_hold | slow_mos_fast_passives | dm 68.6 deg, cm 59.3 deg | met |
| track-and-hold | stab_track_hold | fast_mos_slow_passives | dm 81.9 deg, cm 64.3 deg | met |
| buffer | stab_buffer | slow_cold | 64.0 deg | met |
| buffer | stab_buffer | fast_hot_low | 63.5 deg | met |
| buffer | stab_buffer | slow_mos_fast_passives | 63.2 deg | met |
| buffer | stab_buffer | fast_mos_slow_passives | 68.4 deg | met |
| mux and buffers | crosstalk | slow_cold | A 0.0110 %, B 0.0129 % of FS | met |
| mux and buffers | crosstalk | fast_hot_low | A 0.0070 %, B 0.0083 % of FS | met |
| mux and buffers | crosstalk | slow_mos_fast_passives | A 0.0061 %, B 0.0070 % of FS | met |
| mux and buffers | crosstalk | fast_mos_slow_passives | A 0.0115 %, B 0.0137 % of FS | met |
| mux and buffers | crosstalk | slow_cold_high | A 0.0115 %, B 0.0135 % of FS | met |
| sequencer and phase drivers | phases | slow_cold | min gap 392 ps, 0 reset errors, spread 1.0 ps | met |
| sequencer and phase drivers | phases | fast_hot_low | min gap 170 ps, 0 reset errors, spread 0.2 ps | met |
| sequencer and phase drivers | phases | slow_mos_fast_passives | min gap 191 ps, 0 reset errors, spread 0.3 ps | met |
| sequencer and phase drivers | phases | fast_mos_slow_passives | min gap 357 ps, 0 reset errors, spread 0.2 ps | met |

Every run converged and every block holds its rows at every crossing, so no crossing is kept as a new row or
listed as open. The smallest margins are the buffer loop at slow_mos_fast_passives (3.2 deg above its limit), the
shortest phase gap at fast_hot_low (170 ps) and the gm common-mode error at slow_cold_high (-79 mV). The track
and flip gaps follow the passives more than the MOS, because the phase driver times the hold sequence with an
rppd and MIM delay chain. They are 170 to 200 ps with bcs passives and 390 to 460 ps with wcs passives, whatever
the MOS corner. The ota bench drives no overload, so its vce_max is the ota's own, and the vce_max row is still
judged on the stress bench.
