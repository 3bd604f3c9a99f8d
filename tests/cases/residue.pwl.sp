* photomultiplier current of case residue, written by tests/cases/pmt_pulse.tcl; do not edit
* decay 12.352 ns, 85% of each pulse in its own period, seed 1
.subckt pmt_residue plus minus
ipmt minus plus pwl(
+ 0.0000e+00 0.000000e+00 1.3175e-07 0 1.3200e-07 2.027741e-17 1.3225e-07 1.915148e-04 
+ 1.3250e-07 3.830295e-04 1.3275e-07 5.745443e-04 1.3300e-07 7.660590e-04 1.3325e-07 9.575738e-04 
+ 1.3350e-07 1.149089e-03 1.3375e-07 1.340603e-03 1.3400e-07 1.532118e-03 1.3425e-07 1.501420e-03 
+ 1.3450e-07 1.471337e-03 1.3475e-07 1.441857e-03 1.3500e-07 1.412968e-03 1.3525e-07 1.384657e-03 
+ 1.3550e-07 1.356913e-03 1.3575e-07 1.329726e-03 1.3600e-07 1.303083e-03 1.3625e-07 1.276974e-03 
+ 1.3650e-07 1.251388e-03 1.3675e-07 1.226315e-03 1.3700e-07 1.201744e-03 1.3725e-07 1.177666e-03 
+ 1.3750e-07 1.154070e-03 1.3775e-07 1.130946e-03 1.3800e-07 1.108286e-03 1.3825e-07 1.086081e-03 
+ 1.3850e-07 1.064319e-03 1.3875e-07 1.042994e-03 1.3900e-07 1.022097e-03 1.3925e-07 1.001618e-03 
+ 1.3950e-07 9.815490e-04 1.3975e-07 9.618824e-04 1.4000e-07 9.426098e-04 1.4025e-07 9.237234e-04 
+ 1.4050e-07 9.052154e-04 1.4075e-07 8.870782e-04 1.4100e-07 8.693045e-04 1.4125e-07 8.518868e-04 
+ 1.4150e-07 8.348182e-04 1.4175e-07 8.180915e-04 1.4200e-07 8.017000e-04 1.4225e-07 7.856369e-04 
+ 1.4250e-07 7.698956e-04 1.4275e-07 7.544698e-04 1.4300e-07 7.393530e-04 1.4325e-07 7.245391e-04 
+ 1.4350e-07 7.100220e-04 1.4375e-07 6.957958e-04 1.4400e-07 6.818546e-04 1.4425e-07 6.681928e-04 
+ 1.4450e-07 6.548046e-04 1.4475e-07 6.416848e-04 1.4500e-07 6.288278e-04 1.4525e-07 6.162284e-04 
+ 1.4550e-07 6.038815e-04 1.4575e-07 5.917819e-04 1.4600e-07 5.799248e-04 1.4625e-07 5.683053e-04 
+ 1.4650e-07 5.569185e-04 1.4675e-07 5.457599e-04 1.4700e-07 5.348249e-04 1.4725e-07 5.241090e-04 
+ 1.4750e-07 5.136078e-04 1.4775e-07 5.033170e-04 1.4800e-07 4.932324e-04 1.4825e-07 4.833499e-04 
+ 1.4850e-07 4.736653e-04 1.4875e-07 4.641748e-04 1.4900e-07 4.548745e-04 1.4925e-07 4.457605e-04 
+ 1.4950e-07 4.368291e-04 1.4975e-07 4.280766e-04 1.5000e-07 4.194996e-04 1.5025e-07 4.110943e-04 
+ 1.5050e-07 4.028575e-04 1.5075e-07 3.947858e-04 1.5100e-07 3.868757e-04 1.5125e-07 3.791242e-04 
+ 1.5150e-07 3.715279e-04 1.5175e-07 3.640839e-04 1.5200e-07 3.567890e-04 1.5225e-07 3.496402e-04 
+ 1.5250e-07 3.426347e-04 1.5275e-07 3.357696e-04 1.5300e-07 3.290420e-04 1.5325e-07 3.224492e-04 
+ 1.5350e-07 3.159886e-04 1.5375e-07 3.096573e-04 1.5400e-07 3.034529e-04 1.5425e-07 2.973729e-04 
+ 1.5450e-07 2.914146e-04 1.5475e-07 2.855757e-04 1.5500e-07 0.000000e+00 2.5675e-07 0 
+ 2.5700e-07 4.055483e-17 2.5725e-07 1.915148e-04 2.5750e-07 3.830295e-04 2.5775e-07 5.745443e-04 
+ 2.5800e-07 7.660590e-04 2.5825e-07 9.575738e-04 2.5850e-07 1.149089e-03 2.5875e-07 1.340603e-03 
+ 2.5900e-07 1.532118e-03 2.5925e-07 1.501420e-03 2.5950e-07 1.471337e-03 2.5975e-07 1.441857e-03 
+ 2.6000e-07 1.412968e-03 2.6025e-07 1.384657e-03 2.6050e-07 1.356913e-03 2.6075e-07 1.329726e-03 
+ 2.6100e-07 1.303083e-03 2.6125e-07 1.276974e-03 2.6150e-07 1.251388e-03 2.6175e-07 1.226315e-03 
+ 2.6200e-07 1.201744e-03 2.6225e-07 1.177666e-03 2.6250e-07 1.154070e-03 2.6275e-07 1.130946e-03 
+ 2.6300e-07 1.108286e-03 2.6325e-07 1.086081e-03 2.6350e-07 1.064319e-03 2.6375e-07 1.042994e-03 
+ 2.6400e-07 1.022097e-03 2.6425e-07 1.001618e-03 2.6450e-07 9.815490e-04 2.6475e-07 9.618824e-04 
+ 2.6500e-07 9.426098e-04 2.6525e-07 9.237234e-04 2.6550e-07 9.052154e-04 2.6575e-07 8.870782e-04 
+ 2.6600e-07 8.693045e-04 2.6625e-07 8.518868e-04 2.6650e-07 8.348182e-04 2.6675e-07 8.180915e-04 
+ 2.6700e-07 8.017000e-04 2.6725e-07 7.856369e-04 2.6750e-07 7.698956e-04 2.6775e-07 7.544698e-04 
+ 2.6800e-07 7.393530e-04 2.6825e-07 7.245391e-04 2.6850e-07 7.100220e-04 2.6875e-07 6.957958e-04 
+ 2.6900e-07 6.818546e-04 2.6925e-07 6.681928e-04 2.6950e-07 6.548046e-04 2.6975e-07 6.416848e-04 
+ 2.7000e-07 6.288278e-04 2.7025e-07 6.162284e-04 2.7050e-07 6.038815e-04 2.7075e-07 5.917819e-04 
+ 2.7100e-07 5.799248e-04 2.7125e-07 5.683053e-04 2.7150e-07 5.569185e-04 2.7175e-07 5.457599e-04 
+ 2.7200e-07 5.348249e-04 2.7225e-07 5.241090e-04 2.7250e-07 5.136078e-04 2.7275e-07 5.033170e-04 
+ 2.7300e-07 4.932324e-04 2.7325e-07 4.833499e-04 2.7350e-07 4.736653e-04 2.7375e-07 4.641748e-04 
+ 2.7400e-07 4.548745e-04 2.7425e-07 4.457605e-04 2.7450e-07 4.368291e-04 2.7475e-07 4.280766e-04 
+ 2.7500e-07 4.194996e-04 2.7525e-07 4.110943e-04 2.7550e-07 4.028575e-04 2.7575e-07 3.947858e-04 
+ 2.7600e-07 3.868757e-04 2.7625e-07 3.791242e-04 2.7650e-07 3.715279e-04 2.7675e-07 3.640839e-04 
+ 2.7700e-07 3.567890e-04 2.7725e-07 3.496402e-04 2.7750e-07 3.426347e-04 2.7775e-07 3.357696e-04 
+ 2.7800e-07 3.290420e-04 2.7825e-07 3.224492e-04 2.7850e-07 3.159886e-04 2.7875e-07 3.096573e-04 
+ 2.7900e-07 3.034529e-04 2.7925e-07 2.973729e-04 2.7950e-07 2.914146e-04 2.7975e-07 2.855757e-04 
+ 2.8000e-07 0.000000e+00 4.0475e-07 0 4.0500e-07 0.000000e+00 )
.ends
