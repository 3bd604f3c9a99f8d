* photomultiplier current of case stress, written by tests/cases/pmt_pulse.tcl; do not edit
* decay 12.352 ns, 85% of each pulse in its own period, seed 1
.subckt pmt_stress plus minus
ipmt minus plus pwl(
+ 0.0000e+00 0.000000e+00 6.3200e-07 0 6.3225e-07 1.915148e-04 6.3250e-07 3.830295e-04 
+ 6.3275e-07 5.745443e-04 6.3300e-07 7.660590e-04 6.3325e-07 9.575738e-04 6.3350e-07 1.149089e-03 
+ 6.3375e-07 1.340603e-03 6.3400e-07 1.532118e-03 6.3425e-07 1.501420e-03 6.3450e-07 1.471337e-03 
+ 6.3475e-07 1.441857e-03 6.3500e-07 1.412968e-03 6.3525e-07 1.384657e-03 6.3550e-07 1.356913e-03 
+ 6.3575e-07 1.329726e-03 6.3600e-07 1.303083e-03 6.3625e-07 1.276974e-03 6.3650e-07 1.251388e-03 
+ 6.3675e-07 1.226315e-03 6.3700e-07 1.201744e-03 6.3725e-07 1.177666e-03 6.3750e-07 1.154070e-03 
+ 6.3775e-07 1.130946e-03 6.3800e-07 1.108286e-03 6.3825e-07 1.086081e-03 6.3850e-07 1.064319e-03 
+ 6.3875e-07 1.042994e-03 6.3900e-07 1.022097e-03 6.3925e-07 1.001618e-03 6.3950e-07 9.815490e-04 
+ 6.3975e-07 9.618824e-04 6.4000e-07 9.426098e-04 6.4025e-07 9.237234e-04 6.4050e-07 9.052154e-04 
+ 6.4075e-07 8.870782e-04 6.4100e-07 8.693045e-04 6.4125e-07 8.518868e-04 6.4150e-07 8.348182e-04 
+ 6.4175e-07 8.180915e-04 6.4200e-07 8.017000e-04 6.4225e-07 7.856369e-04 6.4250e-07 7.698956e-04 
+ 6.4275e-07 7.544698e-04 6.4300e-07 7.393530e-04 6.4325e-07 7.245391e-04 6.4350e-07 7.100220e-04 
+ 6.4375e-07 6.957958e-04 6.4400e-07 6.818546e-04 6.4425e-07 6.681928e-04 6.4450e-07 6.548046e-04 
+ 6.4475e-07 6.416848e-04 6.4500e-07 6.288278e-04 6.4525e-07 6.162284e-04 6.4550e-07 6.038815e-04 
+ 6.4575e-07 5.917819e-04 6.4600e-07 5.799248e-04 6.4625e-07 5.683053e-04 6.4650e-07 5.569185e-04 
+ 6.4675e-07 5.457599e-04 6.4700e-07 5.348249e-04 6.4725e-07 5.241090e-04 6.4750e-07 5.136078e-04 
+ 6.4775e-07 5.033170e-04 6.4800e-07 4.932324e-04 6.4825e-07 4.833499e-04 6.4850e-07 4.736653e-04 
+ 6.4875e-07 4.641748e-04 6.4900e-07 4.548745e-04 6.4925e-07 4.457605e-04 6.4950e-07 4.368291e-04 
+ 6.4975e-07 4.280766e-04 6.5000e-07 4.194996e-04 6.5025e-07 4.110943e-04 6.5050e-07 4.028575e-04 
+ 6.5075e-07 3.947858e-04 6.5100e-07 3.868757e-04 6.5125e-07 3.791242e-04 6.5150e-07 3.715279e-04 
+ 6.5175e-07 3.640839e-04 6.5200e-07 3.567890e-04 6.5225e-07 3.496402e-04 6.5250e-07 3.426347e-04 
+ 6.5275e-07 3.357696e-04 6.5300e-07 3.290420e-04 6.5325e-07 3.224492e-04 6.5350e-07 3.159886e-04 
+ 6.5375e-07 3.096573e-04 6.5400e-07 3.034529e-04 6.5425e-07 2.973729e-04 6.5450e-07 2.914146e-04 
+ 6.5475e-07 2.855757e-04 6.5500e-07 2.798539e-04 6.5525e-07 2.742466e-04 6.5550e-07 2.687517e-04 
+ 6.5575e-07 2.633669e-04 6.5600e-07 2.580900e-04 6.5625e-07 2.529189e-04 6.5650e-07 2.478513e-04 
+ 6.5675e-07 2.428853e-04 6.5700e-07 2.380188e-04 6.5725e-07 2.332498e-04 6.5750e-07 2.285763e-04 
+ 6.5775e-07 2.239965e-04 6.5800e-07 2.195084e-04 6.5825e-07 2.151103e-04 6.5850e-07 2.108003e-04 
+ 6.5875e-07 2.065766e-04 6.5900e-07 2.024376e-04 6.5925e-07 1.983815e-04 6.5950e-07 1.944066e-04 
+ 6.5975e-07 1.905114e-04 6.6000e-07 1.866943e-04 6.6025e-07 1.829536e-04 6.6050e-07 1.792879e-04 
+ 6.6075e-07 1.756957e-04 6.6100e-07 1.721754e-04 6.6125e-07 1.687256e-04 6.6150e-07 1.653450e-04 
+ 6.6175e-07 1.620321e-04 6.6200e-07 1.587856e-04 6.6225e-07 1.556041e-04 6.6250e-07 1.524863e-04 
+ 6.6275e-07 1.494311e-04 6.6300e-07 1.464370e-04 6.6325e-07 1.435030e-04 6.6350e-07 1.406277e-04 
+ 6.6375e-07 1.378101e-04 6.6400e-07 1.350489e-04 6.6425e-07 1.323430e-04 6.6450e-07 1.296913e-04 
+ 6.6475e-07 1.270928e-04 6.6500e-07 1.245463e-04 6.6525e-07 1.220509e-04 6.6550e-07 1.196054e-04 
+ 6.6575e-07 1.172090e-04 6.6600e-07 1.148605e-04 6.6625e-07 1.125591e-04 6.6650e-07 1.103039e-04 
+ 6.6675e-07 1.080938e-04 6.6700e-07 1.059280e-04 6.6725e-07 1.038056e-04 6.6750e-07 1.017257e-04 
+ 6.6775e-07 9.968751e-05 6.6800e-07 9.769014e-05 6.6825e-07 9.573279e-05 6.6850e-07 9.381466e-05 
+ 6.6875e-07 9.193496e-05 6.6900e-07 9.009292e-05 6.6925e-07 8.828779e-05 6.6950e-07 8.651883e-05 
+ 6.6975e-07 8.478532e-05 6.7000e-07 8.308653e-05 6.7025e-07 8.142179e-05 6.7050e-07 7.979039e-05 
+ 6.7075e-07 7.819169e-05 6.7100e-07 7.662502e-05 6.7125e-07 7.508974e-05 6.7150e-07 7.358522e-05 
+ 6.7175e-07 7.211084e-05 6.7200e-07 7.066601e-05 6.7225e-07 6.925012e-05 6.7250e-07 6.786260e-05 
+ 6.7275e-07 6.650289e-05 6.7300e-07 6.517042e-05 6.7325e-07 6.386464e-05 6.7350e-07 6.258503e-05 
+ 6.7375e-07 6.133106e-05 6.7400e-07 6.010221e-05 6.7425e-07 5.889799e-05 6.7450e-07 5.771789e-05 
+ 6.7475e-07 5.656144e-05 6.7500e-07 5.542815e-05 6.7525e-07 5.431758e-05 6.7550e-07 5.322926e-05 
+ 6.7575e-07 5.216274e-05 6.7600e-07 5.111759e-05 6.7625e-07 5.009338e-05 6.7650e-07 4.908970e-05 
+ 6.7675e-07 4.810612e-05 6.7700e-07 4.714225e-05 6.7725e-07 4.619770e-05 6.7750e-07 4.527206e-05 
+ 6.7775e-07 4.436498e-05 6.7800e-07 4.347607e-05 6.7825e-07 4.260497e-05 6.7850e-07 4.175132e-05 
+ 6.7875e-07 4.091478e-05 6.7900e-07 4.009500e-05 6.7925e-07 3.929165e-05 6.7950e-07 3.850439e-05 
+ 6.7975e-07 3.773290e-05 6.8000e-07 0.000000e+00 7.0700e-07 0 7.0725e-07 3.830295e-04 
+ 7.0750e-07 7.660590e-04 7.0775e-07 1.149089e-03 7.0800e-07 1.532118e-03 7.0825e-07 1.915148e-03 
+ 7.0850e-07 2.298177e-03 7.0875e-07 2.681207e-03 7.0900e-07 3.064236e-03 7.0925e-07 3.002840e-03 
+ 7.0950e-07 2.942674e-03 7.0975e-07 2.883714e-03 7.1000e-07 2.825935e-03 7.1025e-07 2.769314e-03 
+ 7.1050e-07 2.713827e-03 7.1075e-07 2.659452e-03 7.1100e-07 2.606166e-03 7.1125e-07 2.553948e-03 
+ 7.1150e-07 2.502777e-03 7.1175e-07 2.452630e-03 7.1200e-07 2.403489e-03 7.1225e-07 2.355332e-03 
+ 7.1250e-07 2.308140e-03 7.1275e-07 2.261893e-03 7.1300e-07 2.216573e-03 7.1325e-07 2.172161e-03 
+ 7.1350e-07 2.128639e-03 7.1375e-07 2.085989e-03 7.1400e-07 2.044193e-03 7.1425e-07 2.003235e-03 
+ 7.1450e-07 1.963098e-03 7.1475e-07 1.923765e-03 7.1500e-07 1.885220e-03 7.1525e-07 1.847447e-03 
+ 7.1550e-07 1.810431e-03 7.1575e-07 1.774156e-03 7.1600e-07 1.738609e-03 7.1625e-07 1.703774e-03 
+ 7.1650e-07 1.669636e-03 7.1675e-07 1.636183e-03 7.1700e-07 1.603400e-03 7.1725e-07 1.571274e-03 
+ 7.1750e-07 1.539791e-03 7.1775e-07 1.508940e-03 7.1800e-07 1.478706e-03 7.1825e-07 1.449078e-03 
+ 7.1850e-07 1.420044e-03 7.1875e-07 1.391592e-03 7.1900e-07 1.363709e-03 7.1925e-07 1.336386e-03 
+ 7.1950e-07 1.309609e-03 7.1975e-07 1.283370e-03 7.2000e-07 1.257656e-03 7.2025e-07 1.232457e-03 
+ 7.2050e-07 1.207763e-03 7.2075e-07 1.183564e-03 7.2100e-07 1.159850e-03 7.2125e-07 1.136611e-03 
+ 7.2150e-07 1.113837e-03 7.2175e-07 1.091520e-03 7.2200e-07 1.069650e-03 7.2225e-07 1.048218e-03 
+ 7.2250e-07 1.027216e-03 7.2275e-07 1.006634e-03 7.2300e-07 9.864648e-04 7.2325e-07 9.666997e-04 
+ 7.2350e-07 9.473306e-04 7.2375e-07 9.283496e-04 7.2400e-07 9.097489e-04 7.2425e-07 8.915209e-04 
+ 7.2450e-07 8.736581e-04 7.2475e-07 8.561533e-04 7.2500e-07 8.389991e-04 7.2525e-07 8.221887e-04 
+ 7.2550e-07 8.057151e-04 7.2575e-07 7.895715e-04 7.2600e-07 7.737514e-04 7.2625e-07 7.582483e-04 
+ 7.2650e-07 7.430558e-04 7.2675e-07 7.281677e-04 7.2700e-07 7.135779e-04 7.2725e-07 6.992805e-04 
+ 7.2750e-07 6.852695e-04 7.2775e-07 6.715392e-04 7.2800e-07 6.580841e-04 7.2825e-07 6.448985e-04 
+ 7.2850e-07 6.319771e-04 7.2875e-07 6.193146e-04 7.2900e-07 6.069059e-04 7.2925e-07 5.947457e-04 
+ 7.2950e-07 5.828292e-04 7.2975e-07 5.711515e-04 7.3000e-07 5.597077e-04 7.3025e-07 5.484932e-04 
+ 7.3050e-07 5.375035e-04 7.3075e-07 5.267339e-04 7.3100e-07 5.161801e-04 7.3125e-07 5.058377e-04 
+ 7.3150e-07 4.957026e-04 7.3175e-07 4.857706e-04 7.3200e-07 4.760375e-04 7.3225e-07 4.664995e-04 
+ 7.3250e-07 4.571526e-04 7.3275e-07 4.479929e-04 7.3300e-07 4.390168e-04 7.3325e-07 4.302205e-04 
+ 7.3350e-07 4.216005e-04 7.3375e-07 4.131532e-04 7.3400e-07 4.048751e-04 7.3425e-07 3.967629e-04 
+ 7.3450e-07 3.888133e-04 7.3475e-07 3.810229e-04 7.3500e-07 3.733886e-04 7.3525e-07 3.659073e-04 
+ 7.3550e-07 3.585759e-04 7.3575e-07 3.513913e-04 7.3600e-07 3.443507e-04 7.3625e-07 3.374512e-04 
+ 7.3650e-07 3.306900e-04 7.3675e-07 3.240642e-04 7.3700e-07 3.175711e-04 7.3725e-07 3.112082e-04 
+ 7.3750e-07 3.049727e-04 7.3775e-07 2.988622e-04 7.3800e-07 2.928741e-04 7.3825e-07 2.870060e-04 
+ 7.3850e-07 2.812554e-04 7.3875e-07 2.756201e-04 7.3900e-07 2.700977e-04 7.3925e-07 2.646859e-04 
+ 7.3950e-07 2.593826e-04 7.3975e-07 2.541855e-04 7.4000e-07 2.490926e-04 7.4025e-07 2.441017e-04 
+ 7.4050e-07 2.392108e-04 7.4075e-07 2.344179e-04 7.4100e-07 2.297211e-04 7.4125e-07 2.251183e-04 
+ 7.4150e-07 2.206078e-04 7.4175e-07 2.161876e-04 7.4200e-07 2.118560e-04 7.4225e-07 2.076112e-04 
+ 7.4250e-07 2.034514e-04 7.4275e-07 1.993750e-04 7.4300e-07 1.953803e-04 7.4325e-07 1.914656e-04 
+ 7.4350e-07 1.876293e-04 7.4375e-07 1.838699e-04 7.4400e-07 1.801858e-04 7.4425e-07 1.765756e-04 
+ 7.4450e-07 1.730377e-04 7.4475e-07 1.695706e-04 7.4500e-07 1.661731e-04 7.4525e-07 1.628436e-04 
+ 7.4550e-07 1.595808e-04 7.4575e-07 1.563834e-04 7.4600e-07 1.532500e-04 7.4625e-07 1.501795e-04 
+ 7.4650e-07 1.471704e-04 7.4675e-07 1.442217e-04 7.4700e-07 1.413320e-04 7.4725e-07 1.385002e-04 
+ 7.4750e-07 1.357252e-04 7.4775e-07 1.330058e-04 7.4800e-07 1.303408e-04 7.4825e-07 1.277293e-04 
+ 7.4850e-07 1.251701e-04 7.4875e-07 1.226621e-04 7.4900e-07 1.202044e-04 7.4925e-07 1.177960e-04 
+ 7.4950e-07 1.154358e-04 7.4975e-07 1.131229e-04 7.5000e-07 1.108563e-04 7.5025e-07 1.086352e-04 
+ 7.5050e-07 1.064585e-04 7.5075e-07 1.043255e-04 7.5100e-07 1.022352e-04 7.5125e-07 1.001868e-04 
+ 7.5150e-07 9.817939e-05 7.5175e-07 9.621224e-05 7.5200e-07 9.428450e-05 7.5225e-07 9.239539e-05 
+ 7.5250e-07 9.054413e-05 7.5275e-07 8.872996e-05 7.5300e-07 8.695214e-05 7.5325e-07 8.520994e-05 
+ 7.5350e-07 8.350265e-05 7.5375e-07 8.182956e-05 7.5400e-07 8.019000e-05 7.5425e-07 7.858329e-05 
+ 7.5450e-07 7.700877e-05 7.5475e-07 7.546580e-05 7.5500e-07 0.000000e+00 7.8175e-07 0 
+ 7.8200e-07 1.622193e-16 7.8225e-07 3.830295e-04 7.8250e-07 7.660590e-04 7.8275e-07 1.149089e-03 
+ 7.8300e-07 1.532118e-03 7.8325e-07 1.915148e-03 7.8350e-07 2.298177e-03 7.8375e-07 2.681207e-03 
+ 7.8400e-07 3.064236e-03 7.8425e-07 3.002840e-03 7.8450e-07 2.942674e-03 7.8475e-07 2.883714e-03 
+ 7.8500e-07 2.825935e-03 7.8525e-07 2.769314e-03 7.8550e-07 2.713827e-03 7.8575e-07 2.659452e-03 
+ 7.8600e-07 2.606166e-03 7.8625e-07 2.553948e-03 7.8650e-07 2.502777e-03 7.8675e-07 2.452630e-03 
+ 7.8700e-07 2.403489e-03 7.8725e-07 2.355332e-03 7.8750e-07 2.308140e-03 7.8775e-07 2.261893e-03 
+ 7.8800e-07 2.216573e-03 7.8825e-07 2.172161e-03 7.8850e-07 2.128639e-03 7.8875e-07 2.085989e-03 
+ 7.8900e-07 2.044193e-03 7.8925e-07 2.003235e-03 7.8950e-07 1.963098e-03 7.8975e-07 1.923765e-03 
+ 7.9000e-07 1.885220e-03 7.9025e-07 1.847447e-03 7.9050e-07 1.810431e-03 7.9075e-07 1.774156e-03 
+ 7.9100e-07 1.738609e-03 7.9125e-07 1.703774e-03 7.9150e-07 1.669636e-03 7.9175e-07 1.636183e-03 
+ 7.9200e-07 1.603400e-03 7.9225e-07 1.571274e-03 7.9250e-07 1.539791e-03 7.9275e-07 1.508940e-03 
+ 7.9300e-07 1.478706e-03 7.9325e-07 1.449078e-03 7.9350e-07 1.420044e-03 7.9375e-07 1.391592e-03 
+ 7.9400e-07 1.363709e-03 7.9425e-07 1.336386e-03 7.9450e-07 1.309609e-03 7.9475e-07 1.283370e-03 
+ 7.9500e-07 1.257656e-03 7.9525e-07 1.232457e-03 7.9550e-07 1.207763e-03 7.9575e-07 1.183564e-03 
+ 7.9600e-07 1.159850e-03 7.9625e-07 1.136611e-03 7.9650e-07 1.113837e-03 7.9675e-07 1.091520e-03 
+ 7.9700e-07 1.069650e-03 7.9725e-07 1.048218e-03 7.9750e-07 1.027216e-03 7.9775e-07 1.006634e-03 
+ 7.9800e-07 9.864648e-04 7.9825e-07 9.666997e-04 7.9850e-07 9.473306e-04 7.9875e-07 9.283496e-04 
+ 7.9900e-07 9.097489e-04 7.9925e-07 8.915209e-04 7.9950e-07 8.736581e-04 7.9975e-07 8.561533e-04 
+ 8.0000e-07 8.389991e-04 8.0025e-07 8.221887e-04 8.0050e-07 8.057151e-04 8.0075e-07 7.895715e-04 
+ 8.0100e-07 7.737514e-04 8.0125e-07 7.582483e-04 8.0150e-07 7.430558e-04 8.0175e-07 7.281677e-04 
+ 8.0200e-07 7.135779e-04 8.0225e-07 6.992805e-04 8.0250e-07 6.852695e-04 8.0275e-07 6.715392e-04 
+ 8.0300e-07 6.580841e-04 8.0325e-07 6.448985e-04 8.0350e-07 6.319771e-04 8.0375e-07 6.193146e-04 
+ 8.0400e-07 6.069059e-04 8.0425e-07 5.947457e-04 8.0450e-07 5.828292e-04 8.0475e-07 5.711515e-04 
+ 8.0500e-07 5.597077e-04 8.0525e-07 5.484932e-04 8.0550e-07 5.375035e-04 8.0575e-07 5.267339e-04 
+ 8.0600e-07 5.161801e-04 8.0625e-07 5.058377e-04 8.0650e-07 4.957026e-04 8.0675e-07 4.857706e-04 
+ 8.0700e-07 4.760375e-04 8.0725e-07 6.580143e-04 8.0750e-07 8.401821e-04 8.0775e-07 1.022537e-03 
+ 8.0800e-07 1.205076e-03 8.0825e-07 1.387794e-03 8.0850e-07 1.570689e-03 8.0875e-07 1.753756e-03 
+ 8.0900e-07 1.936993e-03 8.0925e-07 1.898183e-03 8.0950e-07 1.860150e-03 8.0975e-07 1.822880e-03 
+ 8.1000e-07 1.786356e-03 8.1025e-07 1.750564e-03 8.1050e-07 1.715489e-03 8.1075e-07 1.681117e-03 
+ 8.1100e-07 1.647434e-03 8.1125e-07 1.614425e-03 8.1150e-07 1.582078e-03 8.1175e-07 1.550379e-03 
+ 8.1200e-07 1.519315e-03 8.1225e-07 1.488874e-03 8.1250e-07 1.459042e-03 8.1275e-07 1.429809e-03 
+ 8.1300e-07 1.401161e-03 8.1325e-07 1.373087e-03 8.1350e-07 1.345575e-03 8.1375e-07 1.318615e-03 
+ 8.1400e-07 1.292194e-03 8.1425e-07 1.266304e-03 8.1450e-07 1.240932e-03 8.1475e-07 1.216068e-03 
+ 8.1500e-07 1.191702e-03 8.1525e-07 1.167825e-03 8.1550e-07 1.144426e-03 8.1575e-07 1.121496e-03 
+ 8.1600e-07 1.099026e-03 8.1625e-07 1.077005e-03 8.1650e-07 1.055426e-03 8.1675e-07 1.034279e-03 
+ 8.1700e-07 1.013556e-03 8.1725e-07 9.932480e-04 8.1750e-07 9.733470e-04 8.1775e-07 9.538448e-04 
+ 8.1800e-07 9.347332e-04 8.1825e-07 9.160046e-04 8.1850e-07 8.976513e-04 8.1875e-07 8.796657e-04 
+ 8.1900e-07 8.620404e-04 8.1925e-07 8.447683e-04 8.1950e-07 8.278423e-04 8.1975e-07 8.112554e-04 
+ 8.2000e-07 7.950009e-04 8.2025e-07 7.790720e-04 8.2050e-07 7.634623e-04 8.2075e-07 7.481653e-04 
+ 8.2100e-07 7.331748e-04 8.2125e-07 7.184847e-04 8.2150e-07 7.040890e-04 8.2175e-07 6.899816e-04 
+ 8.2200e-07 6.761569e-04 8.2225e-07 6.626093e-04 8.2250e-07 6.493330e-04 8.2275e-07 6.363228e-04 
+ 8.2300e-07 6.235732e-04 8.2325e-07 6.110791e-04 8.2350e-07 5.988354e-04 8.2375e-07 5.868369e-04 
+ 8.2400e-07 5.750789e-04 8.2425e-07 5.635564e-04 8.2450e-07 5.522648e-04 8.2475e-07 5.411995e-04 
+ 8.2500e-07 5.303559e-04 8.2525e-07 5.197295e-04 8.2550e-07 5.093160e-04 8.2575e-07 4.991112e-04 
+ 8.2600e-07 4.891109e-04 8.2625e-07 4.793109e-04 8.2650e-07 4.697073e-04 8.2675e-07 4.602961e-04 
+ 8.2700e-07 4.510735e-04 8.2725e-07 4.420356e-04 8.2750e-07 4.331789e-04 8.2775e-07 4.244996e-04 
+ 8.2800e-07 4.159942e-04 8.2825e-07 4.076592e-04 8.2850e-07 3.994912e-04 8.2875e-07 3.914869e-04 
+ 8.2900e-07 3.836429e-04 8.2925e-07 3.759561e-04 8.2950e-07 3.684234e-04 8.2975e-07 3.610415e-04 
+ 8.3000e-07 2.798539e-04 8.3025e-07 2.742466e-04 8.3050e-07 2.687517e-04 8.3075e-07 2.633669e-04 
+ 8.3100e-07 2.580900e-04 8.3125e-07 2.529189e-04 8.3150e-07 2.478513e-04 8.3175e-07 2.428853e-04 
+ 8.3200e-07 2.380188e-04 8.3225e-07 2.332498e-04 8.3250e-07 2.285763e-04 8.3275e-07 2.239965e-04 
+ 8.3300e-07 2.195084e-04 8.3325e-07 2.151103e-04 8.3350e-07 2.108003e-04 8.3375e-07 2.065766e-04 
+ 8.3400e-07 2.024376e-04 8.3425e-07 1.983815e-04 8.3450e-07 1.944066e-04 8.3475e-07 1.905114e-04 
+ 8.3500e-07 1.866943e-04 8.3525e-07 1.829536e-04 8.3550e-07 1.792879e-04 8.3575e-07 1.756957e-04 
+ 8.3600e-07 1.721754e-04 8.3625e-07 1.687256e-04 8.3650e-07 1.653450e-04 8.3675e-07 1.620321e-04 
+ 8.3700e-07 1.587856e-04 8.3725e-07 1.556041e-04 8.3750e-07 1.524863e-04 8.3775e-07 1.494311e-04 
+ 8.3800e-07 1.464370e-04 8.3825e-07 1.435030e-04 8.3850e-07 1.406277e-04 8.3875e-07 1.378101e-04 
+ 8.3900e-07 1.350489e-04 8.3925e-07 1.323430e-04 8.3950e-07 1.296913e-04 8.3975e-07 1.270928e-04 
+ 8.4000e-07 1.245463e-04 8.4025e-07 1.220509e-04 8.4050e-07 1.196054e-04 8.4075e-07 1.172090e-04 
+ 8.4100e-07 1.148605e-04 8.4125e-07 1.125591e-04 8.4150e-07 1.103039e-04 8.4175e-07 1.080938e-04 
+ 8.4200e-07 1.059280e-04 8.4225e-07 1.038056e-04 8.4250e-07 1.017257e-04 8.4275e-07 9.968751e-05 
+ 8.4300e-07 9.769014e-05 8.4325e-07 9.573279e-05 8.4350e-07 9.381466e-05 8.4375e-07 9.193496e-05 
+ 8.4400e-07 9.009292e-05 8.4425e-07 8.828779e-05 8.4450e-07 8.651883e-05 8.4475e-07 8.478532e-05 
+ 8.4500e-07 8.308653e-05 8.4525e-07 8.142179e-05 8.4550e-07 7.979039e-05 8.4575e-07 7.819169e-05 
+ 8.4600e-07 7.662502e-05 8.4625e-07 7.508974e-05 8.4650e-07 7.358522e-05 8.4675e-07 7.211084e-05 
+ 8.4700e-07 7.066601e-05 8.4725e-07 6.925012e-05 8.4750e-07 6.786260e-05 8.4775e-07 6.650289e-05 
+ 8.4800e-07 6.517042e-05 8.4825e-07 6.386464e-05 8.4850e-07 6.258503e-05 8.4875e-07 6.133106e-05 
+ 8.4900e-07 6.010221e-05 8.4925e-07 5.889799e-05 8.4950e-07 5.771789e-05 8.4975e-07 5.656144e-05 
+ 8.5000e-07 5.542815e-05 8.5025e-07 5.431758e-05 8.5050e-07 5.322926e-05 8.5075e-07 5.216274e-05 
+ 8.5100e-07 5.111759e-05 8.5125e-07 5.009338e-05 8.5150e-07 4.908970e-05 8.5175e-07 4.810612e-05 
+ 8.5200e-07 4.714225e-05 8.5225e-07 4.619770e-05 8.5250e-07 4.527206e-05 8.5275e-07 4.436498e-05 
+ 8.5300e-07 4.347607e-05 8.5325e-07 4.260497e-05 8.5350e-07 4.175132e-05 8.5375e-07 4.091478e-05 
+ 8.5400e-07 4.009500e-05 8.5425e-07 3.929165e-05 8.5450e-07 3.850439e-05 8.5475e-07 3.773290e-05 
+ 8.5500e-07 0.000000e+00 1.3548e-06 0 1.3550e-06 0.000000e+00 )
.ends
