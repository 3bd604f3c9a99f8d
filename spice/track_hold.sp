* track_hold: bottom-plate flip-around track-and-hold

* switches and hold capacitors around the ota, kept apart so the stability bench can open the loop
.subckt track_hold_network AVDD VSS INP INN BOTP BOTN OUTP OUTN AZ AZ_N TRK TRK_N FLIP FLIP_N

* hold capacitors, top plate on the ota input side
XCh_p BOTP TOPP cap_cmim w=25.8u l=25.8u m=1
XCh_n BOTN TOPN cap_cmim w=25.8u l=25.8u m=1

* input
Xtrk_p TOPP INP TRK TRK_N AVDD VSS tgate
Xtrk_n TOPN INN TRK TRK_N AVDD VSS tgate

* auto-zero, opened first so the sample is taken on the bottom plates
Xaz_p OUTP BOTP AZ AZ_N AVDD VSS tgate
Xaz_n OUTN BOTN AZ AZ_N AVDD VSS tgate

* flip, two units because it sits in the hold loop
Xflip_p1 TOPP OUTP FLIP FLIP_N AVDD VSS tgate
Xflip_p2 TOPP OUTP FLIP FLIP_N AVDD VSS tgate
Xflip_n1 TOPN OUTN FLIP FLIP_N AVDD VSS tgate
Xflip_n2 TOPN OUTN FLIP FLIP_N AVDD VSS tgate

* wire load
XCw_botp BOTP VSS cparasitic C=20f
XCw_botn BOTN VSS cparasitic C=20f
XCw_topp TOPP VSS cparasitic C=20f
XCw_topn TOPN VSS cparasitic C=20f
.ends track_hold_network

* The flip steps the ota's input by the whole held value, so one input npn takes the whole tail (about 210 uA)
* against a fold source of 140 uA. Unclamped, its fold node fell to 1.0 V and the npn saturated with its base on
* a floating bottom plate, which took up to 30 mV from a sample near the bottom of the range and made the held
* value depend on the time step. A pmos diode from AVDD catches each fold node about 1 V down. The integrators
* keep the plain ota, whose reset residue grew with the clamp.
.subckt fold_clamp AVDD F1 F2
* carries the 70 uA of excess tail at about 1 V of Vsg at slow_cold, and is off with the fold nodes 0.35 to 0.4 V
* under AVDD
Xclamp_1 F1 F1 AVDD AVDD sg13_hv_pmos w=5u l=0.45u ng=1 m=4
Xclamp_2 F2 F2 AVDD AVDD sg13_hv_pmos w=5u l=0.45u ng=1 m=4
.ends fold_clamp

.subckt track_hold AVDD VSS INP INN OUTP OUTN VREF IB AZ AZ_N TRK TRK_N FLIP FLIP_N
Xnetwork AVDD VSS INP INN BOTP BOTN OUTP OUTN AZ AZ_N TRK TRK_N FLIP FLIP_N track_hold_network
Xota AVDD VSS BOTN BOTP OUTP OUTN VREF IB OUTP OUTN F1 F2 ota
Xclamp AVDD F1 F2 fold_clamp
.ends track_hold
