* photomultiplier current of case plot_residue, written by tests/cases/pmt_pulse.tcl; do not edit
* decay 12.352 ns, 85% of each pulse in its own period, seed 1
.subckt pmt_plot_residue plus minus
ipmt minus plus pwl(
+ 0.0000e+00 0.000000e+00 3.8175e-07 0 3.8200e-07 4.055483e-17 3.8225e-07 1.915148e-04 
+ 3.8250e-07 3.830295e-04 3.8275e-07 5.745443e-04 3.8300e-07 7.660590e-04 3.8325e-07 9.575738e-04 
+ 3.8350e-07 1.149089e-03 3.8375e-07 1.340603e-03 3.8400e-07 1.532118e-03 3.8425e-07 1.501420e-03 
+ 3.8450e-07 1.471337e-03 3.8475e-07 1.441857e-03 3.8500e-07 1.412968e-03 3.8525e-07 1.384657e-03 
+ 3.8550e-07 1.356913e-03 3.8575e-07 1.329726e-03 3.8600e-07 1.303083e-03 3.8625e-07 1.276974e-03 
+ 3.8650e-07 1.251388e-03 3.8675e-07 1.226315e-03 3.8700e-07 1.201744e-03 3.8725e-07 1.177666e-03 
+ 3.8750e-07 1.154070e-03 3.8775e-07 1.130946e-03 3.8800e-07 1.108286e-03 3.8825e-07 1.086081e-03 
+ 3.8850e-07 1.064319e-03 3.8875e-07 1.042994e-03 3.8900e-07 1.022097e-03 3.8925e-07 1.001618e-03 
+ 3.8950e-07 9.815490e-04 3.8975e-07 9.618824e-04 3.9000e-07 9.426098e-04 3.9025e-07 9.237234e-04 
+ 3.9050e-07 9.052154e-04 3.9075e-07 8.870782e-04 3.9100e-07 8.693045e-04 3.9125e-07 8.518868e-04 
+ 3.9150e-07 8.348182e-04 3.9175e-07 8.180915e-04 3.9200e-07 8.017000e-04 3.9225e-07 7.856369e-04 
+ 3.9250e-07 7.698956e-04 3.9275e-07 7.544698e-04 3.9300e-07 7.393530e-04 3.9325e-07 7.245391e-04 
+ 3.9350e-07 7.100220e-04 3.9375e-07 6.957958e-04 3.9400e-07 6.818546e-04 3.9425e-07 6.681928e-04 
+ 3.9450e-07 6.548046e-04 3.9475e-07 6.416848e-04 3.9500e-07 6.288278e-04 3.9525e-07 6.162284e-04 
+ 3.9550e-07 6.038815e-04 3.9575e-07 5.917819e-04 3.9600e-07 5.799248e-04 3.9625e-07 5.683053e-04 
+ 3.9650e-07 5.569185e-04 3.9675e-07 5.457599e-04 3.9700e-07 5.348249e-04 3.9725e-07 5.241090e-04 
+ 3.9750e-07 5.136078e-04 3.9775e-07 5.033170e-04 3.9800e-07 4.932324e-04 3.9825e-07 4.833499e-04 
+ 3.9850e-07 4.736653e-04 3.9875e-07 4.641748e-04 3.9900e-07 4.548745e-04 3.9925e-07 4.457605e-04 
+ 3.9950e-07 4.368291e-04 3.9975e-07 4.280766e-04 4.0000e-07 4.194996e-04 4.0025e-07 4.110943e-04 
+ 4.0050e-07 4.028575e-04 4.0075e-07 3.947858e-04 4.0100e-07 3.868757e-04 4.0125e-07 3.791242e-04 
+ 4.0150e-07 3.715279e-04 4.0175e-07 3.640839e-04 4.0200e-07 3.567890e-04 4.0225e-07 3.496402e-04 
+ 4.0250e-07 3.426347e-04 4.0275e-07 3.357696e-04 4.0300e-07 3.290420e-04 4.0325e-07 3.224492e-04 
+ 4.0350e-07 3.159886e-04 4.0375e-07 3.096573e-04 4.0400e-07 3.034529e-04 4.0425e-07 2.973729e-04 
+ 4.0450e-07 2.914146e-04 4.0475e-07 2.855757e-04 4.0500e-07 0.000000e+00 6.0700e-07 0 
+ 6.0725e-07 1.915148e-04 6.0750e-07 3.830295e-04 6.0775e-07 5.745443e-04 6.0800e-07 7.660590e-04 
+ 6.0825e-07 9.575738e-04 6.0850e-07 1.149089e-03 6.0875e-07 1.340603e-03 6.0900e-07 1.532118e-03 
+ 6.0925e-07 1.501420e-03 6.0950e-07 1.471337e-03 6.0975e-07 1.441857e-03 6.1000e-07 1.412968e-03 
+ 6.1025e-07 1.384657e-03 6.1050e-07 1.356913e-03 6.1075e-07 1.329726e-03 6.1100e-07 1.303083e-03 
+ 6.1125e-07 1.276974e-03 6.1150e-07 1.251388e-03 6.1175e-07 1.226315e-03 6.1200e-07 1.201744e-03 
+ 6.1225e-07 1.177666e-03 6.1250e-07 1.154070e-03 6.1275e-07 1.130946e-03 6.1300e-07 1.108286e-03 
+ 6.1325e-07 1.086081e-03 6.1350e-07 1.064319e-03 6.1375e-07 1.042994e-03 6.1400e-07 1.022097e-03 
+ 6.1425e-07 1.001618e-03 6.1450e-07 9.815490e-04 6.1475e-07 9.618824e-04 6.1500e-07 9.426098e-04 
+ 6.1525e-07 9.237234e-04 6.1550e-07 9.052154e-04 6.1575e-07 8.870782e-04 6.1600e-07 8.693045e-04 
+ 6.1625e-07 8.518868e-04 6.1650e-07 8.348182e-04 6.1675e-07 8.180915e-04 6.1700e-07 8.017000e-04 
+ 6.1725e-07 7.856369e-04 6.1750e-07 7.698956e-04 6.1775e-07 7.544698e-04 6.1800e-07 7.393530e-04 
+ 6.1825e-07 7.245391e-04 6.1850e-07 7.100220e-04 6.1875e-07 6.957958e-04 6.1900e-07 6.818546e-04 
+ 6.1925e-07 6.681928e-04 6.1950e-07 6.548046e-04 6.1975e-07 6.416848e-04 6.2000e-07 6.288278e-04 
+ 6.2025e-07 6.162284e-04 6.2050e-07 6.038815e-04 6.2075e-07 5.917819e-04 6.2100e-07 5.799248e-04 
+ 6.2125e-07 5.683053e-04 6.2150e-07 5.569185e-04 6.2175e-07 5.457599e-04 6.2200e-07 5.348249e-04 
+ 6.2225e-07 5.241090e-04 6.2250e-07 5.136078e-04 6.2275e-07 5.033170e-04 6.2300e-07 4.932324e-04 
+ 6.2325e-07 4.833499e-04 6.2350e-07 4.736653e-04 6.2375e-07 4.641748e-04 6.2400e-07 4.548745e-04 
+ 6.2425e-07 4.457605e-04 6.2450e-07 4.368291e-04 6.2475e-07 4.280766e-04 6.2500e-07 4.194996e-04 
+ 6.2525e-07 4.110943e-04 6.2550e-07 4.028575e-04 6.2575e-07 3.947858e-04 6.2600e-07 3.868757e-04 
+ 6.2625e-07 3.791242e-04 6.2650e-07 3.715279e-04 6.2675e-07 3.640839e-04 6.2700e-07 3.567890e-04 
+ 6.2725e-07 3.496402e-04 6.2750e-07 3.426347e-04 6.2775e-07 3.357696e-04 6.2800e-07 3.290420e-04 
+ 6.2825e-07 3.224492e-04 6.2850e-07 3.159886e-04 6.2875e-07 3.096573e-04 6.2900e-07 3.034529e-04 
+ 6.2925e-07 2.973729e-04 6.2950e-07 2.914146e-04 6.2975e-07 2.855757e-04 6.3000e-07 2.798539e-04 
+ 6.3025e-07 0.000000e+00 8.5475e-07 0 8.5500e-07 0.000000e+00 )
.ends
