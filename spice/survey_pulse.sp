* survey-pulse channel: gm, two interleaved integrators and track-and-holds, mux, buffers, sequencer

.subckt survey_pulse AVDD DVDD VSS INP INN IBIAS CLK RST_N GAIN_TRIM0 GAIN_TRIM1 GAIN_TRIM2 OUTP OUTN HALF

* bias and transconductor
xbias AVDD VSS IBIAS VREF IB_GM IB_INTA IB_INTB IB_THA IB_THB IB_MUX IB_BUFP IB_BUFN IB_PED bias
xgm AVDD VSS INP INN GP GN VREF IB_GM GP GN IB_PED gm

* half A
xinta AVDD VSS GP GN IAP IAN VREF IB_INTA SA SA_N RA RA_N CA CA_N T0 T0_N T1 T1_N T2 T2_N integrator
xtha AVDD VSS IAP IAN HAP HAN VREF IB_THA AZA AZA_N TRKA TRKA_N FLIPA FLIPA_N track_hold

* half B
xintb AVDD VSS GP GN IBP IBN VREF IB_INTB SB SB_N RB RB_N CB CB_N T0 T0_N T1 T1_N T2 T2_N integrator
xthb AVDD VSS IBP IBN HBP HBN VREF IB_THB AZB AZB_N TRKB TRKB_N FLIPB FLIPB_N track_hold

* output
xmux AVDD VSS HAP HAN HBP HBN SELA SELB MUXP MUXN VREF IB_MUX mux
xbufp AVDD VSS MUXP OUTP IB_BUFP OUTP buffer
xbufn AVDD VSS MUXN OUTN IB_BUFN OUTN buffer

* phases and trim
xlogic DVDD VSS CLK RST_N STEER_A RST_A HOLD_A STEER_B RST_B HOLD_B HALF sequencer_logic
* While DVDD is absent both drivers hold the reset state, A's with the gm steered into it.
xpda AVDD DVDD VSS AVDD STEER_A RST_A HOLD_A SA SA_N RA RA_N CA CA_N AZA AZA_N TRKA TRKA_N FLIPA FLIPA_N SELA
+ phase_driver
xpdb AVDD DVDD VSS VSS STEER_B RST_B HOLD_B SB SB_N RB RB_N CB CB_N AZB AZB_N TRKB TRKB_N FLIPB FLIPB_N SELB
+ phase_driver
xtrim0 AVDD DVDD VSS GAIN_TRIM0 T0 T0_N level_shifter
xtrim1 AVDD DVDD VSS GAIN_TRIM1 T1 T1_N level_shifter
xtrim2 AVDD DVDD VSS GAIN_TRIM2 T2 T2_N level_shifter

* estimated wire loads between blocks
* The gm outputs run to both integrators, so they carry the longest wires.
xwgp GP VSS cparasitic C=120f
xwgn GN VSS cparasitic C=120f
xwiap IAP VSS cparasitic C=40f
xwian IAN VSS cparasitic C=40f
xwibp IBP VSS cparasitic C=40f
xwibn IBN VSS cparasitic C=40f
xwhap HAP VSS cparasitic C=60f
xwhan HAN VSS cparasitic C=60f
xwhbp HBP VSS cparasitic C=60f
xwhbn HBN VSS cparasitic C=60f
xwmp MUXP VSS cparasitic C=40f
xwmn MUXN VSS cparasitic C=40f
xwref VREF VSS cparasitic C=150f
.ends
