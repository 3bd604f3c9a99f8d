* mux: gain-of-two folded npn multiplexer around mux_core

* The parallel compensation is set by each pair's own R_C inside mux_core.
* Every current here is a copy of VREF / R_REF, so the output common mode is a resistor ratio times VREF.

.subckt mux AVDD VSS AP AN BP BN SEL_A SEL_B OUTP OUTN VREF IB

* core
XCORE AVDD VSS AP AN BP BN FP FN TA TB SA SB mux_core

* input bias
XMIB IB IB VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1 $ diode for the 20 uA from the bias cell
XMOT TAIL_OTA IB VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1 $ 20 uA tail of the reference amplifier

* VREF to current
XMO1 OD FB TAIL_OTA VSS sg13_hv_nmos w=10u l=1u ng=2 m=1 $ large pair, offset sets the current
XMO2 PBIAS VREF TAIL_OTA VSS sg13_hv_nmos w=10u l=1u ng=2 m=1 $ same as XMO1
XMO3 OD OD AVDD AVDD sg13_hv_pmos w=4u l=1u ng=1 m=1 $ mirror load
XMO4 PBIAS OD AVDD AVDD sg13_hv_pmos w=4u l=1u ng=1 m=1 $ same as XMO3
XMREF FB PBIAS AVDD AVDD sg13_hv_pmos w=5u l=1u ng=1 m=1 $ unit source, 40 uA
XRREF FB VSS VSS rppd w=2e-6 l=365e-6 b=0 m=1 $ 47.5 kohm, 1.9 V / 40 uA
XCP PBIAS AVDD cap_cmim w=20e-6 l=20e-6 $ dominant pole of the current loop, about 0.4 pF

* fold sources, 0.89 mA each
XMFP FP PBIAS AVDD AVDD sg13_hv_pmos w=4.45u l=1u ng=1 m=25 $ R_L x I_fold = 2.05 V, so a fully switched pair cannot lift its fold node far above 2.02 V; output CM 1.25 V
XMFN FN PBIAS AVDD AVDD sg13_hv_pmos w=4.45u l=1u ng=1 m=25 $ same as XMFP

* cascodes and their gate bias
XMCP OUTP VCASC FP AVDD sg13_hv_pmos w=20u l=0.5u ng=4 m=16 $ very wide: under overload it runs in triode, and its small drop keeps the fold node and the npn Vce down
XMCN OUTN VCASC FN AVDD sg13_hv_pmos w=20u l=0.5u ng=4 m=16 $ same as XMCP
XMXR XR PBIAS AVDD AVDD sg13_hv_pmos w=5u l=1u ng=1 m=2 $ 80 uA into the fold replica
XRXR XR VSS VSS rppd w=1e-6 l=131e-6 b=0 m=1 $ 34 kohm takes 60 uA, about 2.05 V, fold nodes sit near 2.02 V at every corner
XMRC VCASC VCASC XR AVDD sg13_hv_pmos w=11.7u l=0.5u ng=1 m=1 $ current density of XMCP at idle (20 uA against 0.55 mA), so the fold node lands on XR
XMRS VCASC TS VSS VSS sg13_hv_nmos w=5u l=1u ng=1 m=1 $ 20 uA through the replica

* The cascodes' gates couple to their n-well, which rises with AVDD, so without a load to ground VCASC starts
* near AVDD and the cascodes stay off for most of the ramp. XCV divides that coupling down, and the replica
* diode can still charge it as fast as XR rises.
XCV VCASC VSS cap_cmim w=50e-6 l=50e-6 $ 3.7 pF; in the ramp VCASC follows less than a tenth of AVDD

* loads, gain of two
XRLP OUTP VSS VSS rppd w=4e-6 l=35.1e-6 b=0 m=1 $ 2.29 kohm, gain 2 with compensation
XRLN OUTN VSS VSS rppd w=4e-6 l=35.1e-6 b=0 m=1 $ same as XRLP

* tails, 0.7 mA each, switched
XMTS TS PBIAS AVDD AVDD sg13_hv_pmos w=5u l=1u ng=1 m=4 $ 160 uA into the tail mirror, so the tails' gates charge as fast as the fold sources come up
XMTD TS TS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=4 $ tail mirror diode, 4 units
XMTA TSA TS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=18 $ 18 units, 0.72 mA
XMTB TSB TS VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=18 $ same as XMTA
XMSA TA SEL_A TSA VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=1 $ series switch, about 40 mV drop
XMSB TB SEL_B TSB VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=1 $ same as XMSA

* compensation current, 20 uA into the centre of each R_C, off with its pair
XMIA SELA_N SEL_A AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1 $ select inverter
XMJA SELA_N SEL_A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 $ select inverter
XMIB2 SELB_N SEL_B AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1 $ select inverter
XMJB SELB_N SEL_B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1 $ select inverter
XMCA CA PBIAS AVDD AVDD sg13_hv_pmos w=2.5u l=1u ng=1 m=1 $ half unit, 20 uA; one source a pair, so source mismatch cannot unbalance the sides
XMCB CB PBIAS AVDD AVDD sg13_hv_pmos w=2.5u l=1u ng=1 m=1 $ same as XMCA
XMWA SA SELA_N CA AVDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1 $ switch
XMWB SB SELB_N CB AVDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1 $ switch

* estimated wire loads
XCWP OUTP VSS cparasitic C=40f
XCWN OUTN VSS cparasitic C=40f
XCWV VCASC VSS cparasitic C=20f

.ends mux
