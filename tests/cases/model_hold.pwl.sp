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
+ 3.5475e-07 2.855757e-04 3.5500e-07 2.798539e-04 3.5525e-07 2.742466e-04 3.5550e-07 2.687517e-04 
+ 3.5575e-07 2.633669e-04 3.5600e-07 2.580900e-04 3.5625e-07 2.529189e-04 3.5650e-07 2.478513e-04 
+ 3.5675e-07 2.428853e-04 3.5700e-07 2.380188e-04 3.5725e-07 3.098557e-04 3.5750e-07 3.817881e-04 
+ 3.5775e-07 4.538142e-04 3.5800e-07 5.259320e-04 3.5825e-07 5.981398e-04 3.5850e-07 6.704357e-04 
+ 3.5875e-07 7.428179e-04 3.5900e-07 8.152848e-04 3.5925e-07 7.989495e-04 3.5950e-07 7.829415e-04 
+ 3.5975e-07 7.672542e-04 3.6000e-07 7.518813e-04 3.6025e-07 7.368164e-04 3.6050e-07 7.220533e-04 
+ 3.6075e-07 7.075860e-04 3.6100e-07 6.934086e-04 3.6125e-07 6.795153e-04 3.6150e-07 6.659003e-04 
+ 3.6175e-07 6.525581e-04 3.6200e-07 6.394833e-04 3.6225e-07 6.266704e-04 3.6250e-07 6.141143e-04 
+ 3.6275e-07 6.018097e-04 3.6300e-07 5.897516e-04 3.6325e-07 5.779352e-04 3.6350e-07 5.663555e-04 
+ 3.6375e-07 5.550078e-04 3.6400e-07 5.438875e-04 3.6425e-07 5.329900e-04 3.6450e-07 5.223109e-04 
+ 3.6475e-07 5.118457e-04 3.6500e-07 5.015902e-04 3.6525e-07 4.915402e-04 3.6550e-07 4.816916e-04 
+ 3.6575e-07 4.720403e-04 3.6600e-07 4.625823e-04 3.6625e-07 4.533139e-04 3.6650e-07 4.442311e-04 
+ 3.6675e-07 4.353304e-04 3.6700e-07 4.266080e-04 3.6725e-07 4.180603e-04 3.6750e-07 4.096840e-04 
+ 3.6775e-07 4.014754e-04 3.6800e-07 3.934313e-04 3.6825e-07 3.855484e-04 3.6850e-07 3.778235e-04 
+ 3.6875e-07 3.702533e-04 3.6900e-07 3.628348e-04 3.6925e-07 3.555649e-04 3.6950e-07 3.484407e-04 
+ 3.6975e-07 3.414592e-04 3.7000e-07 3.346177e-04 3.7025e-07 3.279132e-04 3.7050e-07 3.213430e-04 
+ 3.7075e-07 3.149045e-04 3.7100e-07 3.085949e-04 3.7125e-07 3.024118e-04 3.7150e-07 2.963526e-04 
+ 3.7175e-07 2.904148e-04 3.7200e-07 2.845960e-04 3.7225e-07 2.788937e-04 3.7250e-07 2.733057e-04 
+ 3.7275e-07 2.678297e-04 3.7300e-07 2.624634e-04 3.7325e-07 2.572046e-04 3.7350e-07 2.520512e-04 
+ 3.7375e-07 2.470010e-04 3.7400e-07 2.420520e-04 3.7425e-07 2.372022e-04 3.7450e-07 2.324495e-04 
+ 3.7475e-07 2.277921e-04 3.7500e-07 2.232280e-04 3.7525e-07 2.187553e-04 3.7550e-07 2.143723e-04 
+ 3.7575e-07 2.100770e-04 3.7600e-07 2.058679e-04 3.7625e-07 2.017430e-04 3.7650e-07 1.977009e-04 
+ 3.7675e-07 1.937397e-04 3.7700e-07 1.898578e-04 3.7725e-07 1.860538e-04 3.7750e-07 1.823260e-04 
+ 3.7775e-07 1.786728e-04 3.7800e-07 1.750929e-04 3.7825e-07 1.715847e-04 3.7850e-07 1.681467e-04 
+ 3.7875e-07 1.647777e-04 3.7900e-07 1.614762e-04 3.7925e-07 1.582408e-04 3.7950e-07 1.550702e-04 
+ 3.7975e-07 1.519632e-04 3.8000e-07 1.119415e-04 3.8025e-07 1.096986e-04 3.8050e-07 1.075007e-04 
+ 3.8075e-07 1.053468e-04 3.8100e-07 1.032360e-04 3.8125e-07 1.011675e-04 3.8150e-07 9.914053e-05 
+ 3.8175e-07 9.715412e-05 3.8200e-07 9.520751e-05 3.8225e-07 9.329990e-05 3.8250e-07 9.143052e-05 
+ 3.8275e-07 8.959859e-05 3.8300e-07 8.780336e-05 3.8325e-07 8.604411e-05 3.8350e-07 8.432010e-05 
+ 3.8375e-07 8.263064e-05 3.8400e-07 8.097503e-05 3.8425e-07 7.935259e-05 3.8450e-07 7.776266e-05 
+ 3.8475e-07 7.620458e-05 3.8500e-07 7.467772e-05 3.8525e-07 7.318146e-05 3.8550e-07 7.171517e-05 
+ 3.8575e-07 7.027826e-05 3.8600e-07 6.887015e-05 3.8625e-07 6.749025e-05 3.8650e-07 6.613799e-05 
+ 3.8675e-07 6.481283e-05 3.8700e-07 6.351422e-05 3.8725e-07 6.224163e-05 3.8750e-07 6.099454e-05 
+ 3.8775e-07 5.977243e-05 3.8800e-07 5.857482e-05 3.8825e-07 5.740119e-05 3.8850e-07 5.625109e-05 
+ 3.8875e-07 5.512402e-05 3.8900e-07 5.401954e-05 3.8925e-07 5.293719e-05 3.8950e-07 5.187652e-05 
+ 3.8975e-07 5.083711e-05 3.9000e-07 4.981852e-05 3.9025e-07 4.882034e-05 3.9050e-07 4.784216e-05 
+ 3.9075e-07 4.688358e-05 3.9100e-07 4.594421e-05 3.9125e-07 4.502366e-05 3.9150e-07 4.412155e-05 
+ 3.9175e-07 4.323752e-05 3.9200e-07 4.237120e-05 3.9225e-07 4.152224e-05 3.9250e-07 4.069029e-05 
+ 3.9275e-07 3.987500e-05 3.9300e-07 3.907605e-05 3.9325e-07 3.829312e-05 3.9350e-07 3.752586e-05 
+ 3.9375e-07 3.677398e-05 3.9400e-07 3.603717e-05 3.9425e-07 3.531512e-05 3.9450e-07 3.460753e-05 
+ 3.9475e-07 3.391413e-05 3.9500e-07 3.323461e-05 3.9525e-07 3.256871e-05 3.9550e-07 3.191616e-05 
+ 3.9575e-07 3.127668e-05 3.9600e-07 3.065001e-05 3.9625e-07 3.003589e-05 3.9650e-07 2.943409e-05 
+ 3.9675e-07 2.884434e-05 3.9700e-07 2.826640e-05 3.9725e-07 2.770005e-05 3.9750e-07 2.714504e-05 
+ 3.9775e-07 2.660116e-05 3.9800e-07 2.606817e-05 3.9825e-07 2.554586e-05 3.9850e-07 2.503401e-05 
+ 3.9875e-07 2.453242e-05 3.9900e-07 2.404088e-05 3.9925e-07 2.355919e-05 3.9950e-07 2.308716e-05 
+ 3.9975e-07 2.262457e-05 4.0000e-07 2.217126e-05 4.0025e-07 2.172703e-05 4.0050e-07 2.129170e-05 
+ 4.0075e-07 2.086510e-05 4.0100e-07 2.044704e-05 4.0125e-07 2.003735e-05 4.0150e-07 1.963588e-05 
+ 4.0175e-07 1.924245e-05 4.0200e-07 1.885690e-05 4.0225e-07 1.847908e-05 4.0250e-07 1.810883e-05 
+ 4.0275e-07 1.774599e-05 4.0300e-07 1.739043e-05 4.0325e-07 1.704199e-05 4.0350e-07 1.670053e-05 
+ 4.0375e-07 1.636591e-05 4.0400e-07 1.603800e-05 4.0425e-07 1.571666e-05 4.0450e-07 1.540175e-05 
+ 4.0475e-07 1.509316e-05 4.0500e-07 0.000000e+00 4.0700e-07 0 4.0725e-07 1.915148e-04 
+ 4.0750e-07 3.830295e-04 4.0775e-07 5.745443e-04 4.0800e-07 7.660590e-04 4.0825e-07 9.575738e-04 
+ 4.0850e-07 1.149089e-03 4.0875e-07 1.340603e-03 4.0900e-07 1.532118e-03 4.0925e-07 1.501420e-03 
+ 4.0950e-07 1.471337e-03 4.0975e-07 1.441857e-03 4.1000e-07 1.412968e-03 4.1025e-07 1.384657e-03 
+ 4.1050e-07 1.356913e-03 4.1075e-07 1.329726e-03 4.1100e-07 1.303083e-03 4.1125e-07 1.276974e-03 
+ 4.1150e-07 1.251388e-03 4.1175e-07 1.226315e-03 4.1200e-07 1.201744e-03 4.1225e-07 1.177666e-03 
+ 4.1250e-07 1.154070e-03 4.1275e-07 1.130946e-03 4.1300e-07 1.108286e-03 4.1325e-07 1.086081e-03 
+ 4.1350e-07 1.064319e-03 4.1375e-07 1.042994e-03 4.1400e-07 1.022097e-03 4.1425e-07 1.001618e-03 
+ 4.1450e-07 9.815490e-04 4.1475e-07 9.618824e-04 4.1500e-07 9.426098e-04 4.1525e-07 9.237234e-04 
+ 4.1550e-07 9.052154e-04 4.1575e-07 8.870782e-04 4.1600e-07 8.693045e-04 4.1625e-07 8.518868e-04 
+ 4.1650e-07 8.348182e-04 4.1675e-07 8.180915e-04 4.1700e-07 8.017000e-04 4.1725e-07 7.856369e-04 
+ 4.1750e-07 7.698956e-04 4.1775e-07 7.544698e-04 4.1800e-07 7.393530e-04 4.1825e-07 7.245391e-04 
+ 4.1850e-07 7.100220e-04 4.1875e-07 6.957958e-04 4.1900e-07 6.818546e-04 4.1925e-07 6.681928e-04 
+ 4.1950e-07 6.548046e-04 4.1975e-07 6.416848e-04 4.2000e-07 6.288278e-04 4.2025e-07 6.162284e-04 
+ 4.2050e-07 6.038815e-04 4.2075e-07 5.917819e-04 4.2100e-07 5.799248e-04 4.2125e-07 5.683053e-04 
+ 4.2150e-07 5.569185e-04 4.2175e-07 5.457599e-04 4.2200e-07 5.348249e-04 4.2225e-07 5.241090e-04 
+ 4.2250e-07 5.136078e-04 4.2275e-07 5.033170e-04 4.2300e-07 4.932324e-04 4.2325e-07 4.833499e-04 
+ 4.2350e-07 4.736653e-04 4.2375e-07 4.641748e-04 4.2400e-07 4.548745e-04 4.2425e-07 4.457605e-04 
+ 4.2450e-07 4.368291e-04 4.2475e-07 4.280766e-04 4.2500e-07 4.194996e-04 4.2525e-07 4.110943e-04 
+ 4.2550e-07 4.028575e-04 4.2575e-07 3.947858e-04 4.2600e-07 3.868757e-04 4.2625e-07 3.791242e-04 
+ 4.2650e-07 3.715279e-04 4.2675e-07 3.640839e-04 4.2700e-07 3.567890e-04 4.2725e-07 3.496402e-04 
+ 4.2750e-07 3.426347e-04 4.2775e-07 3.357696e-04 4.2800e-07 3.290420e-04 4.2825e-07 3.224492e-04 
+ 4.2850e-07 3.159886e-04 4.2875e-07 3.096573e-04 4.2900e-07 3.034529e-04 4.2925e-07 2.973729e-04 
+ 4.2950e-07 2.914146e-04 4.2975e-07 2.855757e-04 4.3000e-07 2.798539e-04 4.3025e-07 2.742466e-04 
+ 4.3050e-07 2.687517e-04 4.3075e-07 2.633669e-04 4.3100e-07 2.580900e-04 4.3125e-07 2.529189e-04 
+ 4.3150e-07 2.478513e-04 4.3175e-07 2.428853e-04 4.3200e-07 2.380188e-04 4.3225e-07 3.481586e-04 
+ 4.3250e-07 4.583940e-04 4.3275e-07 5.687230e-04 4.3300e-07 6.791438e-04 4.3325e-07 7.896545e-04 
+ 4.3350e-07 9.002534e-04 4.3375e-07 1.010939e-03 4.3400e-07 1.121708e-03 4.3425e-07 1.099233e-03 
+ 4.3450e-07 1.077209e-03 4.3475e-07 1.055626e-03 4.3500e-07 1.034475e-03 4.3525e-07 1.013748e-03 
+ 4.3550e-07 9.934360e-04 4.3575e-07 9.735312e-04 4.3600e-07 9.540253e-04 4.3625e-07 9.349101e-04 
+ 4.3650e-07 9.161780e-04 4.3675e-07 8.978212e-04 4.3700e-07 8.798322e-04 4.3725e-07 8.622036e-04 
+ 4.3750e-07 8.449282e-04 4.3775e-07 8.279990e-04 4.3800e-07 8.114089e-04 4.3825e-07 7.951513e-04 
+ 4.3850e-07 7.792194e-04 4.3875e-07 7.636067e-04 4.3900e-07 7.483069e-04 4.3925e-07 7.333136e-04 
+ 4.3950e-07 7.186207e-04 4.3975e-07 7.042222e-04 4.4000e-07 6.901122e-04 4.4025e-07 6.762849e-04 
+ 4.4050e-07 6.627346e-04 4.4075e-07 6.494559e-04 4.4100e-07 6.364432e-04 4.4125e-07 6.236912e-04 
+ 4.4150e-07 6.111948e-04 4.4175e-07 5.989487e-04 4.4200e-07 5.869480e-04 4.4225e-07 5.751877e-04 
+ 4.4250e-07 5.636631e-04 4.4275e-07 5.523694e-04 4.4300e-07 5.413019e-04 4.4325e-07 5.304562e-04 
+ 4.4350e-07 5.198279e-04 4.4375e-07 5.094124e-04 4.4400e-07 4.992057e-04 4.4425e-07 4.892034e-04 
+ 4.4450e-07 4.794016e-04 4.4475e-07 4.697962e-04 4.4500e-07 4.603832e-04 4.4525e-07 4.511588e-04 
+ 4.4550e-07 4.421193e-04 4.4575e-07 4.332608e-04 4.4600e-07 4.245799e-04 4.4625e-07 4.160729e-04 
+ 4.4650e-07 4.077363e-04 4.4675e-07 3.995668e-04 4.4700e-07 3.915610e-04 4.4725e-07 3.837155e-04 
+ 4.4750e-07 3.760273e-04 4.4775e-07 3.684931e-04 4.4800e-07 3.611099e-04 4.4825e-07 3.538746e-04 
+ 4.4850e-07 3.467842e-04 4.4875e-07 3.398359e-04 4.4900e-07 3.330269e-04 4.4925e-07 3.263543e-04 
+ 4.4950e-07 3.198153e-04 4.4975e-07 3.134074e-04 4.5000e-07 3.071279e-04 4.5025e-07 3.009742e-04 
+ 4.5050e-07 2.949438e-04 4.5075e-07 2.890342e-04 4.5100e-07 2.832430e-04 4.5125e-07 2.775679e-04 
+ 4.5150e-07 2.720064e-04 4.5175e-07 2.665564e-04 4.5200e-07 2.612156e-04 4.5225e-07 2.559818e-04 
+ 4.5250e-07 2.508529e-04 4.5275e-07 2.458267e-04 4.5300e-07 2.409013e-04 4.5325e-07 2.360745e-04 
+ 4.5350e-07 2.313445e-04 4.5375e-07 2.267092e-04 4.5400e-07 2.221668e-04 4.5425e-07 2.177154e-04 
+ 4.5450e-07 2.133531e-04 4.5475e-07 2.090783e-04 4.5500e-07 1.679123e-04 4.5525e-07 1.645480e-04 
+ 4.5550e-07 1.612510e-04 4.5575e-07 1.580202e-04 4.5600e-07 1.548540e-04 4.5625e-07 1.517513e-04 
+ 4.5650e-07 1.487108e-04 4.5675e-07 1.457312e-04 4.5700e-07 1.428113e-04 4.5725e-07 1.399499e-04 
+ 4.5750e-07 1.371458e-04 4.5775e-07 1.343979e-04 4.5800e-07 1.317050e-04 4.5825e-07 1.290662e-04 
+ 4.5850e-07 1.264802e-04 4.5875e-07 1.239460e-04 4.5900e-07 1.214625e-04 4.5925e-07 1.190289e-04 
+ 4.5950e-07 1.166440e-04 4.5975e-07 1.143069e-04 4.6000e-07 1.120166e-04 4.6025e-07 1.097722e-04 
+ 4.6050e-07 1.075728e-04 4.6075e-07 1.054174e-04 4.6100e-07 1.033052e-04 4.6125e-07 1.012354e-04 
+ 4.6150e-07 9.920699e-05 4.6175e-07 9.721925e-05 4.6200e-07 9.527133e-05 4.6225e-07 9.336245e-05 
+ 4.6250e-07 9.149181e-05 4.6275e-07 8.965865e-05 4.6300e-07 8.786222e-05 4.6325e-07 8.610179e-05 
+ 4.6350e-07 8.437663e-05 4.6375e-07 8.268603e-05 4.6400e-07 8.102931e-05 4.6425e-07 7.940578e-05 
+ 4.6450e-07 7.781479e-05 4.6475e-07 7.625566e-05 4.6500e-07 7.472778e-05 4.6525e-07 7.323052e-05 
+ 4.6550e-07 7.176325e-05 4.6575e-07 7.032538e-05 4.6600e-07 6.891632e-05 4.6625e-07 6.753549e-05 
+ 4.6650e-07 6.618233e-05 4.6675e-07 6.485628e-05 4.6700e-07 6.355680e-05 4.6725e-07 6.228336e-05 
+ 4.6750e-07 6.103543e-05 4.6775e-07 5.981250e-05 4.6800e-07 5.861408e-05 4.6825e-07 5.743967e-05 
+ 4.6850e-07 5.628879e-05 4.6875e-07 5.516098e-05 4.6900e-07 5.405575e-05 4.6925e-07 5.297268e-05 
+ 4.6950e-07 5.191130e-05 4.6975e-07 5.087119e-05 4.7000e-07 4.985192e-05 4.7025e-07 4.885307e-05 
+ 4.7050e-07 4.787424e-05 4.7075e-07 4.691501e-05 4.7100e-07 4.597501e-05 4.7125e-07 4.505384e-05 
+ 4.7150e-07 4.415113e-05 4.7175e-07 4.326650e-05 4.7200e-07 4.239960e-05 4.7225e-07 4.155007e-05 
+ 4.7250e-07 4.071756e-05 4.7275e-07 3.990173e-05 4.7300e-07 3.910225e-05 4.7325e-07 3.831879e-05 
+ 4.7350e-07 3.755102e-05 4.7375e-07 3.679864e-05 4.7400e-07 3.606133e-05 4.7425e-07 3.533879e-05 
+ 4.7450e-07 3.463073e-05 4.7475e-07 3.393686e-05 4.7500e-07 3.325689e-05 4.7525e-07 3.259055e-05 
+ 4.7550e-07 3.193755e-05 4.7575e-07 3.129764e-05 4.7600e-07 3.067055e-05 4.7625e-07 3.005603e-05 
+ 4.7650e-07 2.945382e-05 4.7675e-07 2.886367e-05 4.7700e-07 2.828535e-05 4.7725e-07 2.771862e-05 
+ 4.7750e-07 2.716324e-05 4.7775e-07 2.661899e-05 4.7800e-07 2.608564e-05 4.7825e-07 2.556298e-05 
+ 4.7850e-07 2.505079e-05 4.7875e-07 2.454887e-05 4.7900e-07 2.405700e-05 4.7925e-07 2.357499e-05 
+ 4.7950e-07 2.310263e-05 4.7975e-07 2.263974e-05 4.8000e-07 0.000000e+00 4.8200e-07 0 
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
+ 5.0425e-07 5.947457e-05 5.0450e-07 5.828292e-05 5.0475e-07 5.711515e-05 5.0500e-07 5.597077e-05 
+ 5.0525e-07 5.484932e-05 5.0550e-07 5.375035e-05 5.0575e-07 5.267339e-05 5.0600e-07 5.161801e-05 
+ 5.0625e-07 5.058377e-05 5.0650e-07 4.957026e-05 5.0675e-07 4.857706e-05 5.0700e-07 4.760375e-05 
+ 5.0725e-07 1.998618e-04 5.0750e-07 3.521389e-04 5.0775e-07 5.044347e-04 5.0800e-07 6.567489e-04 
+ 5.0825e-07 8.090811e-04 5.0850e-07 9.614309e-04 5.0875e-07 1.113798e-03 5.0900e-07 1.266182e-03 
+ 5.0925e-07 1.240812e-03 5.0950e-07 1.215951e-03 5.0975e-07 1.191588e-03 5.1000e-07 1.167713e-03 
+ 5.1025e-07 1.144316e-03 5.1050e-07 1.121388e-03 5.1075e-07 1.098920e-03 5.1100e-07 1.076902e-03 
+ 5.1125e-07 1.055324e-03 5.1150e-07 1.034180e-03 5.1175e-07 1.013459e-03 5.1200e-07 9.931526e-04 
+ 5.1225e-07 9.732535e-04 5.1250e-07 9.537531e-04 5.1275e-07 9.346434e-04 5.1300e-07 9.159166e-04 
+ 5.1325e-07 8.975650e-04 5.1350e-07 8.795811e-04 5.1375e-07 8.619576e-04 5.1400e-07 8.446872e-04 
+ 5.1425e-07 8.277627e-04 5.1450e-07 8.111774e-04 5.1475e-07 7.949244e-04 5.1500e-07 7.789971e-04 
+ 5.1525e-07 7.633889e-04 5.1550e-07 7.480934e-04 5.1575e-07 7.331044e-04 5.1600e-07 7.184157e-04 
+ 5.1625e-07 7.040213e-04 5.1650e-07 6.899153e-04 5.1675e-07 6.760920e-04 5.1700e-07 6.625456e-04 
+ 5.1725e-07 6.492706e-04 5.1750e-07 6.362616e-04 5.1775e-07 6.235133e-04 5.1800e-07 6.110204e-04 
+ 5.1825e-07 5.987778e-04 5.1850e-07 5.867805e-04 5.1875e-07 5.750236e-04 5.1900e-07 5.635023e-04 
+ 5.1925e-07 5.522118e-04 5.1950e-07 5.411475e-04 5.1975e-07 5.303049e-04 5.2000e-07 5.196795e-04 
+ 5.2025e-07 5.092671e-04 5.2050e-07 4.990633e-04 5.2075e-07 4.890639e-04 5.2100e-07 4.792649e-04 
+ 5.2125e-07 4.696622e-04 5.2150e-07 4.602519e-04 5.2175e-07 4.510301e-04 5.2200e-07 4.419931e-04 
+ 5.2225e-07 4.331372e-04 5.2250e-07 4.244588e-04 5.2275e-07 4.159542e-04 5.2300e-07 4.076200e-04 
+ 5.2325e-07 3.994528e-04 5.2350e-07 3.914493e-04 5.2375e-07 3.836061e-04 5.2400e-07 3.759200e-04 
+ 5.2425e-07 3.683880e-04 5.2450e-07 3.610068e-04 5.2475e-07 3.537736e-04 5.2500e-07 3.466853e-04 
+ 5.2525e-07 3.397390e-04 5.2550e-07 3.329319e-04 5.2575e-07 3.262612e-04 5.2600e-07 3.197241e-04 
+ 5.2625e-07 3.133180e-04 5.2650e-07 3.070403e-04 5.2675e-07 3.008883e-04 5.2700e-07 2.948596e-04 
+ 5.2725e-07 2.889517e-04 5.2750e-07 2.831622e-04 5.2775e-07 2.774887e-04 5.2800e-07 2.719288e-04 
+ 5.2825e-07 2.664804e-04 5.2850e-07 2.611411e-04 5.2875e-07 2.559088e-04 5.2900e-07 2.507813e-04 
+ 5.2925e-07 2.457566e-04 5.2950e-07 2.408326e-04 5.2975e-07 2.360072e-04 5.3000e-07 2.238831e-04 
+ 5.3025e-07 2.193973e-04 5.3050e-07 2.150014e-04 5.3075e-07 2.106936e-04 5.3100e-07 2.064720e-04 
+ 5.3125e-07 2.023351e-04 5.3150e-07 1.982811e-04 5.3175e-07 1.943082e-04 5.3200e-07 1.904150e-04 
+ 5.3225e-07 3.398116e-04 5.3250e-07 4.892846e-04 5.3275e-07 6.388326e-04 5.3300e-07 7.884539e-04 
+ 5.3325e-07 9.381472e-04 5.3350e-07 1.087911e-03 5.3375e-07 1.237744e-03 5.3400e-07 1.387644e-03 
+ 5.3425e-07 1.359841e-03 5.3450e-07 1.332595e-03 5.3475e-07 1.305895e-03 5.3500e-07 1.279729e-03 
+ 5.3525e-07 1.254088e-03 5.3550e-07 1.228961e-03 5.3575e-07 1.204337e-03 5.3600e-07 1.180207e-03 
+ 5.3625e-07 1.156560e-03 5.3650e-07 1.133387e-03 5.3675e-07 1.110678e-03 5.3700e-07 1.088424e-03 
+ 5.3725e-07 1.066616e-03 5.3750e-07 1.045245e-03 5.3775e-07 1.024302e-03 5.3800e-07 1.003779e-03 
+ 5.3825e-07 9.836668e-04 5.3850e-07 9.639578e-04 5.3875e-07 9.446436e-04 5.3900e-07 9.257165e-04 
+ 5.3925e-07 9.071685e-04 5.3950e-07 8.889922e-04 5.3975e-07 8.711801e-04 5.4000e-07 8.537249e-04 
+ 5.4025e-07 8.366194e-04 5.4050e-07 8.198566e-04 5.4075e-07 8.034298e-04 5.4100e-07 7.873320e-04 
+ 5.4125e-07 7.715568e-04 5.4150e-07 7.560976e-04 5.4175e-07 7.409482e-04 5.4200e-07 7.261024e-04 
+ 5.4225e-07 7.115540e-04 5.4250e-07 6.972971e-04 5.4275e-07 6.833258e-04 5.4300e-07 6.696345e-04 
+ 5.4325e-07 6.562175e-04 5.4350e-07 6.430693e-04 5.4375e-07 6.301846e-04 5.4400e-07 6.175580e-04 
+ 5.4425e-07 6.051844e-04 5.4450e-07 5.930588e-04 5.4475e-07 5.811761e-04 5.4500e-07 5.695315e-04 
+ 5.4525e-07 5.581202e-04 5.4550e-07 5.469375e-04 5.4575e-07 5.359789e-04 5.4600e-07 5.252399e-04 
+ 5.4625e-07 5.147160e-04 5.4650e-07 5.044030e-04 5.4675e-07 4.942966e-04 5.4700e-07 4.843927e-04 
+ 5.4725e-07 4.746873e-04 5.4750e-07 4.651763e-04 5.4775e-07 4.558559e-04 5.4800e-07 4.467223e-04 
+ 5.4825e-07 4.377716e-04 5.4850e-07 4.290003e-04 5.4875e-07 4.204047e-04 5.4900e-07 4.119813e-04 
+ 5.4925e-07 4.037268e-04 5.4950e-07 3.956376e-04 5.4975e-07 3.877105e-04 5.5000e-07 3.799422e-04 
+ 5.5025e-07 3.723295e-04 5.5050e-07 3.648694e-04 5.5075e-07 3.575588e-04 5.5100e-07 3.503946e-04 
+ 5.5125e-07 3.433740e-04 5.5150e-07 3.364941e-04 5.5175e-07 3.297520e-04 5.5200e-07 3.231450e-04 
+ 5.5225e-07 3.166704e-04 5.5250e-07 3.103254e-04 5.5275e-07 3.041077e-04 5.5300e-07 2.980145e-04 
+ 5.5325e-07 2.920434e-04 5.5350e-07 2.861919e-04 5.5375e-07 2.804577e-04 5.5400e-07 2.748383e-04 
+ 5.5425e-07 2.693316e-04 5.5450e-07 2.639352e-04 5.5475e-07 2.586469e-04 5.5500e-07 2.238831e-04 
+ 5.5525e-07 2.193973e-04 5.5550e-07 2.150014e-04 5.5575e-07 2.106936e-04 5.5600e-07 2.064720e-04 
+ 5.5625e-07 2.023351e-04 5.5650e-07 1.982811e-04 5.5675e-07 1.943082e-04 5.5700e-07 1.904150e-04 
+ 5.5725e-07 2.249028e-04 5.5750e-07 2.594669e-04 5.5775e-07 2.941060e-04 5.5800e-07 3.288185e-04 
+ 5.5825e-07 3.636030e-04 5.5850e-07 3.984579e-04 5.5875e-07 4.333819e-04 5.5900e-07 4.683737e-04 
+ 5.5925e-07 4.589892e-04 5.5950e-07 4.497927e-04 5.5975e-07 4.407806e-04 5.6000e-07 4.319489e-04 
+ 5.6025e-07 4.232943e-04 5.6050e-07 4.148130e-04 5.6075e-07 4.065017e-04 5.6100e-07 3.983569e-04 
+ 5.6125e-07 3.903753e-04 5.6150e-07 3.825537e-04 5.6175e-07 3.748887e-04 5.6200e-07 3.673773e-04 
+ 5.6225e-07 3.600164e-04 5.6250e-07 3.528030e-04 5.6275e-07 3.457342e-04 5.6300e-07 3.388069e-04 
+ 5.6325e-07 3.320185e-04 5.6350e-07 3.253661e-04 5.6375e-07 3.188469e-04 5.6400e-07 3.124584e-04 
+ 5.6425e-07 3.061979e-04 5.6450e-07 3.000628e-04 5.6475e-07 2.940507e-04 5.6500e-07 2.881590e-04 
+ 5.6525e-07 2.823854e-04 5.6550e-07 2.767274e-04 5.6575e-07 2.711828e-04 5.6600e-07 2.657493e-04 
+ 5.6625e-07 2.604247e-04 5.6650e-07 2.552067e-04 5.6675e-07 2.500933e-04 5.6700e-07 2.450824e-04 
+ 5.6725e-07 2.401718e-04 5.6750e-07 2.353597e-04 5.6775e-07 2.306440e-04 5.6800e-07 2.260227e-04 
+ 5.6825e-07 2.214940e-04 5.6850e-07 2.170561e-04 5.6875e-07 2.127071e-04 5.6900e-07 2.084453e-04 
+ 5.6925e-07 2.042688e-04 5.6950e-07 2.001760e-04 5.6975e-07 1.961652e-04 5.7000e-07 1.922348e-04 
+ 5.7025e-07 1.883831e-04 5.7050e-07 1.846086e-04 5.7075e-07 1.809097e-04 5.7100e-07 1.772850e-04 
+ 5.7125e-07 1.737328e-04 5.7150e-07 1.702519e-04 5.7175e-07 1.668407e-04 5.7200e-07 1.634978e-04 
+ 5.7225e-07 1.602219e-04 5.7250e-07 1.570116e-04 5.7275e-07 1.538657e-04 5.7300e-07 1.507828e-04 
+ 5.7325e-07 1.477617e-04 5.7350e-07 1.448011e-04 5.7375e-07 1.418998e-04 5.7400e-07 1.390567e-04 
+ 5.7425e-07 1.362705e-04 5.7450e-07 1.335401e-04 5.7475e-07 1.308645e-04 5.7500e-07 1.282424e-04 
+ 5.7525e-07 1.256729e-04 5.7550e-07 1.231549e-04 5.7575e-07 1.206873e-04 5.7600e-07 1.182692e-04 
+ 5.7625e-07 1.158995e-04 5.7650e-07 1.135773e-04 5.7675e-07 1.113017e-04 5.7700e-07 1.090716e-04 
+ 5.7725e-07 1.068862e-04 5.7750e-07 1.047446e-04 5.7775e-07 1.026459e-04 5.7800e-07 1.005893e-04 
+ 5.7825e-07 9.857383e-05 5.7850e-07 9.659877e-05 5.7875e-07 9.466329e-05 5.7900e-07 9.276659e-05 
+ 5.7925e-07 9.090789e-05 5.7950e-07 8.908643e-05 5.7975e-07 8.730147e-05 5.8000e-07 5.597077e-05 
+ 5.8025e-07 5.484932e-05 5.8050e-07 5.375035e-05 5.8075e-07 5.267339e-05 5.8100e-07 5.161801e-05 
+ 5.8125e-07 5.058377e-05 5.8150e-07 4.957026e-05 5.8175e-07 4.857706e-05 5.8200e-07 4.760375e-05 
+ 5.8225e-07 1.232559e-04 5.8250e-07 1.989271e-04 5.8275e-07 2.746170e-04 5.8300e-07 3.503253e-04 
+ 5.8325e-07 4.260516e-04 5.8350e-07 5.017955e-04 5.8375e-07 5.775566e-04 5.8400e-07 6.533347e-04 
+ 5.8425e-07 6.402443e-04 5.8450e-07 6.274162e-04 5.8475e-07 6.148451e-04 5.8500e-07 6.025259e-04 
+ 5.8525e-07 5.904535e-04 5.8550e-07 5.786230e-04 5.8575e-07 5.670295e-04 5.8600e-07 5.556683e-04 
+ 5.8625e-07 5.445348e-04 5.8650e-07 5.336243e-04 5.8675e-07 5.229325e-04 5.8700e-07 5.124548e-04 
+ 5.8725e-07 5.021871e-04 5.8750e-07 4.921252e-04 5.8775e-07 4.822648e-04 5.8800e-07 4.726020e-04 
+ 5.8825e-07 4.631328e-04 5.8850e-07 4.538533e-04 5.8875e-07 4.447598e-04 5.8900e-07 4.358485e-04 
+ 5.8925e-07 4.271157e-04 5.8950e-07 4.185579e-04 5.8975e-07 4.101715e-04 5.9000e-07 4.019532e-04 
+ 5.9025e-07 3.938995e-04 5.9050e-07 3.860072e-04 5.9075e-07 3.782731e-04 5.9100e-07 3.706939e-04 
+ 5.9125e-07 3.632666e-04 5.9150e-07 3.559880e-04 5.9175e-07 3.488554e-04 5.9200e-07 3.418656e-04 
+ 5.9225e-07 3.350159e-04 5.9250e-07 3.283034e-04 5.9275e-07 3.217254e-04 5.9300e-07 3.152792e-04 
+ 5.9325e-07 3.089622e-04 5.9350e-07 3.027717e-04 5.9375e-07 2.967053e-04 5.9400e-07 2.907604e-04 
+ 5.9425e-07 2.849347e-04 5.9450e-07 2.792256e-04 5.9475e-07 2.736310e-04 5.9500e-07 2.681484e-04 
+ 5.9525e-07 2.627757e-04 5.9550e-07 2.575107e-04 5.9575e-07 2.523511e-04 5.9600e-07 2.472949e-04 
+ 5.9625e-07 2.423401e-04 5.9650e-07 2.374845e-04 5.9675e-07 2.327261e-04 5.9700e-07 2.280632e-04 
+ 5.9725e-07 2.234936e-04 5.9750e-07 2.190156e-04 5.9775e-07 2.146274e-04 5.9800e-07 2.103270e-04 
+ 5.9825e-07 2.061129e-04 5.9850e-07 2.019831e-04 5.9875e-07 1.979361e-04 5.9900e-07 1.939702e-04 
+ 5.9925e-07 1.900838e-04 5.9950e-07 1.862752e-04 5.9975e-07 1.825429e-04 6.0000e-07 1.788855e-04 
+ 6.0025e-07 1.753013e-04 6.0050e-07 1.717889e-04 6.0075e-07 1.683469e-04 6.0100e-07 1.649738e-04 
+ 6.0125e-07 1.616683e-04 6.0150e-07 1.584291e-04 6.0175e-07 1.552548e-04 6.0200e-07 1.521440e-04 
+ 6.0225e-07 1.490956e-04 6.0250e-07 1.461083e-04 6.0275e-07 1.431808e-04 6.0300e-07 1.403120e-04 
+ 6.0325e-07 1.375007e-04 6.0350e-07 1.347457e-04 6.0375e-07 1.320459e-04 6.0400e-07 1.294002e-04 
+ 6.0425e-07 1.268075e-04 6.0450e-07 1.242667e-04 6.0475e-07 1.217769e-04 6.0500e-07 1.119415e-04 
+ 6.0525e-07 1.096986e-04 6.0550e-07 1.075007e-04 6.0575e-07 1.053468e-04 6.0600e-07 1.032360e-04 
+ 6.0625e-07 1.011675e-04 6.0650e-07 9.914053e-05 6.0675e-07 9.715412e-05 6.0700e-07 9.520751e-05 
+ 6.0725e-07 2.082088e-04 6.0750e-07 3.212482e-04 6.0775e-07 4.343251e-04 6.0800e-07 5.474388e-04 
+ 6.0825e-07 6.605884e-04 6.0850e-07 7.737732e-04 6.0875e-07 8.869926e-04 6.0900e-07 1.000246e-03 
+ 6.0925e-07 9.802046e-04 6.0950e-07 9.605649e-04 6.0975e-07 9.413188e-04 6.1000e-07 9.224582e-04 
+ 6.1025e-07 9.039756e-04 6.1050e-07 8.858632e-04 6.1075e-07 8.681138e-04 6.1100e-07 8.507200e-04 
+ 6.1125e-07 8.336748e-04 6.1150e-07 8.169710e-04 6.1175e-07 8.006019e-04 6.1200e-07 7.845608e-04 
+ 6.1225e-07 7.688411e-04 6.1250e-07 7.534364e-04 6.1275e-07 7.383403e-04 6.1300e-07 7.235467e-04 
+ 6.1325e-07 7.090495e-04 6.1350e-07 6.948428e-04 6.1375e-07 6.809207e-04 6.1400e-07 6.672776e-04 
+ 6.1425e-07 6.539078e-04 6.1450e-07 6.408059e-04 6.1475e-07 6.279665e-04 6.1500e-07 6.153844e-04 
+ 6.1525e-07 6.030544e-04 6.1550e-07 5.909714e-04 6.1575e-07 5.791305e-04 6.1600e-07 5.675269e-04 
+ 6.1625e-07 5.561557e-04 6.1650e-07 5.450124e-04 6.1675e-07 5.340924e-04 6.1700e-07 5.233912e-04 
+ 6.1725e-07 5.129044e-04 6.1750e-07 5.026277e-04 6.1775e-07 4.925569e-04 6.1800e-07 4.826878e-04 
+ 6.1825e-07 4.730166e-04 6.1850e-07 4.635391e-04 6.1875e-07 4.542514e-04 6.1900e-07 4.451499e-04 
+ 6.1925e-07 4.362308e-04 6.1950e-07 4.274903e-04 6.1975e-07 4.189250e-04 6.2000e-07 4.105313e-04 
+ 6.2025e-07 4.023058e-04 6.2050e-07 3.942450e-04 6.2075e-07 3.863458e-04 6.2100e-07 3.786049e-04 
+ 6.2125e-07 3.710191e-04 6.2150e-07 3.635852e-04 6.2175e-07 3.563003e-04 6.2200e-07 3.491614e-04 
+ 6.2225e-07 3.421655e-04 6.2250e-07 3.353097e-04 6.2275e-07 3.285914e-04 6.2300e-07 3.220076e-04 
+ 6.2325e-07 3.155558e-04 6.2350e-07 3.092332e-04 6.2375e-07 3.030373e-04 6.2400e-07 2.969656e-04 
+ 6.2425e-07 2.910155e-04 6.2450e-07 2.851846e-04 6.2475e-07 2.794706e-04 6.2500e-07 2.738710e-04 
+ 6.2525e-07 2.683836e-04 6.2550e-07 2.630062e-04 6.2575e-07 2.577366e-04 6.2600e-07 2.525725e-04 
+ 6.2625e-07 2.475118e-04 6.2650e-07 2.425526e-04 6.2675e-07 2.376928e-04 6.2700e-07 2.329303e-04 
+ 6.2725e-07 2.282632e-04 6.2750e-07 2.236897e-04 6.2775e-07 2.192078e-04 6.2800e-07 2.148156e-04 
+ 6.2825e-07 2.105115e-04 6.2850e-07 2.062937e-04 6.2875e-07 2.021603e-04 6.2900e-07 1.981098e-04 
+ 6.2925e-07 1.941404e-04 6.2950e-07 1.902505e-04 6.2975e-07 1.864386e-04 6.3000e-07 1.679123e-04 
+ 6.3025e-07 1.645480e-04 6.3050e-07 1.612510e-04 6.3075e-07 1.580202e-04 6.3100e-07 1.548540e-04 
+ 6.3125e-07 1.517513e-04 6.3150e-07 1.487108e-04 6.3175e-07 1.457312e-04 6.3200e-07 1.428113e-04 
+ 6.3225e-07 1.399499e-04 6.3250e-07 1.371458e-04 6.3275e-07 1.343979e-04 6.3300e-07 1.317050e-04 
+ 6.3325e-07 1.290662e-04 6.3350e-07 1.264802e-04 6.3375e-07 1.239460e-04 6.3400e-07 1.214625e-04 
+ 6.3425e-07 1.190289e-04 6.3450e-07 1.166440e-04 6.3475e-07 1.143069e-04 6.3500e-07 1.120166e-04 
+ 6.3525e-07 1.097722e-04 6.3550e-07 1.075728e-04 6.3575e-07 1.054174e-04 6.3600e-07 1.033052e-04 
+ 6.3625e-07 1.012354e-04 6.3650e-07 9.920699e-05 6.3675e-07 9.721925e-05 6.3700e-07 9.527133e-05 
+ 6.3725e-07 9.336245e-05 6.3750e-07 9.149181e-05 6.3775e-07 8.965865e-05 6.3800e-07 8.786222e-05 
+ 6.3825e-07 8.610179e-05 6.3850e-07 8.437663e-05 6.3875e-07 8.268603e-05 6.3900e-07 8.102931e-05 
+ 6.3925e-07 7.940578e-05 6.3950e-07 7.781479e-05 6.3975e-07 7.625566e-05 6.4000e-07 7.472778e-05 
+ 6.4025e-07 7.323052e-05 6.4050e-07 7.176325e-05 6.4075e-07 7.032538e-05 6.4100e-07 6.891632e-05 
+ 6.4125e-07 6.753549e-05 6.4150e-07 6.618233e-05 6.4175e-07 6.485628e-05 6.4200e-07 6.355680e-05 
+ 6.4225e-07 6.228336e-05 6.4250e-07 6.103543e-05 6.4275e-07 5.981250e-05 6.4300e-07 5.861408e-05 
+ 6.4325e-07 5.743967e-05 6.4350e-07 5.628879e-05 6.4375e-07 5.516098e-05 6.4400e-07 5.405575e-05 
+ 6.4425e-07 5.297268e-05 6.4450e-07 5.191130e-05 6.4475e-07 5.087119e-05 6.4500e-07 4.985192e-05 
+ 6.4525e-07 4.885307e-05 6.4550e-07 4.787424e-05 6.4575e-07 4.691501e-05 6.4600e-07 4.597501e-05 
+ 6.4625e-07 4.505384e-05 6.4650e-07 4.415113e-05 6.4675e-07 4.326650e-05 6.4700e-07 4.239960e-05 
+ 6.4725e-07 4.155007e-05 6.4750e-07 4.071756e-05 6.4775e-07 3.990173e-05 6.4800e-07 3.910225e-05 
+ 6.4825e-07 3.831879e-05 6.4850e-07 3.755102e-05 6.4875e-07 3.679864e-05 6.4900e-07 3.606133e-05 
+ 6.4925e-07 3.533879e-05 6.4950e-07 3.463073e-05 6.4975e-07 3.393686e-05 6.5000e-07 3.325689e-05 
+ 6.5025e-07 3.259055e-05 6.5050e-07 3.193755e-05 6.5075e-07 3.129764e-05 6.5100e-07 3.067055e-05 
+ 6.5125e-07 3.005603e-05 6.5150e-07 2.945382e-05 6.5175e-07 2.886367e-05 6.5200e-07 2.828535e-05 
+ 6.5225e-07 2.771862e-05 6.5250e-07 2.716324e-05 6.5275e-07 2.661899e-05 6.5300e-07 2.608564e-05 
+ 6.5325e-07 2.556298e-05 6.5350e-07 2.505079e-05 6.5375e-07 2.454887e-05 6.5400e-07 2.405700e-05 
+ 6.5425e-07 2.357499e-05 6.5450e-07 2.310263e-05 6.5475e-07 2.263974e-05 6.5500e-07 0.000000e+00 
+ 6.5700e-07 0 6.5725e-07 1.915148e-04 6.5750e-07 3.830295e-04 6.5775e-07 5.745443e-04 
+ 6.5800e-07 7.660590e-04 6.5825e-07 9.575738e-04 6.5850e-07 1.149089e-03 6.5875e-07 1.340603e-03 
+ 6.5900e-07 1.532118e-03 6.5925e-07 1.501420e-03 6.5950e-07 1.471337e-03 6.5975e-07 1.441857e-03 
+ 6.6000e-07 1.412968e-03 6.6025e-07 1.384657e-03 6.6050e-07 1.356913e-03 6.6075e-07 1.329726e-03 
+ 6.6100e-07 1.303083e-03 6.6125e-07 1.276974e-03 6.6150e-07 1.251388e-03 6.6175e-07 1.226315e-03 
+ 6.6200e-07 1.201744e-03 6.6225e-07 1.177666e-03 6.6250e-07 1.154070e-03 6.6275e-07 1.130946e-03 
+ 6.6300e-07 1.108286e-03 6.6325e-07 1.086081e-03 6.6350e-07 1.064319e-03 6.6375e-07 1.042994e-03 
+ 6.6400e-07 1.022097e-03 6.6425e-07 1.001618e-03 6.6450e-07 9.815490e-04 6.6475e-07 9.618824e-04 
+ 6.6500e-07 9.426098e-04 6.6525e-07 9.237234e-04 6.6550e-07 9.052154e-04 6.6575e-07 8.870782e-04 
+ 6.6600e-07 8.693045e-04 6.6625e-07 8.518868e-04 6.6650e-07 8.348182e-04 6.6675e-07 8.180915e-04 
+ 6.6700e-07 8.017000e-04 6.6725e-07 7.856369e-04 6.6750e-07 7.698956e-04 6.6775e-07 7.544698e-04 
+ 6.6800e-07 7.393530e-04 6.6825e-07 7.245391e-04 6.6850e-07 7.100220e-04 6.6875e-07 6.957958e-04 
+ 6.6900e-07 6.818546e-04 6.6925e-07 6.681928e-04 6.6950e-07 6.548046e-04 6.6975e-07 6.416848e-04 
+ 6.7000e-07 6.288278e-04 6.7025e-07 6.162284e-04 6.7050e-07 6.038815e-04 6.7075e-07 5.917819e-04 
+ 6.7100e-07 5.799248e-04 6.7125e-07 5.683053e-04 6.7150e-07 5.569185e-04 6.7175e-07 5.457599e-04 
+ 6.7200e-07 5.348249e-04 6.7225e-07 5.241090e-04 6.7250e-07 5.136078e-04 6.7275e-07 5.033170e-04 
+ 6.7300e-07 4.932324e-04 6.7325e-07 4.833499e-04 6.7350e-07 4.736653e-04 6.7375e-07 4.641748e-04 
+ 6.7400e-07 4.548745e-04 6.7425e-07 4.457605e-04 6.7450e-07 4.368291e-04 6.7475e-07 4.280766e-04 
+ 6.7500e-07 4.194996e-04 6.7525e-07 4.110943e-04 6.7550e-07 4.028575e-04 6.7575e-07 3.947858e-04 
+ 6.7600e-07 3.868757e-04 6.7625e-07 3.791242e-04 6.7650e-07 3.715279e-04 6.7675e-07 3.640839e-04 
+ 6.7700e-07 3.567890e-04 6.7725e-07 3.496402e-04 6.7750e-07 3.426347e-04 6.7775e-07 3.357696e-04 
+ 6.7800e-07 3.290420e-04 6.7825e-07 3.224492e-04 6.7850e-07 3.159886e-04 6.7875e-07 3.096573e-04 
+ 6.7900e-07 3.034529e-04 6.7925e-07 2.973729e-04 6.7950e-07 2.914146e-04 6.7975e-07 2.855757e-04 
+ 6.8000e-07 2.798539e-04 6.8025e-07 2.742466e-04 6.8050e-07 2.687517e-04 6.8075e-07 2.633669e-04 
+ 6.8100e-07 2.580900e-04 6.8125e-07 2.529189e-04 6.8150e-07 2.478513e-04 6.8175e-07 2.428853e-04 
+ 6.8200e-07 2.380188e-04 6.8225e-07 3.290071e-04 6.8250e-07 4.200910e-04 6.8275e-07 5.112686e-04 
+ 6.8300e-07 6.025379e-04 6.8325e-07 6.938971e-04 6.8350e-07 7.853445e-04 6.8375e-07 8.768782e-04 
+ 6.8400e-07 9.684966e-04 6.8425e-07 9.490915e-04 6.8450e-07 9.300752e-04 6.8475e-07 9.114399e-04 
+ 6.8500e-07 8.931781e-04 6.8525e-07 8.752821e-04 6.8550e-07 8.577447e-04 6.8575e-07 8.405586e-04 
+ 6.8600e-07 8.237169e-04 6.8625e-07 8.072127e-04 6.8650e-07 7.910392e-04 6.8675e-07 7.751897e-04 
+ 6.8700e-07 7.596577e-04 6.8725e-07 7.444370e-04 6.8750e-07 7.295212e-04 6.8775e-07 7.149043e-04 
+ 6.8800e-07 7.005803e-04 6.8825e-07 6.865433e-04 6.8850e-07 6.727875e-04 6.8875e-07 6.593073e-04 
+ 6.8900e-07 6.460972e-04 6.8925e-07 6.331518e-04 6.8950e-07 6.204658e-04 6.8975e-07 6.080340e-04 
+ 6.9000e-07 5.958512e-04 6.9025e-07 5.839126e-04 6.9050e-07 5.722131e-04 6.9075e-07 5.607481e-04 
+ 6.9100e-07 5.495128e-04 6.9125e-07 5.385026e-04 6.9150e-07 5.277130e-04 6.9175e-07 5.171395e-04 
+ 6.9200e-07 5.067780e-04 6.9225e-07 4.966240e-04 6.9250e-07 4.866735e-04 6.9275e-07 4.769224e-04 
+ 6.9300e-07 4.673666e-04 6.9325e-07 4.580023e-04 6.9350e-07 4.488257e-04 6.9375e-07 4.398328e-04 
+ 6.9400e-07 4.310202e-04 6.9425e-07 4.223842e-04 6.9450e-07 4.139212e-04 6.9475e-07 4.056277e-04 
+ 6.9500e-07 3.975004e-04 6.9525e-07 3.895360e-04 6.9550e-07 3.817311e-04 6.9575e-07 3.740827e-04 
+ 6.9600e-07 3.665874e-04 6.9625e-07 3.592424e-04 6.9650e-07 3.520445e-04 6.9675e-07 3.449908e-04 
+ 6.9700e-07 3.380785e-04 6.9725e-07 3.313046e-04 6.9750e-07 3.246665e-04 6.9775e-07 3.181614e-04 
+ 6.9800e-07 3.117866e-04 6.9825e-07 3.055396e-04 6.9850e-07 2.994177e-04 6.9875e-07 2.934185e-04 
+ 6.9900e-07 2.875394e-04 6.9925e-07 2.817782e-04 6.9950e-07 2.761324e-04 6.9975e-07 2.705998e-04 
+ 7.0000e-07 2.651779e-04 7.0025e-07 2.598648e-04 7.0050e-07 2.546580e-04 7.0075e-07 2.495556e-04 
+ 7.0100e-07 2.445554e-04 7.0125e-07 2.396555e-04 7.0150e-07 2.348537e-04 7.0175e-07 2.301481e-04 
+ 7.0200e-07 2.255367e-04 7.0225e-07 2.210178e-04 7.0250e-07 2.165894e-04 7.0275e-07 2.122498e-04 
+ 7.0300e-07 2.079971e-04 7.0325e-07 2.038296e-04 7.0350e-07 1.997456e-04 7.0375e-07 1.957434e-04 
+ 7.0400e-07 1.918215e-04 7.0425e-07 1.879781e-04 7.0450e-07 1.842117e-04 7.0475e-07 1.805208e-04 
+ 7.0500e-07 1.399269e-04 7.0525e-07 1.371233e-04 7.0550e-07 1.343759e-04 7.0575e-07 1.316835e-04 
+ 7.0600e-07 1.290450e-04 7.0625e-07 1.264594e-04 7.0650e-07 1.239257e-04 7.0675e-07 1.214426e-04 
+ 7.0700e-07 1.190094e-04 7.0725e-07 1.166249e-04 7.0750e-07 1.142881e-04 7.0775e-07 1.119982e-04 
+ 7.0800e-07 1.097542e-04 7.0825e-07 1.075551e-04 7.0850e-07 1.054001e-04 7.0875e-07 1.032883e-04 
+ 7.0900e-07 1.012188e-04 7.0925e-07 9.919074e-05 7.0950e-07 9.720332e-05 7.0975e-07 9.525572e-05 
+ 7.1000e-07 9.334715e-05 7.1025e-07 9.147682e-05 7.1050e-07 8.964396e-05 7.1075e-07 8.784783e-05 
+ 7.1100e-07 8.608769e-05 7.1125e-07 8.436281e-05 7.1150e-07 8.267249e-05 7.1175e-07 8.101604e-05 
+ 7.1200e-07 7.939278e-05 7.1225e-07 7.780204e-05 7.1250e-07 7.624317e-05 7.1275e-07 7.471554e-05 
+ 7.1300e-07 7.321852e-05 7.1325e-07 7.175149e-05 7.1350e-07 7.031386e-05 7.1375e-07 6.890503e-05 
+ 7.1400e-07 6.752443e-05 7.1425e-07 6.617149e-05 7.1450e-07 6.484565e-05 7.1475e-07 6.354639e-05 
+ 7.1500e-07 6.227315e-05 7.1525e-07 6.102543e-05 7.1550e-07 5.980271e-05 7.1575e-07 5.860448e-05 
+ 7.1600e-07 5.743026e-05 7.1625e-07 5.627957e-05 7.1650e-07 5.515194e-05 7.1675e-07 5.404690e-05 
+ 7.1700e-07 5.296400e-05 7.1725e-07 5.190280e-05 7.1750e-07 5.086286e-05 7.1775e-07 4.984375e-05 
+ 7.1800e-07 4.884507e-05 7.1825e-07 4.786639e-05 7.1850e-07 4.690733e-05 7.1875e-07 4.596748e-05 
+ 7.1900e-07 4.504646e-05 7.1925e-07 4.414390e-05 7.1950e-07 4.325942e-05 7.1975e-07 4.239266e-05 
+ 7.2000e-07 4.154327e-05 7.2025e-07 4.071089e-05 7.2050e-07 3.989520e-05 7.2075e-07 3.909584e-05 
+ 7.2100e-07 3.831251e-05 7.2125e-07 3.754487e-05 7.2150e-07 3.679261e-05 7.2175e-07 3.605542e-05 
+ 7.2200e-07 3.533300e-05 7.2225e-07 3.462506e-05 7.2250e-07 3.393130e-05 7.2275e-07 3.325144e-05 
+ 7.2300e-07 3.258521e-05 7.2325e-07 3.193232e-05 7.2350e-07 3.129252e-05 7.2375e-07 3.066553e-05 
+ 7.2400e-07 3.005111e-05 7.2425e-07 2.944899e-05 7.2450e-07 2.885894e-05 7.2475e-07 2.828072e-05 
+ 7.2500e-07 2.771408e-05 7.2525e-07 2.715879e-05 7.2550e-07 2.661463e-05 7.2575e-07 2.608137e-05 
+ 7.2600e-07 2.555879e-05 7.2625e-07 2.504669e-05 7.2650e-07 2.454485e-05 7.2675e-07 2.405306e-05 
+ 7.2700e-07 2.357113e-05 7.2725e-07 2.309885e-05 7.2750e-07 2.263603e-05 7.2775e-07 2.218249e-05 
+ 7.2800e-07 2.173803e-05 7.2825e-07 2.130249e-05 7.2850e-07 2.087566e-05 7.2875e-07 2.045739e-05 
+ 7.2900e-07 2.004750e-05 7.2925e-07 1.964582e-05 7.2950e-07 1.925219e-05 7.2975e-07 1.886645e-05 
+ 7.3000e-07 1.848844e-05 7.3025e-07 0.000000e+00 7.5475e-07 0 7.5500e-07 0.000000e+00 )
.ends
