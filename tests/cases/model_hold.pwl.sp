* photomultiplier current of case model_hold, written by tests/cases/pmt_pulse.tcl; do not edit
* decay 12.352 ns, 85% of each pulse in its own period, seed 1
.subckt pmt_model_hold plus minus
ipmt minus plus pwl(
+ 0.0000e+00 0.000000e+00 3.3200e-07 0 3.3225e-07 1.915148e-04 3.3250e-07 3.830295e-04 
+ 3.3275e-07 5.745443e-04 3.3300e-07 7.660590e-04 3.3325e-07 9.575738e-04 3.3350e-07 1.149089e-03 
+ 3.3375e-07 1.340603e-03 3.3400e-07 1.532118e-03 3.3425e-07 1.501420e-03 3.3450e-07 1.471337e-03 
+ 3.3475e-07 1.441857e-03 3.3500e-07 1.412968e-03 3.3525e-07 1.384657e-03 3.3550e-07 1.356913e-03 
+ 3.3575e-07 1.329726e-03 3.3600e-07 1.303083e-03 3.3625e-07 1.276974e-03 3.3650e-07 1.251388e-03 
+ 3.3675e-07 1.226315e-03 3.3700e-07 1.201744e-03 3.3725e-07 1.177666e-03 3.3750e-07 1.154070e-03 
+ 3.3775e-07 1.130946e-03 3.3800e-07 1.108286e-03 3.3825e-07 1.086081e-03 3.3850e-07 1.064319e-03 
+ 3.3875e-07 1.042994e-03 3.3900e-07 1.022097e-03 3.3925e-07 1.001618e-03 3.3950e-07 9.815490e-04 
+ 3.3975e-07 9.618824e-04 3.4000e-07 9.426098e-04 3.4025e-07 9.237234e-04 3.4050e-07 9.052154e-04 
+ 3.4075e-07 8.870782e-04 3.4100e-07 8.693045e-04 3.4125e-07 8.518868e-04 3.4150e-07 8.348182e-04 
+ 3.4175e-07 8.180915e-04 3.4200e-07 8.017000e-04 3.4225e-07 7.856369e-04 3.4250e-07 7.698956e-04 
+ 3.4275e-07 7.544698e-04 3.4300e-07 7.393530e-04 3.4325e-07 7.245391e-04 3.4350e-07 7.100220e-04 
+ 3.4375e-07 6.957958e-04 3.4400e-07 6.818546e-04 3.4425e-07 6.681928e-04 3.4450e-07 6.548046e-04 
+ 3.4475e-07 6.416848e-04 3.4500e-07 6.288278e-04 3.4525e-07 6.162284e-04 3.4550e-07 6.038815e-04 
+ 3.4575e-07 5.917819e-04 3.4600e-07 5.799248e-04 3.4625e-07 5.683053e-04 3.4650e-07 5.569185e-04 
+ 3.4675e-07 5.457599e-04 3.4700e-07 5.348249e-04 3.4725e-07 5.241090e-04 3.4750e-07 5.136078e-04 
+ 3.4775e-07 5.033170e-04 3.4800e-07 4.932324e-04 3.4825e-07 4.833499e-04 3.4850e-07 4.736653e-04 
+ 3.4875e-07 4.641748e-04 3.4900e-07 4.548745e-04 3.4925e-07 4.457605e-04 3.4950e-07 4.368291e-04 
+ 3.4975e-07 4.280766e-04 3.5000e-07 4.194996e-04 3.5025e-07 4.110943e-04 3.5050e-07 4.028575e-04 
+ 3.5075e-07 3.947858e-04 3.5100e-07 3.868757e-04 3.5125e-07 3.791242e-04 3.5150e-07 3.715279e-04 
+ 3.5175e-07 3.640839e-04 3.5200e-07 3.567890e-04 3.5225e-07 3.496402e-04 3.5250e-07 3.426347e-04 
+ 3.5275e-07 3.357696e-04 3.5300e-07 3.290420e-04 3.5325e-07 3.224492e-04 3.5350e-07 3.159886e-04 
+ 3.5375e-07 3.096573e-04 3.5400e-07 3.034529e-04 3.5425e-07 2.973729e-04 3.5450e-07 2.914146e-04 
+ 3.5475e-07 2.855757e-04 3.5500e-07 0.000000e+00 3.5675e-07 0 3.5700e-07 1.622193e-17 
+ 3.5725e-07 7.660590e-05 3.5750e-07 1.532118e-04 3.5775e-07 2.298177e-04 3.5800e-07 3.064236e-04 
+ 3.5825e-07 3.830295e-04 3.5850e-07 4.596354e-04 3.5875e-07 5.362413e-04 3.5900e-07 6.128472e-04 
+ 3.5925e-07 6.005680e-04 3.5950e-07 5.885349e-04 3.5975e-07 5.767428e-04 3.6000e-07 5.651870e-04 
+ 3.6025e-07 5.538627e-04 3.6050e-07 5.427654e-04 3.6075e-07 5.318904e-04 3.6100e-07 5.212333e-04 
+ 3.6125e-07 5.107897e-04 3.6150e-07 5.005553e-04 3.6175e-07 4.905261e-04 3.6200e-07 4.806977e-04 
+ 3.6225e-07 4.710663e-04 3.6250e-07 4.616279e-04 3.6275e-07 4.523786e-04 3.6300e-07 4.433146e-04 
+ 3.6325e-07 4.344322e-04 3.6350e-07 4.257278e-04 3.6375e-07 4.171978e-04 3.6400e-07 4.088387e-04 
+ 3.6425e-07 4.006471e-04 3.6450e-07 3.926196e-04 3.6475e-07 3.847529e-04 3.6500e-07 3.770439e-04 
+ 3.6525e-07 3.694894e-04 3.6550e-07 3.620862e-04 3.6575e-07 3.548313e-04 3.6600e-07 3.477218e-04 
+ 3.6625e-07 3.407547e-04 3.6650e-07 3.339273e-04 3.6675e-07 3.272366e-04 3.6700e-07 3.206800e-04 
+ 3.6725e-07 3.142547e-04 3.6750e-07 3.079582e-04 3.6775e-07 3.017879e-04 3.6800e-07 2.957412e-04 
+ 3.6825e-07 2.898156e-04 3.6850e-07 2.840088e-04 3.6875e-07 2.783183e-04 3.6900e-07 2.727418e-04 
+ 3.6925e-07 2.672771e-04 3.6950e-07 2.619219e-04 3.6975e-07 2.566739e-04 3.7000e-07 2.515311e-04 
+ 3.7025e-07 2.464914e-04 3.7050e-07 2.415526e-04 3.7075e-07 2.367128e-04 3.7100e-07 2.319699e-04 
+ 3.7125e-07 2.273221e-04 3.7150e-07 2.227674e-04 3.7175e-07 2.183040e-04 3.7200e-07 2.139300e-04 
+ 3.7225e-07 2.096436e-04 3.7250e-07 2.054431e-04 3.7275e-07 2.013268e-04 3.7300e-07 1.972930e-04 
+ 3.7325e-07 1.933399e-04 3.7350e-07 1.894661e-04 3.7375e-07 1.856699e-04 3.7400e-07 1.819498e-04 
+ 3.7425e-07 1.783042e-04 3.7450e-07 1.747316e-04 3.7475e-07 1.712307e-04 3.7500e-07 1.677998e-04 
+ 3.7525e-07 1.644377e-04 3.7550e-07 1.611430e-04 3.7575e-07 1.579143e-04 3.7600e-07 1.547503e-04 
+ 3.7625e-07 1.516497e-04 3.7650e-07 1.486112e-04 3.7675e-07 1.456335e-04 3.7700e-07 1.427156e-04 
+ 3.7725e-07 1.398561e-04 3.7750e-07 1.370539e-04 3.7775e-07 1.343078e-04 3.7800e-07 1.316168e-04 
+ 3.7825e-07 1.289797e-04 3.7850e-07 1.263954e-04 3.7875e-07 1.238629e-04 3.7900e-07 1.213812e-04 
+ 3.7925e-07 1.189491e-04 3.7950e-07 1.165658e-04 3.7975e-07 1.142303e-04 3.8000e-07 0.000000e+00 
+ 4.0700e-07 0 4.0725e-07 1.915148e-04 4.0750e-07 3.830295e-04 4.0775e-07 5.745443e-04 
+ 4.0800e-07 7.660590e-04 4.0825e-07 9.575738e-04 4.0850e-07 1.149089e-03 4.0875e-07 1.340603e-03 
+ 4.0900e-07 1.532118e-03 4.0925e-07 1.501420e-03 4.0950e-07 1.471337e-03 4.0975e-07 1.441857e-03 
+ 4.1000e-07 1.412968e-03 4.1025e-07 1.384657e-03 4.1050e-07 1.356913e-03 4.1075e-07 1.329726e-03 
+ 4.1100e-07 1.303083e-03 4.1125e-07 1.276974e-03 4.1150e-07 1.251388e-03 4.1175e-07 1.226315e-03 
+ 4.1200e-07 1.201744e-03 4.1225e-07 1.177666e-03 4.1250e-07 1.154070e-03 4.1275e-07 1.130946e-03 
+ 4.1300e-07 1.108286e-03 4.1325e-07 1.086081e-03 4.1350e-07 1.064319e-03 4.1375e-07 1.042994e-03 
+ 4.1400e-07 1.022097e-03 4.1425e-07 1.001618e-03 4.1450e-07 9.815490e-04 4.1475e-07 9.618824e-04 
+ 4.1500e-07 9.426098e-04 4.1525e-07 9.237234e-04 4.1550e-07 9.052154e-04 4.1575e-07 8.870782e-04 
+ 4.1600e-07 8.693045e-04 4.1625e-07 8.518868e-04 4.1650e-07 8.348182e-04 4.1675e-07 8.180915e-04 
+ 4.1700e-07 8.017000e-04 4.1725e-07 7.856369e-04 4.1750e-07 7.698956e-04 4.1775e-07 7.544698e-04 
+ 4.1800e-07 7.393530e-04 4.1825e-07 7.245391e-04 4.1850e-07 7.100220e-04 4.1875e-07 6.957958e-04 
+ 4.1900e-07 6.818546e-04 4.1925e-07 6.681928e-04 4.1950e-07 6.548046e-04 4.1975e-07 6.416848e-04 
+ 4.2000e-07 6.288278e-04 4.2025e-07 6.162284e-04 4.2050e-07 6.038815e-04 4.2075e-07 5.917819e-04 
+ 4.2100e-07 5.799248e-04 4.2125e-07 5.683053e-04 4.2150e-07 5.569185e-04 4.2175e-07 5.457599e-04 
+ 4.2200e-07 5.348249e-04 4.2225e-07 5.241090e-04 4.2250e-07 5.136078e-04 4.2275e-07 5.033170e-04 
+ 4.2300e-07 4.932324e-04 4.2325e-07 4.833499e-04 4.2350e-07 4.736653e-04 4.2375e-07 4.641748e-04 
+ 4.2400e-07 4.548745e-04 4.2425e-07 4.457605e-04 4.2450e-07 4.368291e-04 4.2475e-07 4.280766e-04 
+ 4.2500e-07 4.194996e-04 4.2525e-07 4.110943e-04 4.2550e-07 4.028575e-04 4.2575e-07 3.947858e-04 
+ 4.2600e-07 3.868757e-04 4.2625e-07 3.791242e-04 4.2650e-07 3.715279e-04 4.2675e-07 3.640839e-04 
+ 4.2700e-07 3.567890e-04 4.2725e-07 3.496402e-04 4.2750e-07 3.426347e-04 4.2775e-07 3.357696e-04 
+ 4.2800e-07 3.290420e-04 4.2825e-07 3.224492e-04 4.2850e-07 3.159886e-04 4.2875e-07 3.096573e-04 
+ 4.2900e-07 3.034529e-04 4.2925e-07 2.973729e-04 4.2950e-07 2.914146e-04 4.2975e-07 2.855757e-04 
+ 4.3000e-07 2.798539e-04 4.3025e-07 0.000000e+00 4.3200e-07 0 4.3225e-07 1.149089e-04 
+ 4.3250e-07 2.298177e-04 4.3275e-07 3.447266e-04 4.3300e-07 4.596354e-04 4.3325e-07 5.745443e-04 
+ 4.3350e-07 6.894531e-04 4.3375e-07 8.043620e-04 4.3400e-07 9.192708e-04 4.3425e-07 9.008520e-04 
+ 4.3450e-07 8.828023e-04 4.3475e-07 8.651142e-04 4.3500e-07 8.477805e-04 4.3525e-07 8.307941e-04 
+ 4.3550e-07 8.141481e-04 4.3575e-07 7.978356e-04 4.3600e-07 7.818499e-04 4.3625e-07 7.661845e-04 
+ 4.3650e-07 7.508330e-04 4.3675e-07 7.357891e-04 4.3700e-07 7.210466e-04 4.3725e-07 7.065995e-04 
+ 4.3750e-07 6.924419e-04 4.3775e-07 6.785679e-04 4.3800e-07 6.649719e-04 4.3825e-07 6.516483e-04 
+ 4.3850e-07 6.385917e-04 4.3875e-07 6.257967e-04 4.3900e-07 6.132580e-04 4.3925e-07 6.009706e-04 
+ 4.3950e-07 5.889294e-04 4.3975e-07 5.771294e-04 4.4000e-07 5.655659e-04 4.4025e-07 5.542340e-04 
+ 4.4050e-07 5.431292e-04 4.4075e-07 5.322469e-04 4.4100e-07 5.215827e-04 4.4125e-07 5.111321e-04 
+ 4.4150e-07 5.008909e-04 4.4175e-07 4.908549e-04 4.4200e-07 4.810200e-04 4.4225e-07 4.713821e-04 
+ 4.4250e-07 4.619374e-04 4.4275e-07 4.526819e-04 4.4300e-07 4.436118e-04 4.4325e-07 4.347234e-04 
+ 4.4350e-07 4.260132e-04 4.4375e-07 4.174775e-04 4.4400e-07 4.091128e-04 4.4425e-07 4.009157e-04 
+ 4.4450e-07 3.928828e-04 4.4475e-07 3.850109e-04 4.4500e-07 3.772967e-04 4.4525e-07 3.697371e-04 
+ 4.4550e-07 3.623289e-04 4.4575e-07 3.550692e-04 4.4600e-07 3.479549e-04 4.4625e-07 3.409832e-04 
+ 4.4650e-07 3.341511e-04 4.4675e-07 3.274560e-04 4.4700e-07 3.208950e-04 4.4725e-07 3.144654e-04 
+ 4.4750e-07 3.081647e-04 4.4775e-07 3.019902e-04 4.4800e-07 2.959394e-04 4.4825e-07 2.900099e-04 
+ 4.4850e-07 2.841992e-04 4.4875e-07 2.785049e-04 4.4900e-07 2.729247e-04 4.4925e-07 2.674563e-04 
+ 4.4950e-07 2.620974e-04 4.4975e-07 2.568460e-04 4.5000e-07 2.516997e-04 4.5025e-07 2.466566e-04 
+ 4.5050e-07 2.417145e-04 4.5075e-07 2.368715e-04 4.5100e-07 2.321254e-04 4.5125e-07 2.274745e-04 
+ 4.5150e-07 2.229167e-04 4.5175e-07 2.184503e-04 4.5200e-07 2.140734e-04 4.5225e-07 2.097841e-04 
+ 4.5250e-07 2.055808e-04 4.5275e-07 2.014618e-04 4.5300e-07 1.974252e-04 4.5325e-07 1.934695e-04 
+ 4.5350e-07 1.895931e-04 4.5375e-07 1.857944e-04 4.5400e-07 1.820718e-04 4.5425e-07 1.784237e-04 
+ 4.5450e-07 1.748488e-04 4.5475e-07 1.713454e-04 4.5500e-07 0.000000e+00 4.8200e-07 0 
+ 4.8225e-07 3.830295e-05 4.8250e-07 7.660590e-05 4.8275e-07 1.149089e-04 4.8300e-07 1.532118e-04 
+ 4.8325e-07 1.915148e-04 4.8350e-07 2.298177e-04 4.8375e-07 2.681207e-04 4.8400e-07 3.064236e-04 
+ 4.8425e-07 3.002840e-04 4.8450e-07 2.942674e-04 4.8475e-07 2.883714e-04 4.8500e-07 2.825935e-04 
+ 4.8525e-07 2.769314e-04 4.8550e-07 2.713827e-04 4.8575e-07 2.659452e-04 4.8600e-07 2.606166e-04 
+ 4.8625e-07 2.553948e-04 4.8650e-07 2.502777e-04 4.8675e-07 2.452630e-04 4.8700e-07 2.403489e-04 
+ 4.8725e-07 2.355332e-04 4.8750e-07 2.308140e-04 4.8775e-07 2.261893e-04 4.8800e-07 2.216573e-04 
+ 4.8825e-07 2.172161e-04 4.8850e-07 2.128639e-04 4.8875e-07 2.085989e-04 4.8900e-07 2.044193e-04 
+ 4.8925e-07 2.003235e-04 4.8950e-07 1.963098e-04 4.8975e-07 1.923765e-04 4.9000e-07 1.885220e-04 
+ 4.9025e-07 1.847447e-04 4.9050e-07 1.810431e-04 4.9075e-07 1.774156e-04 4.9100e-07 1.738609e-04 
+ 4.9125e-07 1.703774e-04 4.9150e-07 1.669636e-04 4.9175e-07 1.636183e-04 4.9200e-07 1.603400e-04 
+ 4.9225e-07 1.571274e-04 4.9250e-07 1.539791e-04 4.9275e-07 1.508940e-04 4.9300e-07 1.478706e-04 
+ 4.9325e-07 1.449078e-04 4.9350e-07 1.420044e-04 4.9375e-07 1.391592e-04 4.9400e-07 1.363709e-04 
+ 4.9425e-07 1.336386e-04 4.9450e-07 1.309609e-04 4.9475e-07 1.283370e-04 4.9500e-07 1.257656e-04 
+ 4.9525e-07 1.232457e-04 4.9550e-07 1.207763e-04 4.9575e-07 1.183564e-04 4.9600e-07 1.159850e-04 
+ 4.9625e-07 1.136611e-04 4.9650e-07 1.113837e-04 4.9675e-07 1.091520e-04 4.9700e-07 1.069650e-04 
+ 4.9725e-07 1.048218e-04 4.9750e-07 1.027216e-04 4.9775e-07 1.006634e-04 4.9800e-07 9.864648e-05 
+ 4.9825e-07 9.666997e-05 4.9850e-07 9.473306e-05 4.9875e-07 9.283496e-05 4.9900e-07 9.097489e-05 
+ 4.9925e-07 8.915209e-05 4.9950e-07 8.736581e-05 4.9975e-07 8.561533e-05 5.0000e-07 8.389991e-05 
+ 5.0025e-07 8.221887e-05 5.0050e-07 8.057151e-05 5.0075e-07 7.895715e-05 5.0100e-07 7.737514e-05 
+ 5.0125e-07 7.582483e-05 5.0150e-07 7.430558e-05 5.0175e-07 7.281677e-05 5.0200e-07 7.135779e-05 
+ 5.0225e-07 6.992805e-05 5.0250e-07 6.852695e-05 5.0275e-07 6.715392e-05 5.0300e-07 6.580841e-05 
+ 5.0325e-07 6.448985e-05 5.0350e-07 6.319771e-05 5.0375e-07 6.193146e-05 5.0400e-07 6.069059e-05 
+ 5.0425e-07 5.947457e-05 5.0450e-07 5.828292e-05 5.0475e-07 5.711515e-05 5.0500e-07 0.000000e+00 
+ 5.0700e-07 0 5.0725e-07 1.532118e-04 5.0750e-07 3.064236e-04 5.0775e-07 4.596354e-04 
+ 5.0800e-07 6.128472e-04 5.0825e-07 7.660590e-04 5.0850e-07 9.192708e-04 5.0875e-07 1.072483e-03 
+ 5.0900e-07 1.225694e-03 5.0925e-07 1.201136e-03 5.0950e-07 1.177070e-03 5.0975e-07 1.153486e-03 
+ 5.1000e-07 1.130374e-03 5.1025e-07 1.107725e-03 5.1050e-07 1.085531e-03 5.1075e-07 1.063781e-03 
+ 5.1100e-07 1.042467e-03 5.1125e-07 1.021579e-03 5.1150e-07 1.001111e-03 5.1175e-07 9.810521e-04 
+ 5.1200e-07 9.613955e-04 5.1225e-07 9.421327e-04 5.1250e-07 9.232558e-04 5.1275e-07 9.047572e-04 
+ 5.1300e-07 8.866292e-04 5.1325e-07 8.688644e-04 5.1350e-07 8.514556e-04 5.1375e-07 8.343956e-04 
+ 5.1400e-07 8.176774e-04 5.1425e-07 8.012942e-04 5.1450e-07 7.852392e-04 5.1475e-07 7.695059e-04 
+ 5.1500e-07 7.540878e-04 5.1525e-07 7.389787e-04 5.1550e-07 7.241723e-04 5.1575e-07 7.096626e-04 
+ 5.1600e-07 6.954436e-04 5.1625e-07 6.815095e-04 5.1650e-07 6.678545e-04 5.1675e-07 6.544732e-04 
+ 5.1700e-07 6.413600e-04 5.1725e-07 6.285095e-04 5.1750e-07 6.159165e-04 5.1775e-07 6.035758e-04 
+ 5.1800e-07 5.914824e-04 5.1825e-07 5.796313e-04 5.1850e-07 5.680176e-04 5.1875e-07 5.566366e-04 
+ 5.1900e-07 5.454837e-04 5.1925e-07 5.345542e-04 5.1950e-07 5.238437e-04 5.1975e-07 5.133478e-04 
+ 5.2000e-07 5.030622e-04 5.2025e-07 4.929827e-04 5.2050e-07 4.831052e-04 5.2075e-07 4.734255e-04 
+ 5.2100e-07 4.639398e-04 5.2125e-07 4.546442e-04 5.2150e-07 4.455348e-04 5.2175e-07 4.366080e-04 
+ 5.2200e-07 4.278599e-04 5.2225e-07 4.192872e-04 5.2250e-07 4.108863e-04 5.2275e-07 4.026536e-04 
+ 5.2300e-07 3.945859e-04 5.2325e-07 3.866799e-04 5.2350e-07 3.789322e-04 5.2375e-07 3.713398e-04 
+ 5.2400e-07 3.638996e-04 5.2425e-07 3.566084e-04 5.2450e-07 3.494633e-04 5.2475e-07 3.424613e-04 
+ 5.2500e-07 3.355997e-04 5.2525e-07 3.288755e-04 5.2550e-07 3.222860e-04 5.2575e-07 3.158286e-04 
+ 5.2600e-07 3.095006e-04 5.2625e-07 3.032993e-04 5.2650e-07 2.972223e-04 5.2675e-07 2.912671e-04 
+ 5.2700e-07 2.854312e-04 5.2725e-07 2.797122e-04 5.2750e-07 2.741078e-04 5.2775e-07 2.686157e-04 
+ 5.2800e-07 2.632336e-04 5.2825e-07 2.579594e-04 5.2850e-07 2.527908e-04 5.2875e-07 2.477259e-04 
+ 5.2900e-07 2.427623e-04 5.2925e-07 2.378983e-04 5.2950e-07 2.331317e-04 5.2975e-07 2.284606e-04 
+ 5.3000e-07 2.238831e-04 5.3025e-07 0.000000e+00 5.3200e-07 0 5.3225e-07 1.532118e-04 
+ 5.3250e-07 3.064236e-04 5.3275e-07 4.596354e-04 5.3300e-07 6.128472e-04 5.3325e-07 7.660590e-04 
+ 5.3350e-07 9.192708e-04 5.3375e-07 1.072483e-03 5.3400e-07 1.225694e-03 5.3425e-07 1.201136e-03 
+ 5.3450e-07 1.177070e-03 5.3475e-07 1.153486e-03 5.3500e-07 1.130374e-03 5.3525e-07 1.107725e-03 
+ 5.3550e-07 1.085531e-03 5.3575e-07 1.063781e-03 5.3600e-07 1.042467e-03 5.3625e-07 1.021579e-03 
+ 5.3650e-07 1.001111e-03 5.3675e-07 9.810521e-04 5.3700e-07 9.613955e-04 5.3725e-07 9.421327e-04 
+ 5.3750e-07 9.232558e-04 5.3775e-07 9.047572e-04 5.3800e-07 8.866292e-04 5.3825e-07 8.688644e-04 
+ 5.3850e-07 8.514556e-04 5.3875e-07 8.343956e-04 5.3900e-07 8.176774e-04 5.3925e-07 8.012942e-04 
+ 5.3950e-07 7.852392e-04 5.3975e-07 7.695059e-04 5.4000e-07 7.540878e-04 5.4025e-07 7.389787e-04 
+ 5.4050e-07 7.241723e-04 5.4075e-07 7.096626e-04 5.4100e-07 6.954436e-04 5.4125e-07 6.815095e-04 
+ 5.4150e-07 6.678545e-04 5.4175e-07 6.544732e-04 5.4200e-07 6.413600e-04 5.4225e-07 6.285095e-04 
+ 5.4250e-07 6.159165e-04 5.4275e-07 6.035758e-04 5.4300e-07 5.914824e-04 5.4325e-07 5.796313e-04 
+ 5.4350e-07 5.680176e-04 5.4375e-07 5.566366e-04 5.4400e-07 5.454837e-04 5.4425e-07 5.345542e-04 
+ 5.4450e-07 5.238437e-04 5.4475e-07 5.133478e-04 5.4500e-07 5.030622e-04 5.4525e-07 4.929827e-04 
+ 5.4550e-07 4.831052e-04 5.4575e-07 4.734255e-04 5.4600e-07 4.639398e-04 5.4625e-07 4.546442e-04 
+ 5.4650e-07 4.455348e-04 5.4675e-07 4.366080e-04 5.4700e-07 4.278599e-04 5.4725e-07 4.192872e-04 
+ 5.4750e-07 4.108863e-04 5.4775e-07 4.026536e-04 5.4800e-07 3.945859e-04 5.4825e-07 3.866799e-04 
+ 5.4850e-07 3.789322e-04 5.4875e-07 3.713398e-04 5.4900e-07 3.638996e-04 5.4925e-07 3.566084e-04 
+ 5.4950e-07 3.494633e-04 5.4975e-07 3.424613e-04 5.5000e-07 3.355997e-04 5.5025e-07 3.288755e-04 
+ 5.5050e-07 3.222860e-04 5.5075e-07 3.158286e-04 5.5100e-07 3.095006e-04 5.5125e-07 3.032993e-04 
+ 5.5150e-07 2.972223e-04 5.5175e-07 2.912671e-04 5.5200e-07 2.854312e-04 5.5225e-07 2.797122e-04 
+ 5.5250e-07 2.741078e-04 5.5275e-07 2.686157e-04 5.5300e-07 2.632336e-04 5.5325e-07 2.579594e-04 
+ 5.5350e-07 2.527908e-04 5.5375e-07 2.477259e-04 5.5400e-07 2.427623e-04 5.5425e-07 2.378983e-04 
+ 5.5450e-07 2.331317e-04 5.5475e-07 2.284606e-04 5.5500e-07 0.000000e+00 5.5700e-07 0 
+ 5.5725e-07 3.830295e-05 5.5750e-07 7.660590e-05 5.5775e-07 1.149089e-04 5.5800e-07 1.532118e-04 
+ 5.5825e-07 1.915148e-04 5.5850e-07 2.298177e-04 5.5875e-07 2.681207e-04 5.5900e-07 3.064236e-04 
+ 5.5925e-07 3.002840e-04 5.5950e-07 2.942674e-04 5.5975e-07 2.883714e-04 5.6000e-07 2.825935e-04 
+ 5.6025e-07 2.769314e-04 5.6050e-07 2.713827e-04 5.6075e-07 2.659452e-04 5.6100e-07 2.606166e-04 
+ 5.6125e-07 2.553948e-04 5.6150e-07 2.502777e-04 5.6175e-07 2.452630e-04 5.6200e-07 2.403489e-04 
+ 5.6225e-07 2.355332e-04 5.6250e-07 2.308140e-04 5.6275e-07 2.261893e-04 5.6300e-07 2.216573e-04 
+ 5.6325e-07 2.172161e-04 5.6350e-07 2.128639e-04 5.6375e-07 2.085989e-04 5.6400e-07 2.044193e-04 
+ 5.6425e-07 2.003235e-04 5.6450e-07 1.963098e-04 5.6475e-07 1.923765e-04 5.6500e-07 1.885220e-04 
+ 5.6525e-07 1.847447e-04 5.6550e-07 1.810431e-04 5.6575e-07 1.774156e-04 5.6600e-07 1.738609e-04 
+ 5.6625e-07 1.703774e-04 5.6650e-07 1.669636e-04 5.6675e-07 1.636183e-04 5.6700e-07 1.603400e-04 
+ 5.6725e-07 1.571274e-04 5.6750e-07 1.539791e-04 5.6775e-07 1.508940e-04 5.6800e-07 1.478706e-04 
+ 5.6825e-07 1.449078e-04 5.6850e-07 1.420044e-04 5.6875e-07 1.391592e-04 5.6900e-07 1.363709e-04 
+ 5.6925e-07 1.336386e-04 5.6950e-07 1.309609e-04 5.6975e-07 1.283370e-04 5.7000e-07 1.257656e-04 
+ 5.7025e-07 1.232457e-04 5.7050e-07 1.207763e-04 5.7075e-07 1.183564e-04 5.7100e-07 1.159850e-04 
+ 5.7125e-07 1.136611e-04 5.7150e-07 1.113837e-04 5.7175e-07 1.091520e-04 5.7200e-07 1.069650e-04 
+ 5.7225e-07 1.048218e-04 5.7250e-07 1.027216e-04 5.7275e-07 1.006634e-04 5.7300e-07 9.864648e-05 
+ 5.7325e-07 9.666997e-05 5.7350e-07 9.473306e-05 5.7375e-07 9.283496e-05 5.7400e-07 9.097489e-05 
+ 5.7425e-07 8.915209e-05 5.7450e-07 8.736581e-05 5.7475e-07 8.561533e-05 5.7500e-07 8.389991e-05 
+ 5.7525e-07 8.221887e-05 5.7550e-07 8.057151e-05 5.7575e-07 7.895715e-05 5.7600e-07 7.737514e-05 
+ 5.7625e-07 7.582483e-05 5.7650e-07 7.430558e-05 5.7675e-07 7.281677e-05 5.7700e-07 7.135779e-05 
+ 5.7725e-07 6.992805e-05 5.7750e-07 6.852695e-05 5.7775e-07 6.715392e-05 5.7800e-07 6.580841e-05 
+ 5.7825e-07 6.448985e-05 5.7850e-07 6.319771e-05 5.7875e-07 6.193146e-05 5.7900e-07 6.069059e-05 
+ 5.7925e-07 5.947457e-05 5.7950e-07 5.828292e-05 5.7975e-07 5.711515e-05 5.8000e-07 0.000000e+00 
+ 5.8200e-07 0 5.8225e-07 7.660590e-05 5.8250e-07 1.532118e-04 5.8275e-07 2.298177e-04 
+ 5.8300e-07 3.064236e-04 5.8325e-07 3.830295e-04 5.8350e-07 4.596354e-04 5.8375e-07 5.362413e-04 
+ 5.8400e-07 6.128472e-04 5.8425e-07 6.005680e-04 5.8450e-07 5.885349e-04 5.8475e-07 5.767428e-04 
+ 5.8500e-07 5.651870e-04 5.8525e-07 5.538627e-04 5.8550e-07 5.427654e-04 5.8575e-07 5.318904e-04 
+ 5.8600e-07 5.212333e-04 5.8625e-07 5.107897e-04 5.8650e-07 5.005553e-04 5.8675e-07 4.905261e-04 
+ 5.8700e-07 4.806977e-04 5.8725e-07 4.710663e-04 5.8750e-07 4.616279e-04 5.8775e-07 4.523786e-04 
+ 5.8800e-07 4.433146e-04 5.8825e-07 4.344322e-04 5.8850e-07 4.257278e-04 5.8875e-07 4.171978e-04 
+ 5.8900e-07 4.088387e-04 5.8925e-07 4.006471e-04 5.8950e-07 3.926196e-04 5.8975e-07 3.847529e-04 
+ 5.9000e-07 3.770439e-04 5.9025e-07 3.694894e-04 5.9050e-07 3.620862e-04 5.9075e-07 3.548313e-04 
+ 5.9100e-07 3.477218e-04 5.9125e-07 3.407547e-04 5.9150e-07 3.339273e-04 5.9175e-07 3.272366e-04 
+ 5.9200e-07 3.206800e-04 5.9225e-07 3.142547e-04 5.9250e-07 3.079582e-04 5.9275e-07 3.017879e-04 
+ 5.9300e-07 2.957412e-04 5.9325e-07 2.898156e-04 5.9350e-07 2.840088e-04 5.9375e-07 2.783183e-04 
+ 5.9400e-07 2.727418e-04 5.9425e-07 2.672771e-04 5.9450e-07 2.619219e-04 5.9475e-07 2.566739e-04 
+ 5.9500e-07 2.515311e-04 5.9525e-07 2.464914e-04 5.9550e-07 2.415526e-04 5.9575e-07 2.367128e-04 
+ 5.9600e-07 2.319699e-04 5.9625e-07 2.273221e-04 5.9650e-07 2.227674e-04 5.9675e-07 2.183040e-04 
+ 5.9700e-07 2.139300e-04 5.9725e-07 2.096436e-04 5.9750e-07 2.054431e-04 5.9775e-07 2.013268e-04 
+ 5.9800e-07 1.972930e-04 5.9825e-07 1.933399e-04 5.9850e-07 1.894661e-04 5.9875e-07 1.856699e-04 
+ 5.9900e-07 1.819498e-04 5.9925e-07 1.783042e-04 5.9950e-07 1.747316e-04 5.9975e-07 1.712307e-04 
+ 6.0000e-07 1.677998e-04 6.0025e-07 1.644377e-04 6.0050e-07 1.611430e-04 6.0075e-07 1.579143e-04 
+ 6.0100e-07 1.547503e-04 6.0125e-07 1.516497e-04 6.0150e-07 1.486112e-04 6.0175e-07 1.456335e-04 
+ 6.0200e-07 1.427156e-04 6.0225e-07 1.398561e-04 6.0250e-07 1.370539e-04 6.0275e-07 1.343078e-04 
+ 6.0300e-07 1.316168e-04 6.0325e-07 1.289797e-04 6.0350e-07 1.263954e-04 6.0375e-07 1.238629e-04 
+ 6.0400e-07 1.213812e-04 6.0425e-07 1.189491e-04 6.0450e-07 1.165658e-04 6.0475e-07 1.142303e-04 
+ 6.0500e-07 0.000000e+00 6.0700e-07 0 6.0725e-07 1.149089e-04 6.0750e-07 2.298177e-04 
+ 6.0775e-07 3.447266e-04 6.0800e-07 4.596354e-04 6.0825e-07 5.745443e-04 6.0850e-07 6.894531e-04 
+ 6.0875e-07 8.043620e-04 6.0900e-07 9.192708e-04 6.0925e-07 9.008520e-04 6.0950e-07 8.828023e-04 
+ 6.0975e-07 8.651142e-04 6.1000e-07 8.477805e-04 6.1025e-07 8.307941e-04 6.1050e-07 8.141481e-04 
+ 6.1075e-07 7.978356e-04 6.1100e-07 7.818499e-04 6.1125e-07 7.661845e-04 6.1150e-07 7.508330e-04 
+ 6.1175e-07 7.357891e-04 6.1200e-07 7.210466e-04 6.1225e-07 7.065995e-04 6.1250e-07 6.924419e-04 
+ 6.1275e-07 6.785679e-04 6.1300e-07 6.649719e-04 6.1325e-07 6.516483e-04 6.1350e-07 6.385917e-04 
+ 6.1375e-07 6.257967e-04 6.1400e-07 6.132580e-04 6.1425e-07 6.009706e-04 6.1450e-07 5.889294e-04 
+ 6.1475e-07 5.771294e-04 6.1500e-07 5.655659e-04 6.1525e-07 5.542340e-04 6.1550e-07 5.431292e-04 
+ 6.1575e-07 5.322469e-04 6.1600e-07 5.215827e-04 6.1625e-07 5.111321e-04 6.1650e-07 5.008909e-04 
+ 6.1675e-07 4.908549e-04 6.1700e-07 4.810200e-04 6.1725e-07 4.713821e-04 6.1750e-07 4.619374e-04 
+ 6.1775e-07 4.526819e-04 6.1800e-07 4.436118e-04 6.1825e-07 4.347234e-04 6.1850e-07 4.260132e-04 
+ 6.1875e-07 4.174775e-04 6.1900e-07 4.091128e-04 6.1925e-07 4.009157e-04 6.1950e-07 3.928828e-04 
+ 6.1975e-07 3.850109e-04 6.2000e-07 3.772967e-04 6.2025e-07 3.697371e-04 6.2050e-07 3.623289e-04 
+ 6.2075e-07 3.550692e-04 6.2100e-07 3.479549e-04 6.2125e-07 3.409832e-04 6.2150e-07 3.341511e-04 
+ 6.2175e-07 3.274560e-04 6.2200e-07 3.208950e-04 6.2225e-07 3.144654e-04 6.2250e-07 3.081647e-04 
+ 6.2275e-07 3.019902e-04 6.2300e-07 2.959394e-04 6.2325e-07 2.900099e-04 6.2350e-07 2.841992e-04 
+ 6.2375e-07 2.785049e-04 6.2400e-07 2.729247e-04 6.2425e-07 2.674563e-04 6.2450e-07 2.620974e-04 
+ 6.2475e-07 2.568460e-04 6.2500e-07 2.516997e-04 6.2525e-07 2.466566e-04 6.2550e-07 2.417145e-04 
+ 6.2575e-07 2.368715e-04 6.2600e-07 2.321254e-04 6.2625e-07 2.274745e-04 6.2650e-07 2.229167e-04 
+ 6.2675e-07 2.184503e-04 6.2700e-07 2.140734e-04 6.2725e-07 2.097841e-04 6.2750e-07 2.055808e-04 
+ 6.2775e-07 2.014618e-04 6.2800e-07 1.974252e-04 6.2825e-07 1.934695e-04 6.2850e-07 1.895931e-04 
+ 6.2875e-07 1.857944e-04 6.2900e-07 1.820718e-04 6.2925e-07 1.784237e-04 6.2950e-07 1.748488e-04 
+ 6.2975e-07 1.713454e-04 6.3000e-07 1.679123e-04 6.3025e-07 0.000000e+00 6.5475e-07 0 
+ 6.5500e-07 0.000000e+00 )
.ends
