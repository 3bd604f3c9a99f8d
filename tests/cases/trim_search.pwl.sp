* photomultiplier current of case trim_search, written by tests/cases/pmt_pulse.tcl; do not edit
* decay 12.352 ns, 85% of each pulse in its own period, seed 1
.subckt pmt_trim_search plus minus
ipmt minus plus pwl(
+ 0.0000e+00 0.000000e+00 1.3175e-07 0 1.3200e-07 1.013871e-17 1.3225e-07 9.575738e-05 
+ 1.3250e-07 1.915148e-04 1.3275e-07 2.872721e-04 1.3300e-07 3.830295e-04 1.3325e-07 4.787869e-04 
+ 1.3350e-07 5.745443e-04 1.3375e-07 6.703016e-04 1.3400e-07 7.660590e-04 1.3425e-07 7.507100e-04 
+ 1.3450e-07 7.356686e-04 1.3475e-07 7.209285e-04 1.3500e-07 7.064838e-04 1.3525e-07 6.923284e-04 
+ 1.3550e-07 6.784567e-04 1.3575e-07 6.648630e-04 1.3600e-07 6.515416e-04 1.3625e-07 6.384871e-04 
+ 1.3650e-07 6.256942e-04 1.3675e-07 6.131576e-04 1.3700e-07 6.008722e-04 1.3725e-07 5.888329e-04 
+ 1.3750e-07 5.770349e-04 1.3775e-07 5.654732e-04 1.3800e-07 5.541432e-04 1.3825e-07 5.430403e-04 
+ 1.3850e-07 5.321597e-04 1.3875e-07 5.214972e-04 1.3900e-07 5.110484e-04 1.3925e-07 5.008088e-04 
+ 1.3950e-07 4.907745e-04 1.3975e-07 4.809412e-04 1.4000e-07 4.713049e-04 1.4025e-07 4.618617e-04 
+ 1.4050e-07 4.526077e-04 1.4075e-07 4.435391e-04 1.4100e-07 4.346522e-04 1.4125e-07 4.259434e-04 
+ 1.4150e-07 4.174091e-04 1.4175e-07 4.090457e-04 1.4200e-07 4.008500e-04 1.4225e-07 3.928184e-04 
+ 1.4250e-07 3.849478e-04 1.4275e-07 3.772349e-04 1.4300e-07 3.696765e-04 1.4325e-07 3.622695e-04 
+ 1.4350e-07 3.550110e-04 1.4375e-07 3.478979e-04 1.4400e-07 3.409273e-04 1.4425e-07 3.340964e-04 
+ 1.4450e-07 3.274023e-04 1.4475e-07 3.208424e-04 1.4500e-07 3.144139e-04 1.4525e-07 3.081142e-04 
+ 1.4550e-07 3.019407e-04 1.4575e-07 2.958910e-04 1.4600e-07 2.899624e-04 1.4625e-07 2.841526e-04 
+ 1.4650e-07 2.784593e-04 1.4675e-07 2.728800e-04 1.4700e-07 2.674125e-04 1.4725e-07 2.620545e-04 
+ 1.4750e-07 2.568039e-04 1.4775e-07 2.516585e-04 1.4800e-07 2.466162e-04 1.4825e-07 2.416749e-04 
+ 1.4850e-07 2.368327e-04 1.4875e-07 2.320874e-04 1.4900e-07 2.274372e-04 1.4925e-07 2.228802e-04 
+ 1.4950e-07 2.184145e-04 1.4975e-07 2.140383e-04 1.5000e-07 2.097498e-04 1.5025e-07 2.055472e-04 
+ 1.5050e-07 2.014288e-04 1.5075e-07 1.973929e-04 1.5100e-07 1.934379e-04 1.5125e-07 1.895621e-04 
+ 1.5150e-07 1.857640e-04 1.5175e-07 1.820419e-04 1.5200e-07 1.783945e-04 1.5225e-07 1.748201e-04 
+ 1.5250e-07 1.713174e-04 1.5275e-07 1.678848e-04 1.5300e-07 1.645210e-04 1.5325e-07 1.612246e-04 
+ 1.5350e-07 1.579943e-04 1.5375e-07 1.548287e-04 1.5400e-07 1.517265e-04 1.5425e-07 1.486864e-04 
+ 1.5450e-07 1.457073e-04 1.5475e-07 1.427879e-04 1.5500e-07 1.399269e-04 1.5525e-07 1.371233e-04 
+ 1.5550e-07 1.343759e-04 1.5575e-07 1.316835e-04 1.5600e-07 1.290450e-04 1.5625e-07 1.264594e-04 
+ 1.5650e-07 1.239257e-04 1.5675e-07 1.214426e-04 1.5700e-07 1.190094e-04 1.5725e-07 1.166249e-04 
+ 1.5750e-07 1.142881e-04 1.5775e-07 1.119982e-04 1.5800e-07 1.097542e-04 1.5825e-07 1.075551e-04 
+ 1.5850e-07 1.054001e-04 1.5875e-07 1.032883e-04 1.5900e-07 1.012188e-04 1.5925e-07 9.919074e-05 
+ 1.5950e-07 9.720332e-05 1.5975e-07 9.525572e-05 1.6000e-07 9.334715e-05 1.6025e-07 9.147682e-05 
+ 1.6050e-07 8.964396e-05 1.6075e-07 8.784783e-05 1.6100e-07 8.608769e-05 1.6125e-07 8.436281e-05 
+ 1.6150e-07 8.267249e-05 1.6175e-07 8.101604e-05 1.6200e-07 7.939278e-05 1.6225e-07 7.780204e-05 
+ 1.6250e-07 7.624317e-05 1.6275e-07 7.471554e-05 1.6300e-07 7.321852e-05 1.6325e-07 7.175149e-05 
+ 1.6350e-07 7.031386e-05 1.6375e-07 6.890503e-05 1.6400e-07 6.752443e-05 1.6425e-07 6.617149e-05 
+ 1.6450e-07 6.484565e-05 1.6475e-07 6.354639e-05 1.6500e-07 6.227315e-05 1.6525e-07 6.102543e-05 
+ 1.6550e-07 5.980271e-05 1.6575e-07 5.860448e-05 1.6600e-07 5.743026e-05 1.6625e-07 5.627957e-05 
+ 1.6650e-07 5.515194e-05 1.6675e-07 5.404690e-05 1.6700e-07 5.296400e-05 1.6725e-07 5.190280e-05 
+ 1.6750e-07 5.086286e-05 1.6775e-07 4.984375e-05 1.6800e-07 4.884507e-05 1.6825e-07 4.786639e-05 
+ 1.6850e-07 4.690733e-05 1.6875e-07 4.596748e-05 1.6900e-07 4.504646e-05 1.6925e-07 4.414390e-05 
+ 1.6950e-07 4.325942e-05 1.6975e-07 4.239266e-05 1.7000e-07 4.154327e-05 1.7025e-07 4.071089e-05 
+ 1.7050e-07 3.989520e-05 1.7075e-07 3.909584e-05 1.7100e-07 3.831251e-05 1.7125e-07 3.754487e-05 
+ 1.7150e-07 3.679261e-05 1.7175e-07 3.605542e-05 1.7200e-07 3.533300e-05 1.7225e-07 3.462506e-05 
+ 1.7250e-07 3.393130e-05 1.7275e-07 3.325144e-05 1.7300e-07 3.258521e-05 1.7325e-07 3.193232e-05 
+ 1.7350e-07 3.129252e-05 1.7375e-07 3.066553e-05 1.7400e-07 3.005111e-05 1.7425e-07 2.944899e-05 
+ 1.7450e-07 2.885894e-05 1.7475e-07 2.828072e-05 1.7500e-07 2.771408e-05 1.7525e-07 2.715879e-05 
+ 1.7550e-07 2.661463e-05 1.7575e-07 2.608137e-05 1.7600e-07 2.555879e-05 1.7625e-07 2.504669e-05 
+ 1.7650e-07 2.454485e-05 1.7675e-07 2.405306e-05 1.7700e-07 2.357113e-05 1.7725e-07 2.309885e-05 
+ 1.7750e-07 2.263603e-05 1.7775e-07 2.218249e-05 1.7800e-07 2.173803e-05 1.7825e-07 2.130249e-05 
+ 1.7850e-07 2.087566e-05 1.7875e-07 2.045739e-05 1.7900e-07 2.004750e-05 1.7925e-07 1.964582e-05 
+ 1.7950e-07 1.925219e-05 1.7975e-07 1.886645e-05 1.8000e-07 0.000000e+00 2.2975e-07 0 
+ 2.3000e-07 0.000000e+00 )
.ends
