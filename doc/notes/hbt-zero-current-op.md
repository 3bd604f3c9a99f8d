# Operating point fails with the mux pair or dummies off

The first crosstalk run at tt stopped in the operating point with "The temperature limiting function received NaN" and "Transient op failed, timestep too small" (`signoff sim signoff/survey_pulse.toml crosstalk --corner tt --out build/signoff/mux`). The deselected npn13G2 pair and the always-off dummies carry no current, and the self-heating node of the HBT model gives NaN there.

The mux decks now carry `.option rshunt=1e12`. That puts 1 Tohm from every node to ground, which draws about 2 pA and changes none of the figures. With it the crosstalk bench converges at tt, slow_cold and fast_hot.

The operating point of benches/mux_headroom.sp still fails at ss, 3.0 V, -40 C (ngspice reported "trouble with xmux.xcore.xqap0" at the initial time point, `make mux-headroom`). Ramping the input from 0.21 V and limiting the time step did not help. The bench now skips the operating point: it starts from zero with `uic` and ramps the supply, VREF, the bias currents and the select over 0.5 us before the input sweep. It converges at slow_cold, tt and fast_hot.
