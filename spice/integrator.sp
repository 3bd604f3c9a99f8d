* integrator: gated integrator with offset-storing reset

* switches and capacitors around the ota, kept apart so the stability bench can open the loop
.subckt integrator_network AVDD VSS GP GN VGP VGN OUTP OUTN VREF STEER STEER_N RST RST_N
+ T0 T0_N T1 T1_N T2 T2_N FP FN

* steering from the gm, 165 ohm keeps the gm cascode drop small at peak current
Xsteer_p1 GP VGP STEER STEER_N AVDD VSS tgate
Xsteer_p2 GP VGP STEER STEER_N AVDD VSS tgate
Xsteer_n1 GN VGN STEER STEER_N AVDD VSS tgate
Xsteer_n2 GN VGN STEER STEER_N AVDD VSS tgate

* feedback capacitor, 0.76 of nominal fixed, top plate on the virtual ground. With the bank the feedback spans
* 0.76 to 1.215 of nominal: the slow die (ss, wcs) needs about 0.79 at 27 C and 3.3 V, the fast one about 1.17.
XCf_p VGP FP cap_cmim w=45.05u l=45.05u m=1
XCf_n VGN FN cap_cmim w=45.05u l=45.05u m=1

* trim bank, 0.065, 0.13 and 0.26 of the 4 pF nominal
XCt0_p VGP TP0 cap_cmim w=13.2u l=13.2u m=1
XCt1_p VGP TP1 cap_cmim w=18.6u l=18.6u m=1
XCt2_p VGP TP2 cap_cmim w=26.3u l=26.3u m=1
XCt0_n VGN TN0 cap_cmim w=13.2u l=13.2u m=1
XCt1_n VGN TN1 cap_cmim w=18.6u l=18.6u m=1
XCt2_n VGN TN2 cap_cmim w=26.3u l=26.3u m=1
Xtrim_p0 TP0 FP T0 T0_N AVDD VSS tgate
Xtrim_p1 TP1 FP T1 T1_N AVDD VSS tgate
Xtrim_p2 TP2 FP T2 T2_N AVDD VSS tgate
Xtrim_n0 TN0 FN T0 T0_N AVDD VSS tgate
Xtrim_n1 TN1 FN T1 T1_N AVDD VSS tgate
Xtrim_n2 TN2 FN T2 T2_N AVDD VSS tgate

* A deselected trim capacitor is shorted onto its own top plate. Its inner node then has a DC path,
* and the capacitor neither loads the virtual ground nor draws charge from VREF. A selected one hangs
* from its side's output plate, so the clear switch empties it together with C_F.
Xpark_p0 TP0 VGP T0_N T0 AVDD VSS tgate
Xpark_p1 TP1 VGP T1_N T1 AVDD VSS tgate
Xpark_p2 TP2 VGP T2_N T2 AVDD VSS tgate
Xpark_n0 TN0 VGN T0_N T0 AVDD VSS tgate
Xpark_n1 TN1 VGN T1_N T1 AVDD VSS tgate
Xpark_n2 TN2 VGN T2_N T2 AVDD VSS tgate

* output plate to the ota output while integrating
Xint_p1 FP OUTP RST_N RST AVDD VSS tgate
Xint_p2 FP OUTP RST_N RST AVDD VSS tgate
Xint_n1 FN OUTN RST_N RST AVDD VSS tgate
Xint_n2 FN OUTN RST_N RST AVDD VSS tgate

* reset: ota shorted, output plates of C_F shorted together, which stores the offset
Xshort_p1 OUTP VGP RST RST_N AVDD VSS tgate
Xshort_p2 OUTP VGP RST RST_N AVDD VSS tgate
Xshort_p3 OUTP VGP RST RST_N AVDD VSS tgate
Xshort_n1 OUTN VGN RST RST_N AVDD VSS tgate
Xshort_n2 OUTN VGN RST RST_N AVDD VSS tgate
Xshort_n3 OUTN VGN RST RST_N AVDD VSS tgate
* The plates meet each other rather than VREF. Each reset would otherwise dump C_F times the gap between
* the output common mode and VREF into VREF, about 17 uA from each integrator, which ran VREF away.
* One tgate and 84 ohm of rsil, about 205 ohm for each side: the resistance in series with C_F keeps the reset
* loop's phase margin with the class-AB ota at fast_hot (one tgate alone, 165 ohm, leaves it below 60 deg), and
* the join's time constant, this resistance times C_F, lets C_F follow the virtual grounds' recovery before the
* reset ends at fast_hot with the largest C_F of the bank. At slow_cold the virtual grounds still ring when the
* reset ends, and C_F keeps that with the sign of the sample before (the residue there; note on the reset join
* and the track-and-hold at slow_cold).
Xref1 FP FJ RST RST_N AVDD VSS tgate
XRJ FJ FN VSS rsil w=2e-6 l=24e-6 b=0 m=1 $ 12 squares of 7 ohm, 84 ohm at the typical sheet

* wire load
XCw_vgp VGP VSS cparasitic C=30f
XCw_vgn VGN VSS cparasitic C=30f
XCw_fp FP VSS cparasitic C=30f
XCw_fn FN VSS cparasitic C=30f
.ends integrator_network

* first step of the reset
* Each C_F is emptied onto its own top plate for the first 3.2 to 4.7 ns of the reset, so its charge does not
* pass through the ota output. The second step stores the offset, and with it whatever the virtual grounds
* still move after the clear opens, which the residue rows see. The virtual ground's common mode is set again
* in every reset, with no charge into VREF. These switches sit outside the
* network, which the stability bench opens in the second step, when they are open.
.subckt integrator_clear AVDD VSS VGP VGN FP FN CLEAR CLEAR_N
Xclear_p FP VGP CLEAR CLEAR_N AVDD VSS tgate
Xclear_n FN VGN CLEAR CLEAR_N AVDD VSS tgate
.ends integrator_clear

.subckt integrator AVDD VSS GP GN OUTP OUTN VREF IB STEER STEER_N RST RST_N CLEAR CLEAR_N
+ T0 T0_N T1 T1_N T2 T2_N
Xnetwork AVDD VSS GP GN VGP VGN OUTP OUTN VREF STEER STEER_N RST RST_N T0 T0_N T1 T1_N T2 T2_N FP FN
+ integrator_network
Xclear AVDD VSS VGP VGN FP FN CLEAR CLEAR_N integrator_clear
Xota AVDD VSS VGN VGP OUTP OUTN VREF IB OUTP OUTN F1 F2 ota
.ends integrator
