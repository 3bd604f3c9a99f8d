* photomultiplier current of case function, written by tests/cases/pmt_pulse.tcl; do not edit
* decay 12.352 ns, 85% of each pulse in its own period, seed 1
.subckt pmt_function plus minus
ipmt minus plus pwl(
+ 0.0000e+00 0.000000e+00 2.8175e-07 0 2.8200e-07 2.027741e-17 2.8225e-07 9.575738e-05 
+ 2.8250e-07 1.915148e-04 2.8275e-07 2.872721e-04 2.8300e-07 3.830295e-04 2.8325e-07 4.787869e-04 
+ 2.8350e-07 5.745443e-04 2.8375e-07 6.703016e-04 2.8400e-07 7.660590e-04 2.8425e-07 7.507100e-04 
+ 2.8450e-07 7.356686e-04 2.8475e-07 7.209285e-04 2.8500e-07 7.064838e-04 2.8525e-07 6.923284e-04 
+ 2.8550e-07 6.784567e-04 2.8575e-07 6.648630e-04 2.8600e-07 6.515416e-04 2.8625e-07 6.384871e-04 
+ 2.8650e-07 6.256942e-04 2.8675e-07 6.131576e-04 2.8700e-07 6.008722e-04 2.8725e-07 5.888329e-04 
+ 2.8750e-07 5.770349e-04 2.8775e-07 5.654732e-04 2.8800e-07 5.541432e-04 2.8825e-07 5.430403e-04 
+ 2.8850e-07 5.321597e-04 2.8875e-07 5.214972e-04 2.8900e-07 5.110484e-04 2.8925e-07 5.008088e-04 
+ 2.8950e-07 4.907745e-04 2.8975e-07 4.809412e-04 2.9000e-07 4.713049e-04 2.9025e-07 4.618617e-04 
+ 2.9050e-07 4.526077e-04 2.9075e-07 4.435391e-04 2.9100e-07 4.346522e-04 2.9125e-07 4.259434e-04 
+ 2.9150e-07 4.174091e-04 2.9175e-07 4.090457e-04 2.9200e-07 4.008500e-04 2.9225e-07 3.928184e-04 
+ 2.9250e-07 3.849478e-04 2.9275e-07 3.772349e-04 2.9300e-07 3.696765e-04 2.9325e-07 3.622695e-04 
+ 2.9350e-07 3.550110e-04 2.9375e-07 3.478979e-04 2.9400e-07 3.409273e-04 2.9425e-07 3.340964e-04 
+ 2.9450e-07 3.274023e-04 2.9475e-07 3.208424e-04 2.9500e-07 3.144139e-04 2.9525e-07 3.081142e-04 
+ 2.9550e-07 3.019407e-04 2.9575e-07 2.958910e-04 2.9600e-07 2.899624e-04 2.9625e-07 2.841526e-04 
+ 2.9650e-07 2.784593e-04 2.9675e-07 2.728800e-04 2.9700e-07 2.674125e-04 2.9725e-07 2.620545e-04 
+ 2.9750e-07 2.568039e-04 2.9775e-07 2.516585e-04 2.9800e-07 2.466162e-04 2.9825e-07 2.416749e-04 
+ 2.9850e-07 2.368327e-04 2.9875e-07 2.320874e-04 2.9900e-07 2.274372e-04 2.9925e-07 2.228802e-04 
+ 2.9950e-07 2.184145e-04 2.9975e-07 2.140383e-04 3.0000e-07 2.097498e-04 3.0025e-07 2.055472e-04 
+ 3.0050e-07 2.014288e-04 3.0075e-07 1.973929e-04 3.0100e-07 1.934379e-04 3.0125e-07 1.895621e-04 
+ 3.0150e-07 1.857640e-04 3.0175e-07 1.820419e-04 3.0200e-07 1.783945e-04 3.0225e-07 1.748201e-04 
+ 3.0250e-07 1.713174e-04 3.0275e-07 1.678848e-04 3.0300e-07 1.645210e-04 3.0325e-07 1.612246e-04 
+ 3.0350e-07 1.579943e-04 3.0375e-07 1.548287e-04 3.0400e-07 1.517265e-04 3.0425e-07 1.486864e-04 
+ 3.0450e-07 1.457073e-04 3.0475e-07 1.427879e-04 3.0500e-07 1.399269e-04 3.0525e-07 1.371233e-04 
+ 3.0550e-07 1.343759e-04 3.0575e-07 1.316835e-04 3.0600e-07 1.290450e-04 3.0625e-07 1.264594e-04 
+ 3.0650e-07 1.239257e-04 3.0675e-07 1.214426e-04 3.0700e-07 1.190094e-04 3.0725e-07 1.166249e-04 
+ 3.0750e-07 1.142881e-04 3.0775e-07 1.119982e-04 3.0800e-07 1.097542e-04 3.0825e-07 1.075551e-04 
+ 3.0850e-07 1.054001e-04 3.0875e-07 1.032883e-04 3.0900e-07 1.012188e-04 3.0925e-07 9.919074e-05 
+ 3.0950e-07 9.720332e-05 3.0975e-07 9.525572e-05 3.1000e-07 9.334715e-05 3.1025e-07 9.147682e-05 
+ 3.1050e-07 8.964396e-05 3.1075e-07 8.784783e-05 3.1100e-07 8.608769e-05 3.1125e-07 8.436281e-05 
+ 3.1150e-07 8.267249e-05 3.1175e-07 8.101604e-05 3.1200e-07 7.939278e-05 3.1225e-07 7.780204e-05 
+ 3.1250e-07 7.624317e-05 3.1275e-07 7.471554e-05 3.1300e-07 7.321852e-05 3.1325e-07 7.175149e-05 
+ 3.1350e-07 7.031386e-05 3.1375e-07 6.890503e-05 3.1400e-07 6.752443e-05 3.1425e-07 6.617149e-05 
+ 3.1450e-07 6.484565e-05 3.1475e-07 6.354639e-05 3.1500e-07 6.227315e-05 3.1525e-07 6.102543e-05 
+ 3.1550e-07 5.980271e-05 3.1575e-07 5.860448e-05 3.1600e-07 5.743026e-05 3.1625e-07 5.627957e-05 
+ 3.1650e-07 5.515194e-05 3.1675e-07 5.404690e-05 3.1700e-07 5.296400e-05 3.1725e-07 5.190280e-05 
+ 3.1750e-07 5.086286e-05 3.1775e-07 4.984375e-05 3.1800e-07 4.884507e-05 3.1825e-07 4.786639e-05 
+ 3.1850e-07 4.690733e-05 3.1875e-07 4.596748e-05 3.1900e-07 4.504646e-05 3.1925e-07 4.414390e-05 
+ 3.1950e-07 4.325942e-05 3.1975e-07 4.239266e-05 3.2000e-07 4.154327e-05 3.2025e-07 4.071089e-05 
+ 3.2050e-07 3.989520e-05 3.2075e-07 3.909584e-05 3.2100e-07 3.831251e-05 3.2125e-07 3.754487e-05 
+ 3.2150e-07 3.679261e-05 3.2175e-07 3.605542e-05 3.2200e-07 3.533300e-05 3.2225e-07 3.462506e-05 
+ 3.2250e-07 3.393130e-05 3.2275e-07 3.325144e-05 3.2300e-07 3.258521e-05 3.2325e-07 3.193232e-05 
+ 3.2350e-07 3.129252e-05 3.2375e-07 3.066553e-05 3.2400e-07 3.005111e-05 3.2425e-07 2.944899e-05 
+ 3.2450e-07 2.885894e-05 3.2475e-07 2.828072e-05 3.2500e-07 2.771408e-05 3.2525e-07 2.715879e-05 
+ 3.2550e-07 2.661463e-05 3.2575e-07 2.608137e-05 3.2600e-07 2.555879e-05 3.2625e-07 2.504669e-05 
+ 3.2650e-07 2.454485e-05 3.2675e-07 2.405306e-05 3.2700e-07 2.357113e-05 3.2725e-07 2.309885e-05 
+ 3.2750e-07 2.263603e-05 3.2775e-07 2.218249e-05 3.2800e-07 2.173803e-05 3.2825e-07 2.130249e-05 
+ 3.2850e-07 2.087566e-05 3.2875e-07 2.045739e-05 3.2900e-07 2.004750e-05 3.2925e-07 1.964582e-05 
+ 3.2950e-07 1.925219e-05 3.2975e-07 1.886645e-05 3.3000e-07 0.000000e+00 3.5675e-07 0 
+ 3.5700e-07 2.027741e-17 3.5725e-07 9.575738e-05 3.5750e-07 1.915148e-04 3.5775e-07 2.872721e-04 
+ 3.5800e-07 3.830295e-04 3.5825e-07 4.787869e-04 3.5850e-07 5.745443e-04 3.5875e-07 6.703016e-04 
+ 3.5900e-07 7.660590e-04 3.5925e-07 7.507100e-04 3.5950e-07 7.356686e-04 3.5975e-07 7.209285e-04 
+ 3.6000e-07 7.064838e-04 3.6025e-07 6.923284e-04 3.6050e-07 6.784567e-04 3.6075e-07 6.648630e-04 
+ 3.6100e-07 6.515416e-04 3.6125e-07 6.384871e-04 3.6150e-07 6.256942e-04 3.6175e-07 6.131576e-04 
+ 3.6200e-07 6.008722e-04 3.6225e-07 5.888329e-04 3.6250e-07 5.770349e-04 3.6275e-07 5.654732e-04 
+ 3.6300e-07 5.541432e-04 3.6325e-07 5.430403e-04 3.6350e-07 5.321597e-04 3.6375e-07 5.214972e-04 
+ 3.6400e-07 5.110484e-04 3.6425e-07 5.008088e-04 3.6450e-07 4.907745e-04 3.6475e-07 4.809412e-04 
+ 3.6500e-07 4.713049e-04 3.6525e-07 4.618617e-04 3.6550e-07 4.526077e-04 3.6575e-07 4.435391e-04 
+ 3.6600e-07 4.346522e-04 3.6625e-07 4.259434e-04 3.6650e-07 4.174091e-04 3.6675e-07 4.090457e-04 
+ 3.6700e-07 4.008500e-04 3.6725e-07 3.928184e-04 3.6750e-07 3.849478e-04 3.6775e-07 3.772349e-04 
+ 3.6800e-07 3.696765e-04 3.6825e-07 3.622695e-04 3.6850e-07 3.550110e-04 3.6875e-07 3.478979e-04 
+ 3.6900e-07 3.409273e-04 3.6925e-07 3.340964e-04 3.6950e-07 3.274023e-04 3.6975e-07 3.208424e-04 
+ 3.7000e-07 3.144139e-04 3.7025e-07 3.081142e-04 3.7050e-07 3.019407e-04 3.7075e-07 2.958910e-04 
+ 3.7100e-07 2.899624e-04 3.7125e-07 2.841526e-04 3.7150e-07 2.784593e-04 3.7175e-07 2.728800e-04 
+ 3.7200e-07 2.674125e-04 3.7225e-07 2.620545e-04 3.7250e-07 2.568039e-04 3.7275e-07 2.516585e-04 
+ 3.7300e-07 2.466162e-04 3.7325e-07 2.416749e-04 3.7350e-07 2.368327e-04 3.7375e-07 2.320874e-04 
+ 3.7400e-07 2.274372e-04 3.7425e-07 2.228802e-04 3.7450e-07 2.184145e-04 3.7475e-07 2.140383e-04 
+ 3.7500e-07 2.097498e-04 3.7525e-07 2.055472e-04 3.7550e-07 2.014288e-04 3.7575e-07 1.973929e-04 
+ 3.7600e-07 1.934379e-04 3.7625e-07 1.895621e-04 3.7650e-07 1.857640e-04 3.7675e-07 1.820419e-04 
+ 3.7700e-07 1.783945e-04 3.7725e-07 1.748201e-04 3.7750e-07 1.713174e-04 3.7775e-07 1.678848e-04 
+ 3.7800e-07 1.645210e-04 3.7825e-07 1.612246e-04 3.7850e-07 1.579943e-04 3.7875e-07 1.548287e-04 
+ 3.7900e-07 1.517265e-04 3.7925e-07 1.486864e-04 3.7950e-07 1.457073e-04 3.7975e-07 1.427879e-04 
+ 3.8000e-07 1.399269e-04 3.8025e-07 1.371233e-04 3.8050e-07 1.343759e-04 3.8075e-07 1.316835e-04 
+ 3.8100e-07 1.290450e-04 3.8125e-07 1.264594e-04 3.8150e-07 1.239257e-04 3.8175e-07 1.214426e-04 
+ 3.8200e-07 1.190094e-04 3.8225e-07 1.166249e-04 3.8250e-07 1.142881e-04 3.8275e-07 1.119982e-04 
+ 3.8300e-07 1.097542e-04 3.8325e-07 1.075551e-04 3.8350e-07 1.054001e-04 3.8375e-07 1.032883e-04 
+ 3.8400e-07 1.012188e-04 3.8425e-07 9.919074e-05 3.8450e-07 9.720332e-05 3.8475e-07 9.525572e-05 
+ 3.8500e-07 9.334715e-05 3.8525e-07 9.147682e-05 3.8550e-07 8.964396e-05 3.8575e-07 8.784783e-05 
+ 3.8600e-07 8.608769e-05 3.8625e-07 8.436281e-05 3.8650e-07 8.267249e-05 3.8675e-07 8.101604e-05 
+ 3.8700e-07 7.939278e-05 3.8725e-07 7.780204e-05 3.8750e-07 7.624317e-05 3.8775e-07 7.471554e-05 
+ 3.8800e-07 7.321852e-05 3.8825e-07 7.175149e-05 3.8850e-07 7.031386e-05 3.8875e-07 6.890503e-05 
+ 3.8900e-07 6.752443e-05 3.8925e-07 6.617149e-05 3.8950e-07 6.484565e-05 3.8975e-07 6.354639e-05 
+ 3.9000e-07 6.227315e-05 3.9025e-07 6.102543e-05 3.9050e-07 5.980271e-05 3.9075e-07 5.860448e-05 
+ 3.9100e-07 5.743026e-05 3.9125e-07 5.627957e-05 3.9150e-07 5.515194e-05 3.9175e-07 5.404690e-05 
+ 3.9200e-07 5.296400e-05 3.9225e-07 5.190280e-05 3.9250e-07 5.086286e-05 3.9275e-07 4.984375e-05 
+ 3.9300e-07 4.884507e-05 3.9325e-07 4.786639e-05 3.9350e-07 4.690733e-05 3.9375e-07 4.596748e-05 
+ 3.9400e-07 4.504646e-05 3.9425e-07 4.414390e-05 3.9450e-07 4.325942e-05 3.9475e-07 4.239266e-05 
+ 3.9500e-07 4.154327e-05 3.9525e-07 4.071089e-05 3.9550e-07 3.989520e-05 3.9575e-07 3.909584e-05 
+ 3.9600e-07 3.831251e-05 3.9625e-07 3.754487e-05 3.9650e-07 3.679261e-05 3.9675e-07 3.605542e-05 
+ 3.9700e-07 3.533300e-05 3.9725e-07 3.462506e-05 3.9750e-07 3.393130e-05 3.9775e-07 3.325144e-05 
+ 3.9800e-07 3.258521e-05 3.9825e-07 3.193232e-05 3.9850e-07 3.129252e-05 3.9875e-07 3.066553e-05 
+ 3.9900e-07 3.005111e-05 3.9925e-07 2.944899e-05 3.9950e-07 2.885894e-05 3.9975e-07 2.828072e-05 
+ 4.0000e-07 2.771408e-05 4.0025e-07 2.715879e-05 4.0050e-07 2.661463e-05 4.0075e-07 2.608137e-05 
+ 4.0100e-07 2.555879e-05 4.0125e-07 2.504669e-05 4.0150e-07 2.454485e-05 4.0175e-07 2.405306e-05 
+ 4.0200e-07 2.357113e-05 4.0225e-07 2.309885e-05 4.0250e-07 2.263603e-05 4.0275e-07 2.218249e-05 
+ 4.0300e-07 2.173803e-05 4.0325e-07 2.130249e-05 4.0350e-07 2.087566e-05 4.0375e-07 2.045739e-05 
+ 4.0400e-07 2.004750e-05 4.0425e-07 1.964582e-05 4.0450e-07 1.925219e-05 4.0475e-07 1.886645e-05 
+ 4.0500e-07 0.000000e+00 5.8475e-07 0 5.8500e-07 0.000000e+00 )
.ends
