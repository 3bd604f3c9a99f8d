* photomultiplier current of case demo, written by tests/cases/pmt_pulse.tcl; do not edit
* decay 12.352 ns, 85% of each pulse in its own period, seed 1
.subckt pmt_demo plus minus
ipmt minus plus pwl(
+ 0.0000e+00 0.000000e+00 1.3175e-07 0 1.3200e-07 2.385578e-18 1.3225e-07 2.253115e-05 
+ 1.3250e-07 4.506229e-05 1.3275e-07 6.759344e-05 1.3300e-07 9.012459e-05 1.3325e-07 1.126557e-04 
+ 1.3350e-07 1.351869e-04 1.3375e-07 1.577180e-04 1.3400e-07 1.802492e-04 1.3425e-07 1.766377e-04 
+ 1.3450e-07 1.730985e-04 1.3475e-07 1.696302e-04 1.3500e-07 1.662315e-04 1.3525e-07 1.629008e-04 
+ 1.3550e-07 1.596369e-04 1.3575e-07 1.564383e-04 1.3600e-07 1.533039e-04 1.3625e-07 1.502323e-04 
+ 1.3650e-07 1.472222e-04 1.3675e-07 1.442724e-04 1.3700e-07 1.413817e-04 1.3725e-07 1.385489e-04 
+ 1.3750e-07 1.357729e-04 1.3775e-07 1.330525e-04 1.3800e-07 1.303866e-04 1.3825e-07 1.277742e-04 
+ 1.3850e-07 1.252141e-04 1.3875e-07 1.227052e-04 1.3900e-07 1.202467e-04 1.3925e-07 1.178374e-04 
+ 1.3950e-07 1.154764e-04 1.3975e-07 1.131626e-04 1.4000e-07 1.108953e-04 1.4025e-07 1.086733e-04 
+ 1.4050e-07 1.064959e-04 1.4075e-07 1.043621e-04 1.4100e-07 1.022711e-04 1.4125e-07 1.002220e-04 
+ 1.4150e-07 9.821390e-05 1.4175e-07 9.624606e-05 1.4200e-07 9.431764e-05 1.4225e-07 9.242787e-05 
+ 1.4250e-07 9.057595e-05 1.4275e-07 8.876115e-05 1.4300e-07 8.698270e-05 1.4325e-07 8.523989e-05 
+ 1.4350e-07 8.353200e-05 1.4375e-07 8.185833e-05 1.4400e-07 8.021819e-05 1.4425e-07 7.861091e-05 
+ 1.4450e-07 7.703584e-05 1.4475e-07 7.549233e-05 1.4500e-07 7.397974e-05 1.4525e-07 7.249746e-05 
+ 1.4550e-07 7.104488e-05 1.4575e-07 6.962140e-05 1.4600e-07 6.822645e-05 1.4625e-07 6.685944e-05 
+ 1.4650e-07 6.551983e-05 1.4675e-07 6.420705e-05 1.4700e-07 6.292058e-05 1.4725e-07 6.165988e-05 
+ 1.4750e-07 6.042445e-05 1.4775e-07 5.921377e-05 1.4800e-07 5.802734e-05 1.4825e-07 5.686469e-05 
+ 1.4850e-07 5.572533e-05 1.4875e-07 5.460880e-05 1.4900e-07 5.351464e-05 1.4925e-07 5.244241e-05 
+ 1.4950e-07 5.139166e-05 1.4975e-07 5.036196e-05 1.5000e-07 4.935289e-05 1.5025e-07 4.836404e-05 
+ 1.5050e-07 4.739500e-05 1.5075e-07 4.644538e-05 1.5100e-07 4.551479e-05 1.5125e-07 4.460284e-05 
+ 1.5150e-07 4.370917e-05 1.5175e-07 4.283340e-05 1.5200e-07 4.197517e-05 1.5225e-07 4.113415e-05 
+ 1.5250e-07 4.030997e-05 1.5275e-07 3.950231e-05 1.5300e-07 3.871083e-05 1.5325e-07 3.793521e-05 
+ 1.5350e-07 3.717512e-05 1.5375e-07 3.643027e-05 1.5400e-07 3.570034e-05 1.5425e-07 3.498504e-05 
+ 1.5450e-07 3.428407e-05 1.5475e-07 3.359715e-05 1.5500e-07 3.292398e-05 1.5525e-07 3.226431e-05 
+ 1.5550e-07 3.161785e-05 1.5575e-07 3.098435e-05 1.5600e-07 3.036353e-05 1.5625e-07 2.975516e-05 
+ 1.5650e-07 2.915898e-05 1.5675e-07 2.857474e-05 1.5700e-07 2.800221e-05 1.5725e-07 7.250344e-05 
+ 1.5750e-07 1.170159e-04 1.5775e-07 1.615394e-04 1.5800e-07 2.060737e-04 1.5825e-07 2.506186e-04 
+ 1.5850e-07 2.951738e-04 1.5875e-07 3.397392e-04 1.5900e-07 3.843145e-04 1.5925e-07 3.766143e-04 
+ 1.5950e-07 3.690683e-04 1.5975e-07 3.616736e-04 1.6000e-07 3.544270e-04 1.6025e-07 3.473256e-04 
+ 1.6050e-07 3.403665e-04 1.6075e-07 3.335468e-04 1.6100e-07 3.268637e-04 1.6125e-07 3.203146e-04 
+ 1.6150e-07 3.138967e-04 1.6175e-07 3.076073e-04 1.6200e-07 3.014440e-04 1.6225e-07 2.954042e-04 
+ 1.6250e-07 2.894854e-04 1.6275e-07 2.836852e-04 1.6300e-07 2.780012e-04 1.6325e-07 2.724311e-04 
+ 1.6350e-07 2.669726e-04 1.6375e-07 2.616234e-04 1.6400e-07 2.563814e-04 1.6425e-07 2.512445e-04 
+ 1.6450e-07 2.462105e-04 1.6475e-07 2.412774e-04 1.6500e-07 2.364430e-04 1.6525e-07 2.317056e-04 
+ 1.6550e-07 2.270631e-04 1.6575e-07 2.225136e-04 1.6600e-07 2.180552e-04 1.6625e-07 2.136862e-04 
+ 1.6650e-07 2.094047e-04 1.6675e-07 2.052090e-04 1.6700e-07 2.010974e-04 1.6725e-07 1.970682e-04 
+ 1.6750e-07 1.931196e-04 1.6775e-07 1.892502e-04 1.6800e-07 1.854584e-04 1.6825e-07 1.817425e-04 
+ 1.6850e-07 1.781010e-04 1.6875e-07 1.745325e-04 1.6900e-07 1.710355e-04 1.6925e-07 1.676086e-04 
+ 1.6950e-07 1.642504e-04 1.6975e-07 1.609594e-04 1.7000e-07 1.577344e-04 1.7025e-07 1.545740e-04 
+ 1.7050e-07 1.514769e-04 1.7075e-07 1.484418e-04 1.7100e-07 1.454676e-04 1.7125e-07 1.425530e-04 
+ 1.7150e-07 1.396967e-04 1.7175e-07 1.368977e-04 1.7200e-07 1.341548e-04 1.7225e-07 1.314668e-04 
+ 1.7250e-07 1.288327e-04 1.7275e-07 1.262514e-04 1.7300e-07 1.237218e-04 1.7325e-07 1.212429e-04 
+ 1.7350e-07 1.188136e-04 1.7375e-07 1.164330e-04 1.7400e-07 1.141001e-04 1.7425e-07 1.118140e-04 
+ 1.7450e-07 1.095737e-04 1.7475e-07 1.073782e-04 1.7500e-07 1.052267e-04 1.7525e-07 1.031184e-04 
+ 1.7550e-07 1.010523e-04 1.7575e-07 9.902756e-05 1.7600e-07 9.704341e-05 1.7625e-07 9.509902e-05 
+ 1.7650e-07 9.319359e-05 1.7675e-07 9.132634e-05 1.7700e-07 8.949649e-05 1.7725e-07 8.770332e-05 
+ 1.7750e-07 8.594607e-05 1.7775e-07 8.422402e-05 1.7800e-07 8.253649e-05 1.7825e-07 8.088276e-05 
+ 1.7850e-07 7.926217e-05 1.7875e-07 7.767405e-05 1.7900e-07 7.611775e-05 1.7925e-07 7.459263e-05 
+ 1.7950e-07 7.309807e-05 1.7975e-07 7.163346e-05 1.8000e-07 6.584797e-05 1.8025e-07 6.452862e-05 
+ 1.8050e-07 6.323570e-05 1.8075e-07 6.196869e-05 1.8100e-07 6.072707e-05 1.8125e-07 5.951032e-05 
+ 1.8150e-07 5.831796e-05 1.8175e-07 5.714948e-05 1.8200e-07 5.600442e-05 1.8225e-07 1.224757e-04 
+ 1.8250e-07 1.889695e-04 1.8275e-07 2.554854e-04 1.8300e-07 3.220228e-04 1.8325e-07 3.885814e-04 
+ 1.8350e-07 4.551607e-04 1.8375e-07 5.217604e-04 1.8400e-07 5.883799e-04 1.8425e-07 5.765909e-04 
+ 1.8450e-07 5.650382e-04 1.8475e-07 5.537169e-04 1.8500e-07 5.426225e-04 1.8525e-07 5.317503e-04 
+ 1.8550e-07 5.210960e-04 1.8575e-07 5.106552e-04 1.8600e-07 5.004236e-04 1.8625e-07 4.903969e-04 
+ 1.8650e-07 4.805712e-04 1.8675e-07 4.709423e-04 1.8700e-07 4.615064e-04 1.8725e-07 4.522595e-04 
+ 1.8750e-07 4.431979e-04 1.8775e-07 4.343178e-04 1.8800e-07 4.256157e-04 1.8825e-07 4.170879e-04 
+ 1.8850e-07 4.087311e-04 1.8875e-07 4.005416e-04 1.8900e-07 3.925162e-04 1.8925e-07 3.846516e-04 
+ 1.8950e-07 3.769447e-04 1.8975e-07 3.693921e-04 1.9000e-07 3.619908e-04 1.9025e-07 3.547379e-04 
+ 1.9050e-07 3.476302e-04 1.9075e-07 3.406650e-04 1.9100e-07 3.338393e-04 1.9125e-07 3.271504e-04 
+ 1.9150e-07 3.205956e-04 1.9175e-07 3.141720e-04 1.9200e-07 3.078772e-04 1.9225e-07 3.017084e-04 
+ 1.9250e-07 2.956633e-04 1.9275e-07 2.897393e-04 1.9300e-07 2.839340e-04 1.9325e-07 2.782450e-04 
+ 1.9350e-07 2.726700e-04 1.9375e-07 2.672067e-04 1.9400e-07 2.618529e-04 1.9425e-07 2.566063e-04 
+ 1.9450e-07 2.514649e-04 1.9475e-07 2.464265e-04 1.9500e-07 2.414890e-04 1.9525e-07 2.366504e-04 
+ 1.9550e-07 2.319089e-04 1.9575e-07 2.272623e-04 1.9600e-07 2.227088e-04 1.9625e-07 2.182465e-04 
+ 1.9650e-07 2.138736e-04 1.9675e-07 2.095884e-04 1.9700e-07 2.053890e-04 1.9725e-07 2.012738e-04 
+ 1.9750e-07 1.972410e-04 1.9775e-07 1.932890e-04 1.9800e-07 1.894162e-04 1.9825e-07 1.856210e-04 
+ 1.9850e-07 1.819019e-04 1.9875e-07 1.782572e-04 1.9900e-07 1.746856e-04 1.9925e-07 1.711856e-04 
+ 1.9950e-07 1.677556e-04 1.9975e-07 1.643944e-04 2.0000e-07 1.611006e-04 2.0025e-07 1.578727e-04 
+ 2.0050e-07 1.547095e-04 2.0075e-07 1.516097e-04 2.0100e-07 1.485720e-04 2.0125e-07 1.455952e-04 
+ 2.0150e-07 1.426780e-04 2.0175e-07 1.398193e-04 2.0200e-07 1.370178e-04 2.0225e-07 1.342725e-04 
+ 2.0250e-07 1.315822e-04 2.0275e-07 1.289457e-04 2.0300e-07 1.263621e-04 2.0325e-07 1.238303e-04 
+ 2.0350e-07 1.213492e-04 2.0375e-07 1.189178e-04 2.0400e-07 1.165352e-04 2.0425e-07 1.142002e-04 
+ 2.0450e-07 1.119121e-04 2.0475e-07 1.096698e-04 2.0500e-07 9.877195e-05 2.0525e-07 9.679292e-05 
+ 2.0550e-07 9.485355e-05 2.0575e-07 9.295304e-05 2.0600e-07 9.109060e-05 2.0625e-07 8.926548e-05 
+ 2.0650e-07 8.747693e-05 2.0675e-07 8.572422e-05 2.0700e-07 8.400662e-05 2.0725e-07 1.724480e-04 
+ 2.0750e-07 2.609232e-04 2.0775e-07 3.494313e-04 2.0800e-07 4.379719e-04 2.0825e-07 5.265442e-04 
+ 2.0850e-07 6.151476e-04 2.0875e-07 7.037815e-04 2.0900e-07 7.924453e-04 2.0925e-07 7.765676e-04 
+ 2.0950e-07 7.610081e-04 2.0975e-07 7.457603e-04 2.1000e-07 7.308180e-04 2.1025e-07 7.161751e-04 
+ 2.1050e-07 7.018256e-04 2.1075e-07 6.877636e-04 2.1100e-07 6.739834e-04 2.1125e-07 6.604792e-04 
+ 2.1150e-07 6.472457e-04 2.1175e-07 6.342773e-04 2.1200e-07 6.215687e-04 2.1225e-07 6.091148e-04 
+ 2.1250e-07 5.969104e-04 2.1275e-07 5.849505e-04 2.1300e-07 5.732302e-04 2.1325e-07 5.617448e-04 
+ 2.1350e-07 5.504895e-04 2.1375e-07 5.394598e-04 2.1400e-07 5.286510e-04 2.1425e-07 5.180588e-04 
+ 2.1450e-07 5.076788e-04 2.1475e-07 4.975068e-04 2.1500e-07 4.875386e-04 2.1525e-07 4.777701e-04 
+ 2.1550e-07 4.681974e-04 2.1575e-07 4.588164e-04 2.1600e-07 4.496235e-04 2.1625e-07 4.406147e-04 
+ 2.1650e-07 4.317864e-04 2.1675e-07 4.231350e-04 2.1700e-07 4.146569e-04 2.1725e-07 4.063487e-04 
+ 2.1750e-07 3.982070e-04 2.1775e-07 3.902284e-04 2.1800e-07 3.824097e-04 2.1825e-07 3.747476e-04 
+ 2.1850e-07 3.672391e-04 2.1875e-07 3.598809e-04 2.1900e-07 3.526703e-04 2.1925e-07 3.456040e-04 
+ 2.1950e-07 3.386794e-04 2.1975e-07 3.318935e-04 2.2000e-07 3.252436e-04 2.2025e-07 3.187269e-04 
+ 2.2050e-07 3.123408e-04 2.2075e-07 3.060827e-04 2.2100e-07 2.999499e-04 2.2125e-07 2.939400e-04 
+ 2.2150e-07 2.880506e-04 2.2175e-07 2.822791e-04 2.2200e-07 2.766233e-04 2.2225e-07 2.710808e-04 
+ 2.2250e-07 2.656493e-04 2.2275e-07 2.603267e-04 2.2300e-07 2.551107e-04 2.2325e-07 2.499992e-04 
+ 2.2350e-07 2.449902e-04 2.2375e-07 2.400815e-04 2.2400e-07 2.352711e-04 2.2425e-07 2.305572e-04 
+ 2.2450e-07 2.259376e-04 2.2475e-07 2.214107e-04 2.2500e-07 2.169744e-04 2.2525e-07 2.126271e-04 
+ 2.2550e-07 2.083668e-04 2.2575e-07 2.041919e-04 2.2600e-07 2.001007e-04 2.2625e-07 1.960914e-04 
+ 2.2650e-07 1.921624e-04 2.2675e-07 1.883122e-04 2.2700e-07 1.845391e-04 2.2725e-07 1.808417e-04 
+ 2.2750e-07 1.772183e-04 2.2775e-07 1.736675e-04 2.2800e-07 1.701878e-04 2.2825e-07 1.667779e-04 
+ 2.2850e-07 1.634363e-04 2.2875e-07 1.601616e-04 2.2900e-07 1.569526e-04 2.2925e-07 1.538078e-04 
+ 2.2950e-07 1.507261e-04 2.2975e-07 1.477061e-04 2.3000e-07 1.316959e-04 2.3025e-07 1.290572e-04 
+ 2.3050e-07 1.264714e-04 2.3075e-07 1.239374e-04 2.3100e-07 1.214541e-04 2.3125e-07 1.190206e-04 
+ 2.3150e-07 1.166359e-04 2.3175e-07 1.142990e-04 2.3200e-07 1.120088e-04 2.3225e-07 2.224203e-04 
+ 2.3250e-07 3.328768e-04 2.3275e-07 4.433773e-04 2.3300e-07 5.539210e-04 2.3325e-07 6.645070e-04 
+ 2.3350e-07 7.751345e-04 2.3375e-07 8.858027e-04 2.3400e-07 9.965106e-04 2.3425e-07 9.765442e-04 
+ 2.3450e-07 9.569779e-04 2.3475e-07 9.378036e-04 2.3500e-07 9.190135e-04 2.3525e-07 9.005999e-04 
+ 2.3550e-07 8.825552e-04 2.3575e-07 8.648720e-04 2.3600e-07 8.475432e-04 2.3625e-07 8.305616e-04 
+ 2.3650e-07 8.139202e-04 2.3675e-07 7.976122e-04 2.3700e-07 7.816310e-04 2.3725e-07 7.659701e-04 
+ 2.3750e-07 7.506228e-04 2.3775e-07 7.355831e-04 2.3800e-07 7.208448e-04 2.3825e-07 7.064017e-04 
+ 2.3850e-07 6.922480e-04 2.3875e-07 6.783780e-04 2.3900e-07 6.647858e-04 2.3925e-07 6.514659e-04 
+ 2.3950e-07 6.384130e-04 2.3975e-07 6.256215e-04 2.4000e-07 6.130864e-04 2.4025e-07 6.008024e-04 
+ 2.4050e-07 5.887645e-04 2.4075e-07 5.769679e-04 2.4100e-07 5.654076e-04 2.4125e-07 5.540789e-04 
+ 2.4150e-07 5.429772e-04 2.4175e-07 5.320980e-04 2.4200e-07 5.214367e-04 2.4225e-07 5.109890e-04 
+ 2.4250e-07 5.007507e-04 2.4275e-07 4.907175e-04 2.4300e-07 4.808853e-04 2.4325e-07 4.712502e-04 
+ 2.4350e-07 4.618081e-04 2.4375e-07 4.525551e-04 2.4400e-07 4.434876e-04 2.4425e-07 4.346018e-04 
+ 2.4450e-07 4.258940e-04 2.4475e-07 4.173606e-04 2.4500e-07 4.089982e-04 2.4525e-07 4.008034e-04 
+ 2.4550e-07 3.927728e-04 2.4575e-07 3.849031e-04 2.4600e-07 3.771911e-04 2.4625e-07 3.696336e-04 
+ 2.4650e-07 3.622275e-04 2.4675e-07 3.549698e-04 2.4700e-07 3.478575e-04 2.4725e-07 3.408877e-04 
+ 2.4750e-07 3.340576e-04 2.4775e-07 3.273643e-04 2.4800e-07 3.208051e-04 2.4825e-07 3.143774e-04 
+ 2.4850e-07 3.080784e-04 2.4875e-07 3.019057e-04 2.4900e-07 2.958566e-04 2.4925e-07 2.899287e-04 
+ 2.4950e-07 2.841196e-04 2.4975e-07 2.784269e-04 2.5000e-07 2.728483e-04 2.5025e-07 2.673814e-04 
+ 2.5050e-07 2.620241e-04 2.5075e-07 2.567741e-04 2.5100e-07 2.516293e-04 2.5125e-07 2.465876e-04 
+ 2.5150e-07 2.416469e-04 2.5175e-07 2.368052e-04 2.5200e-07 2.320605e-04 2.5225e-07 2.274108e-04 
+ 2.5250e-07 2.228544e-04 2.5275e-07 2.183892e-04 2.5300e-07 2.140135e-04 2.5325e-07 2.097254e-04 
+ 2.5350e-07 2.055233e-04 2.5375e-07 2.014054e-04 2.5400e-07 1.973700e-04 2.5425e-07 1.934154e-04 
+ 2.5450e-07 1.895401e-04 2.5475e-07 1.857424e-04 2.5500e-07 1.646199e-04 2.5525e-07 1.613215e-04 
+ 2.5550e-07 1.580893e-04 2.5575e-07 1.549217e-04 2.5600e-07 1.518177e-04 2.5625e-07 1.487758e-04 
+ 2.5650e-07 1.457949e-04 2.5675e-07 1.428737e-04 2.5700e-07 1.400110e-04 2.5725e-07 2.723926e-04 
+ 2.5750e-07 4.048304e-04 2.5775e-07 5.373233e-04 2.5800e-07 6.698701e-04 2.5825e-07 8.024699e-04 
+ 2.5850e-07 9.351215e-04 2.5875e-07 1.067824e-03 2.5900e-07 1.200576e-03 2.5925e-07 1.176521e-03 
+ 2.5950e-07 1.152948e-03 2.5975e-07 1.129847e-03 2.6000e-07 1.107209e-03 2.6025e-07 1.085025e-03 
+ 2.6050e-07 1.063285e-03 2.6075e-07 1.041980e-03 2.6100e-07 1.021103e-03 2.6125e-07 1.000644e-03 
+ 2.6150e-07 9.805947e-04 2.6175e-07 9.609472e-04 2.6200e-07 9.416934e-04 2.6225e-07 9.228253e-04 
+ 2.6250e-07 9.043353e-04 2.6275e-07 8.862158e-04 2.6300e-07 8.684593e-04 2.6325e-07 8.510586e-04 
+ 2.6350e-07 8.340065e-04 2.6375e-07 8.172961e-04 2.6400e-07 8.009205e-04 2.6425e-07 7.848731e-04 
+ 2.6450e-07 7.691471e-04 2.6475e-07 7.537362e-04 2.6500e-07 7.386342e-04 2.6525e-07 7.238347e-04 
+ 2.6550e-07 7.093317e-04 2.6575e-07 6.951193e-04 2.6600e-07 6.811917e-04 2.6625e-07 6.675431e-04 
+ 2.6650e-07 6.541680e-04 2.6675e-07 6.410609e-04 2.6700e-07 6.282164e-04 2.6725e-07 6.156293e-04 
+ 2.6750e-07 6.032944e-04 2.6775e-07 5.912066e-04 2.6800e-07 5.793610e-04 2.6825e-07 5.677527e-04 
+ 2.6850e-07 5.563771e-04 2.6875e-07 5.452293e-04 2.6900e-07 5.343050e-04 2.6925e-07 5.235995e-04 
+ 2.6950e-07 5.131085e-04 2.6975e-07 5.028277e-04 2.7000e-07 4.927529e-04 2.7025e-07 4.828799e-04 
+ 2.7050e-07 4.732048e-04 2.7075e-07 4.637235e-04 2.7100e-07 4.544322e-04 2.7125e-07 4.453271e-04 
+ 2.7150e-07 4.364044e-04 2.7175e-07 4.276605e-04 2.7200e-07 4.190917e-04 2.7225e-07 4.106947e-04 
+ 2.7250e-07 4.024659e-04 2.7275e-07 3.944019e-04 2.7300e-07 3.864996e-04 2.7325e-07 3.787556e-04 
+ 2.7350e-07 3.711667e-04 2.7375e-07 3.637299e-04 2.7400e-07 3.564421e-04 2.7425e-07 3.493003e-04 
+ 2.7450e-07 3.423016e-04 2.7475e-07 3.354432e-04 2.7500e-07 3.287221e-04 2.7525e-07 3.221358e-04 
+ 2.7550e-07 3.156814e-04 2.7575e-07 3.093563e-04 2.7600e-07 3.031579e-04 2.7625e-07 2.970837e-04 
+ 2.7650e-07 2.911313e-04 2.7675e-07 2.852981e-04 2.7700e-07 2.795818e-04 2.7725e-07 2.739800e-04 
+ 2.7750e-07 2.684904e-04 2.7775e-07 2.631109e-04 2.7800e-07 2.578391e-04 2.7825e-07 2.526730e-04 
+ 2.7850e-07 2.476103e-04 2.7875e-07 2.426492e-04 2.7900e-07 2.377874e-04 2.7925e-07 2.330230e-04 
+ 2.7950e-07 2.283541e-04 2.7975e-07 2.237787e-04 2.8000e-07 1.975439e-04 2.8025e-07 1.935858e-04 
+ 2.8050e-07 1.897071e-04 2.8075e-07 1.859061e-04 2.8100e-07 1.821812e-04 2.8125e-07 1.785310e-04 
+ 2.8150e-07 1.749539e-04 2.8175e-07 1.714484e-04 2.8200e-07 1.680132e-04 2.8225e-07 3.223649e-04 
+ 2.8250e-07 4.767840e-04 2.8275e-07 6.312692e-04 2.8300e-07 7.858192e-04 2.8325e-07 9.404327e-04 
+ 2.8350e-07 1.095108e-03 2.8375e-07 1.249845e-03 2.8400e-07 1.404641e-03 2.8425e-07 1.376498e-03 
+ 2.8450e-07 1.348918e-03 2.8475e-07 1.321890e-03 2.8500e-07 1.295405e-03 2.8525e-07 1.269449e-03 
+ 2.8550e-07 1.244014e-03 2.8575e-07 1.219089e-03 2.8600e-07 1.194663e-03 2.8625e-07 1.170726e-03 
+ 2.8650e-07 1.147269e-03 2.8675e-07 1.124282e-03 2.8700e-07 1.101756e-03 2.8725e-07 1.079681e-03 
+ 2.8750e-07 1.058048e-03 2.8775e-07 1.036848e-03 2.8800e-07 1.016074e-03 2.8825e-07 9.957155e-04 
+ 2.8850e-07 9.757650e-04 2.8875e-07 9.562143e-04 2.8900e-07 9.370553e-04 2.8925e-07 9.182802e-04 
+ 2.8950e-07 8.998813e-04 2.8975e-07 8.818510e-04 2.9000e-07 8.641819e-04 2.9025e-07 8.468669e-04 
+ 2.9050e-07 8.298989e-04 2.9075e-07 8.132707e-04 2.9100e-07 7.969758e-04 2.9125e-07 7.810074e-04 
+ 2.9150e-07 7.653589e-04 2.9175e-07 7.500239e-04 2.9200e-07 7.349962e-04 2.9225e-07 7.202696e-04 
+ 2.9250e-07 7.058381e-04 2.9275e-07 6.916957e-04 2.9300e-07 6.778367e-04 2.9325e-07 6.642553e-04 
+ 2.9350e-07 6.509461e-04 2.9375e-07 6.379036e-04 2.9400e-07 6.251223e-04 2.9425e-07 6.125972e-04 
+ 2.9450e-07 6.003230e-04 2.9475e-07 5.882948e-04 2.9500e-07 5.765075e-04 2.9525e-07 5.649564e-04 
+ 2.9550e-07 5.536368e-04 2.9575e-07 5.425440e-04 2.9600e-07 5.316734e-04 2.9625e-07 5.210206e-04 
+ 2.9650e-07 5.105813e-04 2.9675e-07 5.003511e-04 2.9700e-07 4.903259e-04 2.9725e-07 4.805016e-04 
+ 2.9750e-07 4.708742e-04 2.9775e-07 4.614396e-04 2.9800e-07 4.521940e-04 2.9825e-07 4.431337e-04 
+ 2.9850e-07 4.342550e-04 2.9875e-07 4.255541e-04 2.9900e-07 4.170276e-04 2.9925e-07 4.086719e-04 
+ 2.9950e-07 4.004836e-04 2.9975e-07 3.924594e-04 3.0000e-07 3.845960e-04 3.0025e-07 3.768901e-04 
+ 3.0050e-07 3.693386e-04 3.0075e-07 3.619384e-04 3.0100e-07 3.546865e-04 3.0125e-07 3.475799e-04 
+ 3.0150e-07 3.406157e-04 3.0175e-07 3.337910e-04 3.0200e-07 3.271031e-04 3.0225e-07 3.205492e-04 
+ 3.0250e-07 3.141265e-04 3.0275e-07 3.078326e-04 3.0300e-07 3.016648e-04 3.0325e-07 2.956205e-04 
+ 3.0350e-07 2.896974e-04 3.0375e-07 2.838929e-04 3.0400e-07 2.782048e-04 3.0425e-07 2.726306e-04 
+ 3.0450e-07 2.671681e-04 3.0475e-07 2.618150e-04 3.0500e-07 2.304679e-04 3.0525e-07 2.258502e-04 
+ 3.0550e-07 2.213250e-04 3.0575e-07 2.168904e-04 3.0600e-07 2.125447e-04 3.0625e-07 2.082861e-04 
+ 3.0650e-07 2.041128e-04 3.0675e-07 2.000232e-04 3.0700e-07 1.960155e-04 3.0725e-07 3.836028e-04 
+ 3.0750e-07 5.712688e-04 3.0775e-07 7.590119e-04 3.0800e-07 9.468306e-04 3.0825e-07 1.134723e-03 
+ 3.0850e-07 1.322689e-03 3.0875e-07 1.510725e-03 3.0900e-07 1.698831e-03 3.0925e-07 1.664793e-03 
+ 3.0950e-07 1.631437e-03 3.0975e-07 1.598749e-03 3.1000e-07 1.566716e-03 3.1025e-07 1.535325e-03 
+ 3.1050e-07 1.504562e-03 3.1075e-07 1.474416e-03 3.1100e-07 1.444875e-03 3.1125e-07 1.415925e-03 
+ 3.1150e-07 1.387555e-03 3.1175e-07 1.359753e-03 3.1200e-07 1.332509e-03 3.1225e-07 1.305810e-03 
+ 3.1250e-07 1.279647e-03 3.1275e-07 1.254007e-03 3.1300e-07 1.228882e-03 3.1325e-07 1.204259e-03 
+ 3.1350e-07 1.180131e-03 3.1375e-07 1.156485e-03 3.1400e-07 1.133313e-03 3.1425e-07 1.110606e-03 
+ 3.1450e-07 1.088354e-03 3.1475e-07 1.066547e-03 3.1500e-07 1.045177e-03 3.1525e-07 1.024236e-03 
+ 3.1550e-07 1.003714e-03 3.1575e-07 9.836033e-04 3.1600e-07 9.638955e-04 3.1625e-07 9.445826e-04 
+ 3.1650e-07 9.256566e-04 3.1675e-07 9.071099e-04 3.1700e-07 8.889348e-04 3.1725e-07 8.711238e-04 
+ 3.1750e-07 8.536697e-04 3.1775e-07 8.365653e-04 3.1800e-07 8.198037e-04 3.1825e-07 8.033778e-04 
+ 3.1850e-07 7.872811e-04 3.1875e-07 7.715069e-04 3.1900e-07 7.560488e-04 3.1925e-07 7.409004e-04 
+ 3.1950e-07 7.260555e-04 3.1975e-07 7.115080e-04 3.2000e-07 6.972520e-04 3.2025e-07 6.832817e-04 
+ 3.2050e-07 6.695912e-04 3.2075e-07 6.561751e-04 3.2100e-07 6.430278e-04 3.2125e-07 6.301439e-04 
+ 3.2150e-07 6.175181e-04 3.2175e-07 6.051453e-04 3.2200e-07 5.930205e-04 3.2225e-07 5.811385e-04 
+ 3.2250e-07 5.694947e-04 3.2275e-07 5.580841e-04 3.2300e-07 5.469022e-04 3.2325e-07 5.359443e-04 
+ 3.2350e-07 5.252059e-04 3.2375e-07 5.146827e-04 3.2400e-07 5.043704e-04 3.2425e-07 4.942647e-04 
+ 3.2450e-07 4.843615e-04 3.2475e-07 4.746566e-04 3.2500e-07 4.651463e-04 3.2525e-07 4.558265e-04 
+ 3.2550e-07 4.466934e-04 3.2575e-07 4.377433e-04 3.2600e-07 4.289726e-04 3.2625e-07 4.203775e-04 
+ 3.2650e-07 4.119547e-04 3.2675e-07 4.037007e-04 3.2700e-07 3.956120e-04 3.2725e-07 3.876854e-04 
+ 3.2750e-07 3.799176e-04 3.2775e-07 3.723055e-04 3.2800e-07 3.648459e-04 3.2825e-07 3.575357e-04 
+ 3.2850e-07 3.503720e-04 3.2875e-07 3.433518e-04 3.2900e-07 3.364723e-04 3.2925e-07 3.297307e-04 
+ 3.2950e-07 3.231241e-04 3.2975e-07 3.166499e-04 3.3000e-07 2.798539e-04 3.3025e-07 2.742466e-04 
+ 3.3050e-07 2.687517e-04 3.3075e-07 2.633669e-04 3.3100e-07 2.580900e-04 3.3125e-07 2.529189e-04 
+ 3.3150e-07 2.478513e-04 3.3175e-07 2.428853e-04 3.3200e-07 2.380188e-04 3.3225e-07 2.332498e-04 
+ 3.3250e-07 2.285763e-04 3.3275e-07 2.239965e-04 3.3300e-07 2.195084e-04 3.3325e-07 2.151103e-04 
+ 3.3350e-07 2.108003e-04 3.3375e-07 2.065766e-04 3.3400e-07 2.024376e-04 3.3425e-07 1.983815e-04 
+ 3.3450e-07 1.944066e-04 3.3475e-07 1.905114e-04 3.3500e-07 1.866943e-04 3.3525e-07 1.829536e-04 
+ 3.3550e-07 1.792879e-04 3.3575e-07 1.756957e-04 3.3600e-07 1.721754e-04 3.3625e-07 1.687256e-04 
+ 3.3650e-07 1.653450e-04 3.3675e-07 1.620321e-04 3.3700e-07 1.587856e-04 3.3725e-07 1.556041e-04 
+ 3.3750e-07 1.524863e-04 3.3775e-07 1.494311e-04 3.3800e-07 1.464370e-04 3.3825e-07 1.435030e-04 
+ 3.3850e-07 1.406277e-04 3.3875e-07 1.378101e-04 3.3900e-07 1.350489e-04 3.3925e-07 1.323430e-04 
+ 3.3950e-07 1.296913e-04 3.3975e-07 1.270928e-04 3.4000e-07 1.245463e-04 3.4025e-07 1.220509e-04 
+ 3.4050e-07 1.196054e-04 3.4075e-07 1.172090e-04 3.4100e-07 1.148605e-04 3.4125e-07 1.125591e-04 
+ 3.4150e-07 1.103039e-04 3.4175e-07 1.080938e-04 3.4200e-07 1.059280e-04 3.4225e-07 1.038056e-04 
+ 3.4250e-07 1.017257e-04 3.4275e-07 9.968751e-05 3.4300e-07 9.769014e-05 3.4325e-07 9.573279e-05 
+ 3.4350e-07 9.381466e-05 3.4375e-07 9.193496e-05 3.4400e-07 9.009292e-05 3.4425e-07 8.828779e-05 
+ 3.4450e-07 8.651883e-05 3.4475e-07 8.478532e-05 3.4500e-07 8.308653e-05 3.4525e-07 8.142179e-05 
+ 3.4550e-07 7.979039e-05 3.4575e-07 7.819169e-05 3.4600e-07 7.662502e-05 3.4625e-07 7.508974e-05 
+ 3.4650e-07 7.358522e-05 3.4675e-07 7.211084e-05 3.4700e-07 7.066601e-05 3.4725e-07 6.925012e-05 
+ 3.4750e-07 6.786260e-05 3.4775e-07 6.650289e-05 3.4800e-07 6.517042e-05 3.4825e-07 6.386464e-05 
+ 3.4850e-07 6.258503e-05 3.4875e-07 6.133106e-05 3.4900e-07 6.010221e-05 3.4925e-07 5.889799e-05 
+ 3.4950e-07 5.771789e-05 3.4975e-07 5.656144e-05 3.5000e-07 5.542815e-05 3.5025e-07 5.431758e-05 
+ 3.5050e-07 5.322926e-05 3.5075e-07 5.216274e-05 3.5100e-07 5.111759e-05 3.5125e-07 5.009338e-05 
+ 3.5150e-07 4.908970e-05 3.5175e-07 4.810612e-05 3.5200e-07 4.714225e-05 3.5225e-07 4.619770e-05 
+ 3.5250e-07 4.527206e-05 3.5275e-07 4.436498e-05 3.5300e-07 4.347607e-05 3.5325e-07 4.260497e-05 
+ 3.5350e-07 4.175132e-05 3.5375e-07 4.091478e-05 3.5400e-07 4.009500e-05 3.5425e-07 3.929165e-05 
+ 3.5450e-07 3.850439e-05 3.5475e-07 3.773290e-05 3.5500e-07 0.000000e+00 5.3475e-07 0 
+ 5.3500e-07 0.000000e+00 )
.ends
