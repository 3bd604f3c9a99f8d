* photomultiplier current of case model_hold, written by tests/cases/pmt_pulse.tcl; do not edit
* decay 12.352 ns, 85% of each pulse in its own period, seed 1
.subckt pmt_model_hold plus minus
ipmt minus plus pwl(
+ 0.000000e+00 0.000000e+00 3.320000e-07 0 3.322500e-07 1.915148e-04 3.325000e-07 3.830295e-04 
+ 3.327500e-07 5.745443e-04 3.330000e-07 7.660590e-04 3.332500e-07 9.575738e-04 3.335000e-07 1.149089e-03 
+ 3.337500e-07 1.340603e-03 3.340000e-07 1.532118e-03 3.342500e-07 1.501420e-03 3.345000e-07 1.471337e-03 
+ 3.347500e-07 1.441857e-03 3.350000e-07 1.412968e-03 3.352500e-07 1.384657e-03 3.355000e-07 1.356913e-03 
+ 3.357500e-07 1.329726e-03 3.360000e-07 1.303083e-03 3.362500e-07 1.276974e-03 3.365000e-07 1.251388e-03 
+ 3.367500e-07 1.226315e-03 3.370000e-07 1.201744e-03 3.372500e-07 1.177666e-03 3.375000e-07 1.154070e-03 
+ 3.377500e-07 1.130946e-03 3.380000e-07 1.108286e-03 3.382500e-07 1.086081e-03 3.385000e-07 1.064319e-03 
+ 3.387500e-07 1.042994e-03 3.390000e-07 1.022097e-03 3.392500e-07 1.001618e-03 3.395000e-07 9.815490e-04 
+ 3.397500e-07 9.618824e-04 3.400000e-07 9.426098e-04 3.402500e-07 9.237234e-04 3.405000e-07 9.052154e-04 
+ 3.407500e-07 8.870782e-04 3.410000e-07 8.693045e-04 3.412500e-07 8.518868e-04 3.415000e-07 8.348182e-04 
+ 3.417500e-07 8.180915e-04 3.420000e-07 8.017000e-04 3.422500e-07 7.856369e-04 3.425000e-07 7.698956e-04 
+ 3.427500e-07 7.544698e-04 3.430000e-07 7.393530e-04 3.432500e-07 7.245391e-04 3.435000e-07 7.100220e-04 
+ 3.437500e-07 6.957958e-04 3.440000e-07 6.818546e-04 3.442500e-07 6.681928e-04 3.445000e-07 6.548046e-04 
+ 3.447500e-07 6.416848e-04 3.450000e-07 6.288278e-04 3.452500e-07 6.162284e-04 3.455000e-07 6.038815e-04 
+ 3.457500e-07 5.917819e-04 3.460000e-07 5.799248e-04 3.462500e-07 5.683053e-04 3.465000e-07 5.569185e-04 
+ 3.467500e-07 5.457599e-04 3.470000e-07 5.348249e-04 3.472500e-07 5.241090e-04 3.475000e-07 5.136078e-04 
+ 3.477500e-07 5.033170e-04 3.480000e-07 4.932324e-04 3.482500e-07 4.833499e-04 3.485000e-07 4.736653e-04 
+ 3.487500e-07 4.641748e-04 3.490000e-07 4.548745e-04 3.492500e-07 4.457605e-04 3.495000e-07 4.368291e-04 
+ 3.497500e-07 4.280766e-04 3.500000e-07 4.194996e-04 3.502500e-07 4.110943e-04 3.505000e-07 4.028575e-04 
+ 3.507500e-07 3.947858e-04 3.510000e-07 3.868757e-04 3.512500e-07 3.791242e-04 3.515000e-07 3.715279e-04 
+ 3.517500e-07 3.640839e-04 3.520000e-07 3.567890e-04 3.522500e-07 3.496402e-04 3.525000e-07 3.426347e-04 
+ 3.527500e-07 3.357696e-04 3.530000e-07 3.290420e-04 3.532500e-07 3.224492e-04 3.535000e-07 3.159886e-04 
+ 3.537500e-07 3.096573e-04 3.540000e-07 3.034529e-04 3.542500e-07 2.973729e-04 3.545000e-07 2.914146e-04 
+ 3.547500e-07 2.855757e-04 3.550000e-07 2.798539e-04 3.552500e-07 2.742466e-04 3.555000e-07 2.687517e-04 
+ 3.557500e-07 2.633669e-04 3.560000e-07 2.580900e-04 3.562500e-07 2.529189e-04 3.565000e-07 2.478513e-04 
+ 3.567500e-07 2.428853e-04 3.570000e-07 2.380188e-04 3.572500e-07 3.098557e-04 3.575000e-07 3.817881e-04 
+ 3.577500e-07 4.538142e-04 3.580000e-07 5.259320e-04 3.582500e-07 5.981398e-04 3.585000e-07 6.704357e-04 
+ 3.587500e-07 7.428179e-04 3.590000e-07 8.152848e-04 3.592500e-07 7.989495e-04 3.595000e-07 7.829415e-04 
+ 3.597500e-07 7.672542e-04 3.600000e-07 7.518813e-04 3.602500e-07 7.368164e-04 3.605000e-07 7.220533e-04 
+ 3.607500e-07 7.075860e-04 3.610000e-07 6.934086e-04 3.612500e-07 6.795153e-04 3.615000e-07 6.659003e-04 
+ 3.617500e-07 6.525581e-04 3.620000e-07 6.394833e-04 3.622500e-07 6.266704e-04 3.625000e-07 6.141143e-04 
+ 3.627500e-07 6.018097e-04 3.630000e-07 5.897516e-04 3.632500e-07 5.779352e-04 3.635000e-07 5.663555e-04 
+ 3.637500e-07 5.550078e-04 3.640000e-07 5.438875e-04 3.642500e-07 5.329900e-04 3.645000e-07 5.223109e-04 
+ 3.647500e-07 5.118457e-04 3.650000e-07 5.015902e-04 3.652500e-07 4.915402e-04 3.655000e-07 4.816916e-04 
+ 3.657500e-07 4.720403e-04 3.660000e-07 4.625823e-04 3.662500e-07 4.533139e-04 3.665000e-07 4.442311e-04 
+ 3.667500e-07 4.353304e-04 3.670000e-07 4.266080e-04 3.672500e-07 4.180603e-04 3.675000e-07 4.096840e-04 
+ 3.677500e-07 4.014754e-04 3.680000e-07 3.934313e-04 3.682500e-07 3.855484e-04 3.685000e-07 3.778235e-04 
+ 3.687500e-07 3.702533e-04 3.690000e-07 3.628348e-04 3.692500e-07 3.555649e-04 3.695000e-07 3.484407e-04 
+ 3.697500e-07 3.414592e-04 3.700000e-07 3.346177e-04 3.702500e-07 3.279132e-04 3.705000e-07 3.213430e-04 
+ 3.707500e-07 3.149045e-04 3.710000e-07 3.085949e-04 3.712500e-07 3.024118e-04 3.715000e-07 2.963526e-04 
+ 3.717500e-07 2.904148e-04 3.720000e-07 2.845960e-04 3.722500e-07 2.788937e-04 3.725000e-07 2.733057e-04 
+ 3.727500e-07 2.678297e-04 3.730000e-07 2.624634e-04 3.732500e-07 2.572046e-04 3.735000e-07 2.520512e-04 
+ 3.737500e-07 2.470010e-04 3.740000e-07 2.420520e-04 3.742500e-07 2.372022e-04 3.745000e-07 2.324495e-04 
+ 3.747500e-07 2.277921e-04 3.750000e-07 2.232280e-04 3.752500e-07 2.187553e-04 3.755000e-07 2.143723e-04 
+ 3.757500e-07 2.100770e-04 3.760000e-07 2.058679e-04 3.762500e-07 2.017430e-04 3.765000e-07 1.977009e-04 
+ 3.767500e-07 1.937397e-04 3.770000e-07 1.898578e-04 3.772500e-07 1.860538e-04 3.775000e-07 1.823260e-04 
+ 3.777500e-07 1.786728e-04 3.780000e-07 1.750929e-04 3.782500e-07 1.715847e-04 3.785000e-07 1.681467e-04 
+ 3.787500e-07 1.647777e-04 3.790000e-07 1.614762e-04 3.792500e-07 1.582408e-04 3.795000e-07 1.550702e-04 
+ 3.797500e-07 1.519632e-04 3.800000e-07 1.119415e-04 3.802500e-07 1.096986e-04 3.805000e-07 1.075007e-04 
+ 3.807500e-07 1.053468e-04 3.810000e-07 1.032360e-04 3.812500e-07 1.011675e-04 3.815000e-07 9.914053e-05 
+ 3.817500e-07 9.715412e-05 3.820000e-07 9.520751e-05 3.822500e-07 9.329990e-05 3.825000e-07 9.143052e-05 
+ 3.827500e-07 8.959859e-05 3.830000e-07 8.780336e-05 3.832500e-07 8.604411e-05 3.835000e-07 8.432010e-05 
+ 3.837500e-07 8.263064e-05 3.840000e-07 8.097503e-05 3.842500e-07 7.935259e-05 3.845000e-07 7.776266e-05 
+ 3.847500e-07 7.620458e-05 3.850000e-07 7.467772e-05 3.852500e-07 7.318146e-05 3.855000e-07 7.171517e-05 
+ 3.857500e-07 7.027826e-05 3.860000e-07 6.887015e-05 3.862500e-07 6.749025e-05 3.865000e-07 6.613799e-05 
+ 3.867500e-07 6.481283e-05 3.870000e-07 6.351422e-05 3.872500e-07 6.224163e-05 3.875000e-07 6.099454e-05 
+ 3.877500e-07 5.977243e-05 3.880000e-07 5.857482e-05 3.882500e-07 5.740119e-05 3.885000e-07 5.625109e-05 
+ 3.887500e-07 5.512402e-05 3.890000e-07 5.401954e-05 3.892500e-07 5.293719e-05 3.895000e-07 5.187652e-05 
+ 3.897500e-07 5.083711e-05 3.900000e-07 4.981852e-05 3.902500e-07 4.882034e-05 3.905000e-07 4.784216e-05 
+ 3.907500e-07 4.688358e-05 3.910000e-07 4.594421e-05 3.912500e-07 4.502366e-05 3.915000e-07 4.412155e-05 
+ 3.917500e-07 4.323752e-05 3.920000e-07 4.237120e-05 3.922500e-07 4.152224e-05 3.925000e-07 4.069029e-05 
+ 3.927500e-07 3.987500e-05 3.930000e-07 3.907605e-05 3.932500e-07 3.829312e-05 3.935000e-07 3.752586e-05 
+ 3.937500e-07 3.677398e-05 3.940000e-07 3.603717e-05 3.942500e-07 3.531512e-05 3.945000e-07 3.460753e-05 
+ 3.947500e-07 3.391413e-05 3.950000e-07 3.323461e-05 3.952500e-07 3.256871e-05 3.955000e-07 3.191616e-05 
+ 3.957500e-07 3.127668e-05 3.960000e-07 3.065001e-05 3.962500e-07 3.003589e-05 3.965000e-07 2.943409e-05 
+ 3.967500e-07 2.884434e-05 3.970000e-07 2.826640e-05 3.972500e-07 2.770005e-05 3.975000e-07 2.714504e-05 
+ 3.977500e-07 2.660116e-05 3.980000e-07 2.606817e-05 3.982500e-07 2.554586e-05 3.985000e-07 2.503401e-05 
+ 3.987500e-07 2.453242e-05 3.990000e-07 2.404088e-05 3.992500e-07 2.355919e-05 3.995000e-07 2.308716e-05 
+ 3.997500e-07 2.262457e-05 4.000000e-07 2.217126e-05 4.002500e-07 2.172703e-05 4.005000e-07 2.129170e-05 
+ 4.007500e-07 2.086510e-05 4.010000e-07 2.044704e-05 4.012500e-07 2.003735e-05 4.015000e-07 1.963588e-05 
+ 4.017500e-07 1.924245e-05 4.020000e-07 1.885690e-05 4.022500e-07 1.847908e-05 4.025000e-07 1.810883e-05 
+ 4.027500e-07 1.774599e-05 4.030000e-07 1.739043e-05 4.032500e-07 1.704199e-05 4.035000e-07 1.670053e-05 
+ 4.037500e-07 1.636591e-05 4.040000e-07 1.603800e-05 4.042500e-07 1.571666e-05 4.045000e-07 1.540175e-05 
+ 4.047500e-07 1.509316e-05 4.050000e-07 0.000000e+00 4.070000e-07 0 4.072500e-07 1.915148e-04 
+ 4.075000e-07 3.830295e-04 4.077500e-07 5.745443e-04 4.080000e-07 7.660590e-04 4.082500e-07 9.575738e-04 
+ 4.085000e-07 1.149089e-03 4.087500e-07 1.340603e-03 4.090000e-07 1.532118e-03 4.092500e-07 1.501420e-03 
+ 4.095000e-07 1.471337e-03 4.097500e-07 1.441857e-03 4.100000e-07 1.412968e-03 4.102500e-07 1.384657e-03 
+ 4.105000e-07 1.356913e-03 4.107500e-07 1.329726e-03 4.110000e-07 1.303083e-03 4.112500e-07 1.276974e-03 
+ 4.115000e-07 1.251388e-03 4.117500e-07 1.226315e-03 4.120000e-07 1.201744e-03 4.122500e-07 1.177666e-03 
+ 4.125000e-07 1.154070e-03 4.127500e-07 1.130946e-03 4.130000e-07 1.108286e-03 4.132500e-07 1.086081e-03 
+ 4.135000e-07 1.064319e-03 4.137500e-07 1.042994e-03 4.140000e-07 1.022097e-03 4.142500e-07 1.001618e-03 
+ 4.145000e-07 9.815490e-04 4.147500e-07 9.618824e-04 4.150000e-07 9.426098e-04 4.152500e-07 9.237234e-04 
+ 4.155000e-07 9.052154e-04 4.157500e-07 8.870782e-04 4.160000e-07 8.693045e-04 4.162500e-07 8.518868e-04 
+ 4.165000e-07 8.348182e-04 4.167500e-07 8.180915e-04 4.170000e-07 8.017000e-04 4.172500e-07 7.856369e-04 
+ 4.175000e-07 7.698956e-04 4.177500e-07 7.544698e-04 4.180000e-07 7.393530e-04 4.182500e-07 7.245391e-04 
+ 4.185000e-07 7.100220e-04 4.187500e-07 6.957958e-04 4.190000e-07 6.818546e-04 4.192500e-07 6.681928e-04 
+ 4.195000e-07 6.548046e-04 4.197500e-07 6.416848e-04 4.200000e-07 6.288278e-04 4.202500e-07 6.162284e-04 
+ 4.205000e-07 6.038815e-04 4.207500e-07 5.917819e-04 4.210000e-07 5.799248e-04 4.212500e-07 5.683053e-04 
+ 4.215000e-07 5.569185e-04 4.217500e-07 5.457599e-04 4.220000e-07 5.348249e-04 4.222500e-07 5.241090e-04 
+ 4.225000e-07 5.136078e-04 4.227500e-07 5.033170e-04 4.230000e-07 4.932324e-04 4.232500e-07 4.833499e-04 
+ 4.235000e-07 4.736653e-04 4.237500e-07 4.641748e-04 4.240000e-07 4.548745e-04 4.242500e-07 4.457605e-04 
+ 4.245000e-07 4.368291e-04 4.247500e-07 4.280766e-04 4.250000e-07 4.194996e-04 4.252500e-07 4.110943e-04 
+ 4.255000e-07 4.028575e-04 4.257500e-07 3.947858e-04 4.260000e-07 3.868757e-04 4.262500e-07 3.791242e-04 
+ 4.265000e-07 3.715279e-04 4.267500e-07 3.640839e-04 4.270000e-07 3.567890e-04 4.272500e-07 3.496402e-04 
+ 4.275000e-07 3.426347e-04 4.277500e-07 3.357696e-04 4.280000e-07 3.290420e-04 4.282500e-07 3.224492e-04 
+ 4.285000e-07 3.159886e-04 4.287500e-07 3.096573e-04 4.290000e-07 3.034529e-04 4.292500e-07 2.973729e-04 
+ 4.295000e-07 2.914146e-04 4.297500e-07 2.855757e-04 4.300000e-07 2.798539e-04 4.302500e-07 2.742466e-04 
+ 4.305000e-07 2.687517e-04 4.307500e-07 2.633669e-04 4.310000e-07 2.580900e-04 4.312500e-07 2.529189e-04 
+ 4.315000e-07 2.478513e-04 4.317500e-07 2.428853e-04 4.320000e-07 2.380188e-04 4.322500e-07 3.481586e-04 
+ 4.325000e-07 4.583940e-04 4.327500e-07 5.687230e-04 4.330000e-07 6.791438e-04 4.332500e-07 7.896545e-04 
+ 4.335000e-07 9.002534e-04 4.337500e-07 1.010939e-03 4.340000e-07 1.121708e-03 4.342500e-07 1.099233e-03 
+ 4.345000e-07 1.077209e-03 4.347500e-07 1.055626e-03 4.350000e-07 1.034475e-03 4.352500e-07 1.013748e-03 
+ 4.355000e-07 9.934360e-04 4.357500e-07 9.735312e-04 4.360000e-07 9.540253e-04 4.362500e-07 9.349101e-04 
+ 4.365000e-07 9.161780e-04 4.367500e-07 8.978212e-04 4.370000e-07 8.798322e-04 4.372500e-07 8.622036e-04 
+ 4.375000e-07 8.449282e-04 4.377500e-07 8.279990e-04 4.380000e-07 8.114089e-04 4.382500e-07 7.951513e-04 
+ 4.385000e-07 7.792194e-04 4.387500e-07 7.636067e-04 4.390000e-07 7.483069e-04 4.392500e-07 7.333136e-04 
+ 4.395000e-07 7.186207e-04 4.397500e-07 7.042222e-04 4.400000e-07 6.901122e-04 4.402500e-07 6.762849e-04 
+ 4.405000e-07 6.627346e-04 4.407500e-07 6.494559e-04 4.410000e-07 6.364432e-04 4.412500e-07 6.236912e-04 
+ 4.415000e-07 6.111948e-04 4.417500e-07 5.989487e-04 4.420000e-07 5.869480e-04 4.422500e-07 5.751877e-04 
+ 4.425000e-07 5.636631e-04 4.427500e-07 5.523694e-04 4.430000e-07 5.413019e-04 4.432500e-07 5.304562e-04 
+ 4.435000e-07 5.198279e-04 4.437500e-07 5.094124e-04 4.440000e-07 4.992057e-04 4.442500e-07 4.892034e-04 
+ 4.445000e-07 4.794016e-04 4.447500e-07 4.697962e-04 4.450000e-07 4.603832e-04 4.452500e-07 4.511588e-04 
+ 4.455000e-07 4.421193e-04 4.457500e-07 4.332608e-04 4.460000e-07 4.245799e-04 4.462500e-07 4.160729e-04 
+ 4.465000e-07 4.077363e-04 4.467500e-07 3.995668e-04 4.470000e-07 3.915610e-04 4.472500e-07 3.837155e-04 
+ 4.475000e-07 3.760273e-04 4.477500e-07 3.684931e-04 4.480000e-07 3.611099e-04 4.482500e-07 3.538746e-04 
+ 4.485000e-07 3.467842e-04 4.487500e-07 3.398359e-04 4.490000e-07 3.330269e-04 4.492500e-07 3.263543e-04 
+ 4.495000e-07 3.198153e-04 4.497500e-07 3.134074e-04 4.500000e-07 3.071279e-04 4.502500e-07 3.009742e-04 
+ 4.505000e-07 2.949438e-04 4.507500e-07 2.890342e-04 4.510000e-07 2.832430e-04 4.512500e-07 2.775679e-04 
+ 4.515000e-07 2.720064e-04 4.517500e-07 2.665564e-04 4.520000e-07 2.612156e-04 4.522500e-07 2.559818e-04 
+ 4.525000e-07 2.508529e-04 4.527500e-07 2.458267e-04 4.530000e-07 2.409013e-04 4.532500e-07 2.360745e-04 
+ 4.535000e-07 2.313445e-04 4.537500e-07 2.267092e-04 4.540000e-07 2.221668e-04 4.542500e-07 2.177154e-04 
+ 4.545000e-07 2.133531e-04 4.547500e-07 2.090783e-04 4.550000e-07 1.679123e-04 4.552500e-07 1.645480e-04 
+ 4.555000e-07 1.612510e-04 4.557500e-07 1.580202e-04 4.560000e-07 1.548540e-04 4.562500e-07 1.517513e-04 
+ 4.565000e-07 1.487108e-04 4.567500e-07 1.457312e-04 4.570000e-07 1.428113e-04 4.572500e-07 1.399499e-04 
+ 4.575000e-07 1.371458e-04 4.577500e-07 1.343979e-04 4.580000e-07 1.317050e-04 4.582500e-07 1.290662e-04 
+ 4.585000e-07 1.264802e-04 4.587500e-07 1.239460e-04 4.590000e-07 1.214625e-04 4.592500e-07 1.190289e-04 
+ 4.595000e-07 1.166440e-04 4.597500e-07 1.143069e-04 4.600000e-07 1.120166e-04 4.602500e-07 1.097722e-04 
+ 4.605000e-07 1.075728e-04 4.607500e-07 1.054174e-04 4.610000e-07 1.033052e-04 4.612500e-07 1.012354e-04 
+ 4.615000e-07 9.920699e-05 4.617500e-07 9.721925e-05 4.620000e-07 9.527133e-05 4.622500e-07 9.336245e-05 
+ 4.625000e-07 9.149181e-05 4.627500e-07 8.965865e-05 4.630000e-07 8.786222e-05 4.632500e-07 8.610179e-05 
+ 4.635000e-07 8.437663e-05 4.637500e-07 8.268603e-05 4.640000e-07 8.102931e-05 4.642500e-07 7.940578e-05 
+ 4.645000e-07 7.781479e-05 4.647500e-07 7.625566e-05 4.650000e-07 7.472778e-05 4.652500e-07 7.323052e-05 
+ 4.655000e-07 7.176325e-05 4.657500e-07 7.032538e-05 4.660000e-07 6.891632e-05 4.662500e-07 6.753549e-05 
+ 4.665000e-07 6.618233e-05 4.667500e-07 6.485628e-05 4.670000e-07 6.355680e-05 4.672500e-07 6.228336e-05 
+ 4.675000e-07 6.103543e-05 4.677500e-07 5.981250e-05 4.680000e-07 5.861408e-05 4.682500e-07 5.743967e-05 
+ 4.685000e-07 5.628879e-05 4.687500e-07 5.516098e-05 4.690000e-07 5.405575e-05 4.692500e-07 5.297268e-05 
+ 4.695000e-07 5.191130e-05 4.697500e-07 5.087119e-05 4.700000e-07 4.985192e-05 4.702500e-07 4.885307e-05 
+ 4.705000e-07 4.787424e-05 4.707500e-07 4.691501e-05 4.710000e-07 4.597501e-05 4.712500e-07 4.505384e-05 
+ 4.715000e-07 4.415113e-05 4.717500e-07 4.326650e-05 4.720000e-07 4.239960e-05 4.722500e-07 4.155007e-05 
+ 4.725000e-07 4.071756e-05 4.727500e-07 3.990173e-05 4.730000e-07 3.910225e-05 4.732500e-07 3.831879e-05 
+ 4.735000e-07 3.755102e-05 4.737500e-07 3.679864e-05 4.740000e-07 3.606133e-05 4.742500e-07 3.533879e-05 
+ 4.745000e-07 3.463073e-05 4.747500e-07 3.393686e-05 4.750000e-07 3.325689e-05 4.752500e-07 3.259055e-05 
+ 4.755000e-07 3.193755e-05 4.757500e-07 3.129764e-05 4.760000e-07 3.067055e-05 4.762500e-07 3.005603e-05 
+ 4.765000e-07 2.945382e-05 4.767500e-07 2.886367e-05 4.770000e-07 2.828535e-05 4.772500e-07 2.771862e-05 
+ 4.775000e-07 2.716324e-05 4.777500e-07 2.661899e-05 4.780000e-07 2.608564e-05 4.782500e-07 2.556298e-05 
+ 4.785000e-07 2.505079e-05 4.787500e-07 2.454887e-05 4.790000e-07 2.405700e-05 4.792500e-07 2.357499e-05 
+ 4.795000e-07 2.310263e-05 4.797500e-07 2.263974e-05 4.800000e-07 0.000000e+00 4.820000e-07 0 
+ 4.822500e-07 3.830295e-05 4.825000e-07 7.660590e-05 4.827500e-07 1.149089e-04 4.830000e-07 1.532118e-04 
+ 4.832500e-07 1.915148e-04 4.835000e-07 2.298177e-04 4.837500e-07 2.681207e-04 4.840000e-07 3.064236e-04 
+ 4.842500e-07 3.002840e-04 4.845000e-07 2.942674e-04 4.847500e-07 2.883714e-04 4.850000e-07 2.825935e-04 
+ 4.852500e-07 2.769314e-04 4.855000e-07 2.713827e-04 4.857500e-07 2.659452e-04 4.860000e-07 2.606166e-04 
+ 4.862500e-07 2.553948e-04 4.865000e-07 2.502777e-04 4.867500e-07 2.452630e-04 4.870000e-07 2.403489e-04 
+ 4.872500e-07 2.355332e-04 4.875000e-07 2.308140e-04 4.877500e-07 2.261893e-04 4.880000e-07 2.216573e-04 
+ 4.882500e-07 2.172161e-04 4.885000e-07 2.128639e-04 4.887500e-07 2.085989e-04 4.890000e-07 2.044193e-04 
+ 4.892500e-07 2.003235e-04 4.895000e-07 1.963098e-04 4.897500e-07 1.923765e-04 4.900000e-07 1.885220e-04 
+ 4.902500e-07 1.847447e-04 4.905000e-07 1.810431e-04 4.907500e-07 1.774156e-04 4.910000e-07 1.738609e-04 
+ 4.912500e-07 1.703774e-04 4.915000e-07 1.669636e-04 4.917500e-07 1.636183e-04 4.920000e-07 1.603400e-04 
+ 4.922500e-07 1.571274e-04 4.925000e-07 1.539791e-04 4.927500e-07 1.508940e-04 4.930000e-07 1.478706e-04 
+ 4.932500e-07 1.449078e-04 4.935000e-07 1.420044e-04 4.937500e-07 1.391592e-04 4.940000e-07 1.363709e-04 
+ 4.942500e-07 1.336386e-04 4.945000e-07 1.309609e-04 4.947500e-07 1.283370e-04 4.950000e-07 1.257656e-04 
+ 4.952500e-07 1.232457e-04 4.955000e-07 1.207763e-04 4.957500e-07 1.183564e-04 4.960000e-07 1.159850e-04 
+ 4.962500e-07 1.136611e-04 4.965000e-07 1.113837e-04 4.967500e-07 1.091520e-04 4.970000e-07 1.069650e-04 
+ 4.972500e-07 1.048218e-04 4.975000e-07 1.027216e-04 4.977500e-07 1.006634e-04 4.980000e-07 9.864648e-05 
+ 4.982500e-07 9.666997e-05 4.985000e-07 9.473306e-05 4.987500e-07 9.283496e-05 4.990000e-07 9.097489e-05 
+ 4.992500e-07 8.915209e-05 4.995000e-07 8.736581e-05 4.997500e-07 8.561533e-05 5.000000e-07 8.389991e-05 
+ 5.002500e-07 8.221887e-05 5.005000e-07 8.057151e-05 5.007500e-07 7.895715e-05 5.010000e-07 7.737514e-05 
+ 5.012500e-07 7.582483e-05 5.015000e-07 7.430558e-05 5.017500e-07 7.281677e-05 5.020000e-07 7.135779e-05 
+ 5.022500e-07 6.992805e-05 5.025000e-07 6.852695e-05 5.027500e-07 6.715392e-05 5.030000e-07 6.580841e-05 
+ 5.032500e-07 6.448985e-05 5.035000e-07 6.319771e-05 5.037500e-07 6.193146e-05 5.040000e-07 6.069059e-05 
+ 5.042500e-07 5.947457e-05 5.045000e-07 5.828292e-05 5.047500e-07 5.711515e-05 5.050000e-07 5.597077e-05 
+ 5.052500e-07 5.484932e-05 5.055000e-07 5.375035e-05 5.057500e-07 5.267339e-05 5.060000e-07 5.161801e-05 
+ 5.062500e-07 5.058377e-05 5.065000e-07 4.957026e-05 5.067500e-07 4.857706e-05 5.070000e-07 4.760375e-05 
+ 5.072500e-07 1.998618e-04 5.075000e-07 3.521389e-04 5.077500e-07 5.044347e-04 5.080000e-07 6.567489e-04 
+ 5.082500e-07 8.090811e-04 5.085000e-07 9.614309e-04 5.087500e-07 1.113798e-03 5.090000e-07 1.266182e-03 
+ 5.092500e-07 1.240812e-03 5.095000e-07 1.215951e-03 5.097500e-07 1.191588e-03 5.100000e-07 1.167713e-03 
+ 5.102500e-07 1.144316e-03 5.105000e-07 1.121388e-03 5.107500e-07 1.098920e-03 5.110000e-07 1.076902e-03 
+ 5.112500e-07 1.055324e-03 5.115000e-07 1.034180e-03 5.117500e-07 1.013459e-03 5.120000e-07 9.931526e-04 
+ 5.122500e-07 9.732535e-04 5.125000e-07 9.537531e-04 5.127500e-07 9.346434e-04 5.130000e-07 9.159166e-04 
+ 5.132500e-07 8.975650e-04 5.135000e-07 8.795811e-04 5.137500e-07 8.619576e-04 5.140000e-07 8.446872e-04 
+ 5.142500e-07 8.277627e-04 5.145000e-07 8.111774e-04 5.147500e-07 7.949244e-04 5.150000e-07 7.789971e-04 
+ 5.152500e-07 7.633889e-04 5.155000e-07 7.480934e-04 5.157500e-07 7.331044e-04 5.160000e-07 7.184157e-04 
+ 5.162500e-07 7.040213e-04 5.165000e-07 6.899153e-04 5.167500e-07 6.760920e-04 5.170000e-07 6.625456e-04 
+ 5.172500e-07 6.492706e-04 5.175000e-07 6.362616e-04 5.177500e-07 6.235133e-04 5.180000e-07 6.110204e-04 
+ 5.182500e-07 5.987778e-04 5.185000e-07 5.867805e-04 5.187500e-07 5.750236e-04 5.190000e-07 5.635023e-04 
+ 5.192500e-07 5.522118e-04 5.195000e-07 5.411475e-04 5.197500e-07 5.303049e-04 5.200000e-07 5.196795e-04 
+ 5.202500e-07 5.092671e-04 5.205000e-07 4.990633e-04 5.207500e-07 4.890639e-04 5.210000e-07 4.792649e-04 
+ 5.212500e-07 4.696622e-04 5.215000e-07 4.602519e-04 5.217500e-07 4.510301e-04 5.220000e-07 4.419931e-04 
+ 5.222500e-07 4.331372e-04 5.225000e-07 4.244588e-04 5.227500e-07 4.159542e-04 5.230000e-07 4.076200e-04 
+ 5.232500e-07 3.994528e-04 5.235000e-07 3.914493e-04 5.237500e-07 3.836061e-04 5.240000e-07 3.759200e-04 
+ 5.242500e-07 3.683880e-04 5.245000e-07 3.610068e-04 5.247500e-07 3.537736e-04 5.250000e-07 3.466853e-04 
+ 5.252500e-07 3.397390e-04 5.255000e-07 3.329319e-04 5.257500e-07 3.262612e-04 5.260000e-07 3.197241e-04 
+ 5.262500e-07 3.133180e-04 5.265000e-07 3.070403e-04 5.267500e-07 3.008883e-04 5.270000e-07 2.948596e-04 
+ 5.272500e-07 2.889517e-04 5.275000e-07 2.831622e-04 5.277500e-07 2.774887e-04 5.280000e-07 2.719288e-04 
+ 5.282500e-07 2.664804e-04 5.285000e-07 2.611411e-04 5.287500e-07 2.559088e-04 5.290000e-07 2.507813e-04 
+ 5.292500e-07 2.457566e-04 5.295000e-07 2.408326e-04 5.297500e-07 2.360072e-04 5.300000e-07 2.238831e-04 
+ 5.302500e-07 2.193973e-04 5.305000e-07 2.150014e-04 5.307500e-07 2.106936e-04 5.310000e-07 2.064720e-04 
+ 5.312500e-07 2.023351e-04 5.315000e-07 1.982811e-04 5.317500e-07 1.943082e-04 5.320000e-07 1.904150e-04 
+ 5.322500e-07 3.398116e-04 5.325000e-07 4.892846e-04 5.327500e-07 6.388326e-04 5.330000e-07 7.884539e-04 
+ 5.332500e-07 9.381472e-04 5.335000e-07 1.087911e-03 5.337500e-07 1.237744e-03 5.340000e-07 1.387644e-03 
+ 5.342500e-07 1.359841e-03 5.345000e-07 1.332595e-03 5.347500e-07 1.305895e-03 5.350000e-07 1.279729e-03 
+ 5.352500e-07 1.254088e-03 5.355000e-07 1.228961e-03 5.357500e-07 1.204337e-03 5.360000e-07 1.180207e-03 
+ 5.362500e-07 1.156560e-03 5.365000e-07 1.133387e-03 5.367500e-07 1.110678e-03 5.370000e-07 1.088424e-03 
+ 5.372500e-07 1.066616e-03 5.375000e-07 1.045245e-03 5.377500e-07 1.024302e-03 5.380000e-07 1.003779e-03 
+ 5.382500e-07 9.836668e-04 5.385000e-07 9.639578e-04 5.387500e-07 9.446436e-04 5.390000e-07 9.257165e-04 
+ 5.392500e-07 9.071685e-04 5.395000e-07 8.889922e-04 5.397500e-07 8.711801e-04 5.400000e-07 8.537249e-04 
+ 5.402500e-07 8.366194e-04 5.405000e-07 8.198566e-04 5.407500e-07 8.034298e-04 5.410000e-07 7.873320e-04 
+ 5.412500e-07 7.715568e-04 5.415000e-07 7.560976e-04 5.417500e-07 7.409482e-04 5.420000e-07 7.261024e-04 
+ 5.422500e-07 7.115540e-04 5.425000e-07 6.972971e-04 5.427500e-07 6.833258e-04 5.430000e-07 6.696345e-04 
+ 5.432500e-07 6.562175e-04 5.435000e-07 6.430693e-04 5.437500e-07 6.301846e-04 5.440000e-07 6.175580e-04 
+ 5.442500e-07 6.051844e-04 5.445000e-07 5.930588e-04 5.447500e-07 5.811761e-04 5.450000e-07 5.695315e-04 
+ 5.452500e-07 5.581202e-04 5.455000e-07 5.469375e-04 5.457500e-07 5.359789e-04 5.460000e-07 5.252399e-04 
+ 5.462500e-07 5.147160e-04 5.465000e-07 5.044030e-04 5.467500e-07 4.942966e-04 5.470000e-07 4.843927e-04 
+ 5.472500e-07 4.746873e-04 5.475000e-07 4.651763e-04 5.477500e-07 4.558559e-04 5.480000e-07 4.467223e-04 
+ 5.482500e-07 4.377716e-04 5.485000e-07 4.290003e-04 5.487500e-07 4.204047e-04 5.490000e-07 4.119813e-04 
+ 5.492500e-07 4.037268e-04 5.495000e-07 3.956376e-04 5.497500e-07 3.877105e-04 5.500000e-07 3.799422e-04 
+ 5.502500e-07 3.723295e-04 5.505000e-07 3.648694e-04 5.507500e-07 3.575588e-04 5.510000e-07 3.503946e-04 
+ 5.512500e-07 3.433740e-04 5.515000e-07 3.364941e-04 5.517500e-07 3.297520e-04 5.520000e-07 3.231450e-04 
+ 5.522500e-07 3.166704e-04 5.525000e-07 3.103254e-04 5.527500e-07 3.041077e-04 5.530000e-07 2.980145e-04 
+ 5.532500e-07 2.920434e-04 5.535000e-07 2.861919e-04 5.537500e-07 2.804577e-04 5.540000e-07 2.748383e-04 
+ 5.542500e-07 2.693316e-04 5.545000e-07 2.639352e-04 5.547500e-07 2.586469e-04 5.550000e-07 2.238831e-04 
+ 5.552500e-07 2.193973e-04 5.555000e-07 2.150014e-04 5.557500e-07 2.106936e-04 5.560000e-07 2.064720e-04 
+ 5.562500e-07 2.023351e-04 5.565000e-07 1.982811e-04 5.567500e-07 1.943082e-04 5.570000e-07 1.904150e-04 
+ 5.572500e-07 2.249028e-04 5.575000e-07 2.594669e-04 5.577500e-07 2.941060e-04 5.580000e-07 3.288185e-04 
+ 5.582500e-07 3.636030e-04 5.585000e-07 3.984579e-04 5.587500e-07 4.333819e-04 5.590000e-07 4.683737e-04 
+ 5.592500e-07 4.589892e-04 5.595000e-07 4.497927e-04 5.597500e-07 4.407806e-04 5.600000e-07 4.319489e-04 
+ 5.602500e-07 4.232943e-04 5.605000e-07 4.148130e-04 5.607500e-07 4.065017e-04 5.610000e-07 3.983569e-04 
+ 5.612500e-07 3.903753e-04 5.615000e-07 3.825537e-04 5.617500e-07 3.748887e-04 5.620000e-07 3.673773e-04 
+ 5.622500e-07 3.600164e-04 5.625000e-07 3.528030e-04 5.627500e-07 3.457342e-04 5.630000e-07 3.388069e-04 
+ 5.632500e-07 3.320185e-04 5.635000e-07 3.253661e-04 5.637500e-07 3.188469e-04 5.640000e-07 3.124584e-04 
+ 5.642500e-07 3.061979e-04 5.645000e-07 3.000628e-04 5.647500e-07 2.940507e-04 5.650000e-07 2.881590e-04 
+ 5.652500e-07 2.823854e-04 5.655000e-07 2.767274e-04 5.657500e-07 2.711828e-04 5.660000e-07 2.657493e-04 
+ 5.662500e-07 2.604247e-04 5.665000e-07 2.552067e-04 5.667500e-07 2.500933e-04 5.670000e-07 2.450824e-04 
+ 5.672500e-07 2.401718e-04 5.675000e-07 2.353597e-04 5.677500e-07 2.306440e-04 5.680000e-07 2.260227e-04 
+ 5.682500e-07 2.214940e-04 5.685000e-07 2.170561e-04 5.687500e-07 2.127071e-04 5.690000e-07 2.084453e-04 
+ 5.692500e-07 2.042688e-04 5.695000e-07 2.001760e-04 5.697500e-07 1.961652e-04 5.700000e-07 1.922348e-04 
+ 5.702500e-07 1.883831e-04 5.705000e-07 1.846086e-04 5.707500e-07 1.809097e-04 5.710000e-07 1.772850e-04 
+ 5.712500e-07 1.737328e-04 5.715000e-07 1.702519e-04 5.717500e-07 1.668407e-04 5.720000e-07 1.634978e-04 
+ 5.722500e-07 1.602219e-04 5.725000e-07 1.570116e-04 5.727500e-07 1.538657e-04 5.730000e-07 1.507828e-04 
+ 5.732500e-07 1.477617e-04 5.735000e-07 1.448011e-04 5.737500e-07 1.418998e-04 5.740000e-07 1.390567e-04 
+ 5.742500e-07 1.362705e-04 5.745000e-07 1.335401e-04 5.747500e-07 1.308645e-04 5.750000e-07 1.282424e-04 
+ 5.752500e-07 1.256729e-04 5.755000e-07 1.231549e-04 5.757500e-07 1.206873e-04 5.760000e-07 1.182692e-04 
+ 5.762500e-07 1.158995e-04 5.765000e-07 1.135773e-04 5.767500e-07 1.113017e-04 5.770000e-07 1.090716e-04 
+ 5.772500e-07 1.068862e-04 5.775000e-07 1.047446e-04 5.777500e-07 1.026459e-04 5.780000e-07 1.005893e-04 
+ 5.782500e-07 9.857383e-05 5.785000e-07 9.659877e-05 5.787500e-07 9.466329e-05 5.790000e-07 9.276659e-05 
+ 5.792500e-07 9.090789e-05 5.795000e-07 8.908643e-05 5.797500e-07 8.730147e-05 5.800000e-07 5.597077e-05 
+ 5.802500e-07 5.484932e-05 5.805000e-07 5.375035e-05 5.807500e-07 5.267339e-05 5.810000e-07 5.161801e-05 
+ 5.812500e-07 5.058377e-05 5.815000e-07 4.957026e-05 5.817500e-07 4.857706e-05 5.820000e-07 4.760375e-05 
+ 5.822500e-07 1.232559e-04 5.825000e-07 1.989271e-04 5.827500e-07 2.746170e-04 5.830000e-07 3.503253e-04 
+ 5.832500e-07 4.260516e-04 5.835000e-07 5.017955e-04 5.837500e-07 5.775566e-04 5.840000e-07 6.533347e-04 
+ 5.842500e-07 6.402443e-04 5.845000e-07 6.274162e-04 5.847500e-07 6.148451e-04 5.850000e-07 6.025259e-04 
+ 5.852500e-07 5.904535e-04 5.855000e-07 5.786230e-04 5.857500e-07 5.670295e-04 5.860000e-07 5.556683e-04 
+ 5.862500e-07 5.445348e-04 5.865000e-07 5.336243e-04 5.867500e-07 5.229325e-04 5.870000e-07 5.124548e-04 
+ 5.872500e-07 5.021871e-04 5.875000e-07 4.921252e-04 5.877500e-07 4.822648e-04 5.880000e-07 4.726020e-04 
+ 5.882500e-07 4.631328e-04 5.885000e-07 4.538533e-04 5.887500e-07 4.447598e-04 5.890000e-07 4.358485e-04 
+ 5.892500e-07 4.271157e-04 5.895000e-07 4.185579e-04 5.897500e-07 4.101715e-04 5.900000e-07 4.019532e-04 
+ 5.902500e-07 3.938995e-04 5.905000e-07 3.860072e-04 5.907500e-07 3.782731e-04 5.910000e-07 3.706939e-04 
+ 5.912500e-07 3.632666e-04 5.915000e-07 3.559880e-04 5.917500e-07 3.488554e-04 5.920000e-07 3.418656e-04 
+ 5.922500e-07 3.350159e-04 5.925000e-07 3.283034e-04 5.927500e-07 3.217254e-04 5.930000e-07 3.152792e-04 
+ 5.932500e-07 3.089622e-04 5.935000e-07 3.027717e-04 5.937500e-07 2.967053e-04 5.940000e-07 2.907604e-04 
+ 5.942500e-07 2.849347e-04 5.945000e-07 2.792256e-04 5.947500e-07 2.736310e-04 5.950000e-07 2.681484e-04 
+ 5.952500e-07 2.627757e-04 5.955000e-07 2.575107e-04 5.957500e-07 2.523511e-04 5.960000e-07 2.472949e-04 
+ 5.962500e-07 2.423401e-04 5.965000e-07 2.374845e-04 5.967500e-07 2.327261e-04 5.970000e-07 2.280632e-04 
+ 5.972500e-07 2.234936e-04 5.975000e-07 2.190156e-04 5.977500e-07 2.146274e-04 5.980000e-07 2.103270e-04 
+ 5.982500e-07 2.061129e-04 5.985000e-07 2.019831e-04 5.987500e-07 1.979361e-04 5.990000e-07 1.939702e-04 
+ 5.992500e-07 1.900838e-04 5.995000e-07 1.862752e-04 5.997500e-07 1.825429e-04 6.000000e-07 1.788855e-04 
+ 6.002500e-07 1.753013e-04 6.005000e-07 1.717889e-04 6.007500e-07 1.683469e-04 6.010000e-07 1.649738e-04 
+ 6.012500e-07 1.616683e-04 6.015000e-07 1.584291e-04 6.017500e-07 1.552548e-04 6.020000e-07 1.521440e-04 
+ 6.022500e-07 1.490956e-04 6.025000e-07 1.461083e-04 6.027500e-07 1.431808e-04 6.030000e-07 1.403120e-04 
+ 6.032500e-07 1.375007e-04 6.035000e-07 1.347457e-04 6.037500e-07 1.320459e-04 6.040000e-07 1.294002e-04 
+ 6.042500e-07 1.268075e-04 6.045000e-07 1.242667e-04 6.047500e-07 1.217769e-04 6.050000e-07 1.119415e-04 
+ 6.052500e-07 1.096986e-04 6.055000e-07 1.075007e-04 6.057500e-07 1.053468e-04 6.060000e-07 1.032360e-04 
+ 6.062500e-07 1.011675e-04 6.065000e-07 9.914053e-05 6.067500e-07 9.715412e-05 6.070000e-07 9.520751e-05 
+ 6.072500e-07 2.082088e-04 6.075000e-07 3.212482e-04 6.077500e-07 4.343251e-04 6.080000e-07 5.474388e-04 
+ 6.082500e-07 6.605884e-04 6.085000e-07 7.737732e-04 6.087500e-07 8.869926e-04 6.090000e-07 1.000246e-03 
+ 6.092500e-07 9.802046e-04 6.095000e-07 9.605649e-04 6.097500e-07 9.413188e-04 6.100000e-07 9.224582e-04 
+ 6.102500e-07 9.039756e-04 6.105000e-07 8.858632e-04 6.107500e-07 8.681138e-04 6.110000e-07 8.507200e-04 
+ 6.112500e-07 8.336748e-04 6.115000e-07 8.169710e-04 6.117500e-07 8.006019e-04 6.120000e-07 7.845608e-04 
+ 6.122500e-07 7.688411e-04 6.125000e-07 7.534364e-04 6.127500e-07 7.383403e-04 6.130000e-07 7.235467e-04 
+ 6.132500e-07 7.090495e-04 6.135000e-07 6.948428e-04 6.137500e-07 6.809207e-04 6.140000e-07 6.672776e-04 
+ 6.142500e-07 6.539078e-04 6.145000e-07 6.408059e-04 6.147500e-07 6.279665e-04 6.150000e-07 6.153844e-04 
+ 6.152500e-07 6.030544e-04 6.155000e-07 5.909714e-04 6.157500e-07 5.791305e-04 6.160000e-07 5.675269e-04 
+ 6.162500e-07 5.561557e-04 6.165000e-07 5.450124e-04 6.167500e-07 5.340924e-04 6.170000e-07 5.233912e-04 
+ 6.172500e-07 5.129044e-04 6.175000e-07 5.026277e-04 6.177500e-07 4.925569e-04 6.180000e-07 4.826878e-04 
+ 6.182500e-07 4.730166e-04 6.185000e-07 4.635391e-04 6.187500e-07 4.542514e-04 6.190000e-07 4.451499e-04 
+ 6.192500e-07 4.362308e-04 6.195000e-07 4.274903e-04 6.197500e-07 4.189250e-04 6.200000e-07 4.105313e-04 
+ 6.202500e-07 4.023058e-04 6.205000e-07 3.942450e-04 6.207500e-07 3.863458e-04 6.210000e-07 3.786049e-04 
+ 6.212500e-07 3.710191e-04 6.215000e-07 3.635852e-04 6.217500e-07 3.563003e-04 6.220000e-07 3.491614e-04 
+ 6.222500e-07 3.421655e-04 6.225000e-07 3.353097e-04 6.227500e-07 3.285914e-04 6.230000e-07 3.220076e-04 
+ 6.232500e-07 3.155558e-04 6.235000e-07 3.092332e-04 6.237500e-07 3.030373e-04 6.240000e-07 2.969656e-04 
+ 6.242500e-07 2.910155e-04 6.245000e-07 2.851846e-04 6.247500e-07 2.794706e-04 6.250000e-07 2.738710e-04 
+ 6.252500e-07 2.683836e-04 6.255000e-07 2.630062e-04 6.257500e-07 2.577366e-04 6.260000e-07 2.525725e-04 
+ 6.262500e-07 2.475118e-04 6.265000e-07 2.425526e-04 6.267500e-07 2.376928e-04 6.270000e-07 2.329303e-04 
+ 6.272500e-07 2.282632e-04 6.275000e-07 2.236897e-04 6.277500e-07 2.192078e-04 6.280000e-07 2.148156e-04 
+ 6.282500e-07 2.105115e-04 6.285000e-07 2.062937e-04 6.287500e-07 2.021603e-04 6.290000e-07 1.981098e-04 
+ 6.292500e-07 1.941404e-04 6.295000e-07 1.902505e-04 6.297500e-07 1.864386e-04 6.300000e-07 1.679123e-04 
+ 6.302500e-07 1.645480e-04 6.305000e-07 1.612510e-04 6.307500e-07 1.580202e-04 6.310000e-07 1.548540e-04 
+ 6.312500e-07 1.517513e-04 6.315000e-07 1.487108e-04 6.317500e-07 1.457312e-04 6.320000e-07 1.428113e-04 
+ 6.322500e-07 1.399499e-04 6.325000e-07 1.371458e-04 6.327500e-07 1.343979e-04 6.330000e-07 1.317050e-04 
+ 6.332500e-07 1.290662e-04 6.335000e-07 1.264802e-04 6.337500e-07 1.239460e-04 6.340000e-07 1.214625e-04 
+ 6.342500e-07 1.190289e-04 6.345000e-07 1.166440e-04 6.347500e-07 1.143069e-04 6.350000e-07 1.120166e-04 
+ 6.352500e-07 1.097722e-04 6.355000e-07 1.075728e-04 6.357500e-07 1.054174e-04 6.360000e-07 1.033052e-04 
+ 6.362500e-07 1.012354e-04 6.365000e-07 9.920699e-05 6.367500e-07 9.721925e-05 6.370000e-07 9.527133e-05 
+ 6.372500e-07 9.336245e-05 6.375000e-07 9.149181e-05 6.377500e-07 8.965865e-05 6.380000e-07 8.786222e-05 
+ 6.382500e-07 8.610179e-05 6.385000e-07 8.437663e-05 6.387500e-07 8.268603e-05 6.390000e-07 8.102931e-05 
+ 6.392500e-07 7.940578e-05 6.395000e-07 7.781479e-05 6.397500e-07 7.625566e-05 6.400000e-07 7.472778e-05 
+ 6.402500e-07 7.323052e-05 6.405000e-07 7.176325e-05 6.407500e-07 7.032538e-05 6.410000e-07 6.891632e-05 
+ 6.412500e-07 6.753549e-05 6.415000e-07 6.618233e-05 6.417500e-07 6.485628e-05 6.420000e-07 6.355680e-05 
+ 6.422500e-07 6.228336e-05 6.425000e-07 6.103543e-05 6.427500e-07 5.981250e-05 6.430000e-07 5.861408e-05 
+ 6.432500e-07 5.743967e-05 6.435000e-07 5.628879e-05 6.437500e-07 5.516098e-05 6.440000e-07 5.405575e-05 
+ 6.442500e-07 5.297268e-05 6.445000e-07 5.191130e-05 6.447500e-07 5.087119e-05 6.450000e-07 4.985192e-05 
+ 6.452500e-07 4.885307e-05 6.455000e-07 4.787424e-05 6.457500e-07 4.691501e-05 6.460000e-07 4.597501e-05 
+ 6.462500e-07 4.505384e-05 6.465000e-07 4.415113e-05 6.467500e-07 4.326650e-05 6.470000e-07 4.239960e-05 
+ 6.472500e-07 4.155007e-05 6.475000e-07 4.071756e-05 6.477500e-07 3.990173e-05 6.480000e-07 3.910225e-05 
+ 6.482500e-07 3.831879e-05 6.485000e-07 3.755102e-05 6.487500e-07 3.679864e-05 6.490000e-07 3.606133e-05 
+ 6.492500e-07 3.533879e-05 6.495000e-07 3.463073e-05 6.497500e-07 3.393686e-05 6.500000e-07 3.325689e-05 
+ 6.502500e-07 3.259055e-05 6.505000e-07 3.193755e-05 6.507500e-07 3.129764e-05 6.510000e-07 3.067055e-05 
+ 6.512500e-07 3.005603e-05 6.515000e-07 2.945382e-05 6.517500e-07 2.886367e-05 6.520000e-07 2.828535e-05 
+ 6.522500e-07 2.771862e-05 6.525000e-07 2.716324e-05 6.527500e-07 2.661899e-05 6.530000e-07 2.608564e-05 
+ 6.532500e-07 2.556298e-05 6.535000e-07 2.505079e-05 6.537500e-07 2.454887e-05 6.540000e-07 2.405700e-05 
+ 6.542500e-07 2.357499e-05 6.545000e-07 2.310263e-05 6.547500e-07 2.263974e-05 6.550000e-07 0.000000e+00 
+ 6.570000e-07 0 6.572500e-07 1.915148e-04 6.575000e-07 3.830295e-04 6.577500e-07 5.745443e-04 
+ 6.580000e-07 7.660590e-04 6.582500e-07 9.575738e-04 6.585000e-07 1.149089e-03 6.587500e-07 1.340603e-03 
+ 6.590000e-07 1.532118e-03 6.592500e-07 1.501420e-03 6.595000e-07 1.471337e-03 6.597500e-07 1.441857e-03 
+ 6.600000e-07 1.412968e-03 6.602500e-07 1.384657e-03 6.605000e-07 1.356913e-03 6.607500e-07 1.329726e-03 
+ 6.610000e-07 1.303083e-03 6.612500e-07 1.276974e-03 6.615000e-07 1.251388e-03 6.617500e-07 1.226315e-03 
+ 6.620000e-07 1.201744e-03 6.622500e-07 1.177666e-03 6.625000e-07 1.154070e-03 6.627500e-07 1.130946e-03 
+ 6.630000e-07 1.108286e-03 6.632500e-07 1.086081e-03 6.635000e-07 1.064319e-03 6.637500e-07 1.042994e-03 
+ 6.640000e-07 1.022097e-03 6.642500e-07 1.001618e-03 6.645000e-07 9.815490e-04 6.647500e-07 9.618824e-04 
+ 6.650000e-07 9.426098e-04 6.652500e-07 9.237234e-04 6.655000e-07 9.052154e-04 6.657500e-07 8.870782e-04 
+ 6.660000e-07 8.693045e-04 6.662500e-07 8.518868e-04 6.665000e-07 8.348182e-04 6.667500e-07 8.180915e-04 
+ 6.670000e-07 8.017000e-04 6.672500e-07 7.856369e-04 6.675000e-07 7.698956e-04 6.677500e-07 7.544698e-04 
+ 6.680000e-07 7.393530e-04 6.682500e-07 7.245391e-04 6.685000e-07 7.100220e-04 6.687500e-07 6.957958e-04 
+ 6.690000e-07 6.818546e-04 6.692500e-07 6.681928e-04 6.695000e-07 6.548046e-04 6.697500e-07 6.416848e-04 
+ 6.700000e-07 6.288278e-04 6.702500e-07 6.162284e-04 6.705000e-07 6.038815e-04 6.707500e-07 5.917819e-04 
+ 6.710000e-07 5.799248e-04 6.712500e-07 5.683053e-04 6.715000e-07 5.569185e-04 6.717500e-07 5.457599e-04 
+ 6.720000e-07 5.348249e-04 6.722500e-07 5.241090e-04 6.725000e-07 5.136078e-04 6.727500e-07 5.033170e-04 
+ 6.730000e-07 4.932324e-04 6.732500e-07 4.833499e-04 6.735000e-07 4.736653e-04 6.737500e-07 4.641748e-04 
+ 6.740000e-07 4.548745e-04 6.742500e-07 4.457605e-04 6.745000e-07 4.368291e-04 6.747500e-07 4.280766e-04 
+ 6.750000e-07 4.194996e-04 6.752500e-07 4.110943e-04 6.755000e-07 4.028575e-04 6.757500e-07 3.947858e-04 
+ 6.760000e-07 3.868757e-04 6.762500e-07 3.791242e-04 6.765000e-07 3.715279e-04 6.767500e-07 3.640839e-04 
+ 6.770000e-07 3.567890e-04 6.772500e-07 3.496402e-04 6.775000e-07 3.426347e-04 6.777500e-07 3.357696e-04 
+ 6.780000e-07 3.290420e-04 6.782500e-07 3.224492e-04 6.785000e-07 3.159886e-04 6.787500e-07 3.096573e-04 
+ 6.790000e-07 3.034529e-04 6.792500e-07 2.973729e-04 6.795000e-07 2.914146e-04 6.797500e-07 2.855757e-04 
+ 6.800000e-07 2.798539e-04 6.802500e-07 2.742466e-04 6.805000e-07 2.687517e-04 6.807500e-07 2.633669e-04 
+ 6.810000e-07 2.580900e-04 6.812500e-07 2.529189e-04 6.815000e-07 2.478513e-04 6.817500e-07 2.428853e-04 
+ 6.820000e-07 2.380188e-04 6.822500e-07 3.290071e-04 6.825000e-07 4.200910e-04 6.827500e-07 5.112686e-04 
+ 6.830000e-07 6.025379e-04 6.832500e-07 6.938971e-04 6.835000e-07 7.853445e-04 6.837500e-07 8.768782e-04 
+ 6.840000e-07 9.684966e-04 6.842500e-07 9.490915e-04 6.845000e-07 9.300752e-04 6.847500e-07 9.114399e-04 
+ 6.850000e-07 8.931781e-04 6.852500e-07 8.752821e-04 6.855000e-07 8.577447e-04 6.857500e-07 8.405586e-04 
+ 6.860000e-07 8.237169e-04 6.862500e-07 8.072127e-04 6.865000e-07 7.910392e-04 6.867500e-07 7.751897e-04 
+ 6.870000e-07 7.596577e-04 6.872500e-07 7.444370e-04 6.875000e-07 7.295212e-04 6.877500e-07 7.149043e-04 
+ 6.880000e-07 7.005803e-04 6.882500e-07 6.865433e-04 6.885000e-07 6.727875e-04 6.887500e-07 6.593073e-04 
+ 6.890000e-07 6.460972e-04 6.892500e-07 6.331518e-04 6.895000e-07 6.204658e-04 6.897500e-07 6.080340e-04 
+ 6.900000e-07 5.958512e-04 6.902500e-07 5.839126e-04 6.905000e-07 5.722131e-04 6.907500e-07 5.607481e-04 
+ 6.910000e-07 5.495128e-04 6.912500e-07 5.385026e-04 6.915000e-07 5.277130e-04 6.917500e-07 5.171395e-04 
+ 6.920000e-07 5.067780e-04 6.922500e-07 4.966240e-04 6.925000e-07 4.866735e-04 6.927500e-07 4.769224e-04 
+ 6.930000e-07 4.673666e-04 6.932500e-07 4.580023e-04 6.935000e-07 4.488257e-04 6.937500e-07 4.398328e-04 
+ 6.940000e-07 4.310202e-04 6.942500e-07 4.223842e-04 6.945000e-07 4.139212e-04 6.947500e-07 4.056277e-04 
+ 6.950000e-07 3.975004e-04 6.952500e-07 3.895360e-04 6.955000e-07 3.817311e-04 6.957500e-07 3.740827e-04 
+ 6.960000e-07 3.665874e-04 6.962500e-07 3.592424e-04 6.965000e-07 3.520445e-04 6.967500e-07 3.449908e-04 
+ 6.970000e-07 3.380785e-04 6.972500e-07 3.313046e-04 6.975000e-07 3.246665e-04 6.977500e-07 3.181614e-04 
+ 6.980000e-07 3.117866e-04 6.982500e-07 3.055396e-04 6.985000e-07 2.994177e-04 6.987500e-07 2.934185e-04 
+ 6.990000e-07 2.875394e-04 6.992500e-07 2.817782e-04 6.995000e-07 2.761324e-04 6.997500e-07 2.705998e-04 
+ 7.000000e-07 2.651779e-04 7.002500e-07 2.598648e-04 7.005000e-07 2.546580e-04 7.007500e-07 2.495556e-04 
+ 7.010000e-07 2.445554e-04 7.012500e-07 2.396555e-04 7.015000e-07 2.348537e-04 7.017500e-07 2.301481e-04 
+ 7.020000e-07 2.255367e-04 7.022500e-07 2.210178e-04 7.025000e-07 2.165894e-04 7.027500e-07 2.122498e-04 
+ 7.030000e-07 2.079971e-04 7.032500e-07 2.038296e-04 7.035000e-07 1.997456e-04 7.037500e-07 1.957434e-04 
+ 7.040000e-07 1.918215e-04 7.042500e-07 1.879781e-04 7.045000e-07 1.842117e-04 7.047500e-07 1.805208e-04 
+ 7.050000e-07 1.399269e-04 7.052500e-07 1.371233e-04 7.055000e-07 1.343759e-04 7.057500e-07 1.316835e-04 
+ 7.060000e-07 1.290450e-04 7.062500e-07 1.264594e-04 7.065000e-07 1.239257e-04 7.067500e-07 1.214426e-04 
+ 7.070000e-07 1.190094e-04 7.072500e-07 1.166249e-04 7.075000e-07 1.142881e-04 7.077500e-07 1.119982e-04 
+ 7.080000e-07 1.097542e-04 7.082500e-07 1.075551e-04 7.085000e-07 1.054001e-04 7.087500e-07 1.032883e-04 
+ 7.090000e-07 1.012188e-04 7.092500e-07 9.919074e-05 7.095000e-07 9.720332e-05 7.097500e-07 9.525572e-05 
+ 7.100000e-07 9.334715e-05 7.102500e-07 9.147682e-05 7.105000e-07 8.964396e-05 7.107500e-07 8.784783e-05 
+ 7.110000e-07 8.608769e-05 7.112500e-07 8.436281e-05 7.115000e-07 8.267249e-05 7.117500e-07 8.101604e-05 
+ 7.120000e-07 7.939278e-05 7.122500e-07 7.780204e-05 7.125000e-07 7.624317e-05 7.127500e-07 7.471554e-05 
+ 7.130000e-07 7.321852e-05 7.132500e-07 7.175149e-05 7.135000e-07 7.031386e-05 7.137500e-07 6.890503e-05 
+ 7.140000e-07 6.752443e-05 7.142500e-07 6.617149e-05 7.145000e-07 6.484565e-05 7.147500e-07 6.354639e-05 
+ 7.150000e-07 6.227315e-05 7.152500e-07 6.102543e-05 7.155000e-07 5.980271e-05 7.157500e-07 5.860448e-05 
+ 7.160000e-07 5.743026e-05 7.162500e-07 5.627957e-05 7.165000e-07 5.515194e-05 7.167500e-07 5.404690e-05 
+ 7.170000e-07 5.296400e-05 7.172500e-07 5.190280e-05 7.175000e-07 5.086286e-05 7.177500e-07 4.984375e-05 
+ 7.180000e-07 4.884507e-05 7.182500e-07 4.786639e-05 7.185000e-07 4.690733e-05 7.187500e-07 4.596748e-05 
+ 7.190000e-07 4.504646e-05 7.192500e-07 4.414390e-05 7.195000e-07 4.325942e-05 7.197500e-07 4.239266e-05 
+ 7.200000e-07 4.154327e-05 7.202500e-07 4.071089e-05 7.205000e-07 3.989520e-05 7.207500e-07 3.909584e-05 
+ 7.210000e-07 3.831251e-05 7.212500e-07 3.754487e-05 7.215000e-07 3.679261e-05 7.217500e-07 3.605542e-05 
+ 7.220000e-07 3.533300e-05 7.222500e-07 3.462506e-05 7.225000e-07 3.393130e-05 7.227500e-07 3.325144e-05 
+ 7.230000e-07 3.258521e-05 7.232500e-07 3.193232e-05 7.235000e-07 3.129252e-05 7.237500e-07 3.066553e-05 
+ 7.240000e-07 3.005111e-05 7.242500e-07 2.944899e-05 7.245000e-07 2.885894e-05 7.247500e-07 2.828072e-05 
+ 7.250000e-07 2.771408e-05 7.252500e-07 2.715879e-05 7.255000e-07 2.661463e-05 7.257500e-07 2.608137e-05 
+ 7.260000e-07 2.555879e-05 7.262500e-07 2.504669e-05 7.265000e-07 2.454485e-05 7.267500e-07 2.405306e-05 
+ 7.270000e-07 2.357113e-05 7.272500e-07 2.309885e-05 7.275000e-07 2.263603e-05 7.277500e-07 2.218249e-05 
+ 7.280000e-07 2.173803e-05 7.282500e-07 2.130249e-05 7.285000e-07 2.087566e-05 7.287500e-07 2.045739e-05 
+ 7.290000e-07 2.004750e-05 7.292500e-07 1.964582e-05 7.295000e-07 1.925219e-05 7.297500e-07 1.886645e-05 
+ 7.300000e-07 1.848844e-05 7.302500e-07 0.000000e+00 7.547500e-07 0 7.550000e-07 0.000000e+00 )
.ends
