* photomultiplier current of case stress, written by tests/cases/pmt_pulse.tcl; do not edit
* decay 12.352 ns, 85% of each pulse in its own period, seed 1
.subckt pmt_stress plus minus
ipmt minus plus pwl(
+ 0.000000e+00 0.000000e+00 6.320000e-07 0 6.322500e-07 1.915148e-04 6.325000e-07 3.830295e-04 
+ 6.327500e-07 5.745443e-04 6.330000e-07 7.660590e-04 6.332500e-07 9.575738e-04 6.335000e-07 1.149089e-03 
+ 6.337500e-07 1.340603e-03 6.340000e-07 1.532118e-03 6.342500e-07 1.501420e-03 6.345000e-07 1.471337e-03 
+ 6.347500e-07 1.441857e-03 6.350000e-07 1.412968e-03 6.352500e-07 1.384657e-03 6.355000e-07 1.356913e-03 
+ 6.357500e-07 1.329726e-03 6.360000e-07 1.303083e-03 6.362500e-07 1.276974e-03 6.365000e-07 1.251388e-03 
+ 6.367500e-07 1.226315e-03 6.370000e-07 1.201744e-03 6.372500e-07 1.177666e-03 6.375000e-07 1.154070e-03 
+ 6.377500e-07 1.130946e-03 6.380000e-07 1.108286e-03 6.382500e-07 1.086081e-03 6.385000e-07 1.064319e-03 
+ 6.387500e-07 1.042994e-03 6.390000e-07 1.022097e-03 6.392500e-07 1.001618e-03 6.395000e-07 9.815490e-04 
+ 6.397500e-07 9.618824e-04 6.400000e-07 9.426098e-04 6.402500e-07 9.237234e-04 6.405000e-07 9.052154e-04 
+ 6.407500e-07 8.870782e-04 6.410000e-07 8.693045e-04 6.412500e-07 8.518868e-04 6.415000e-07 8.348182e-04 
+ 6.417500e-07 8.180915e-04 6.420000e-07 8.017000e-04 6.422500e-07 7.856369e-04 6.425000e-07 7.698956e-04 
+ 6.427500e-07 7.544698e-04 6.430000e-07 7.393530e-04 6.432500e-07 7.245391e-04 6.435000e-07 7.100220e-04 
+ 6.437500e-07 6.957958e-04 6.440000e-07 6.818546e-04 6.442500e-07 6.681928e-04 6.445000e-07 6.548046e-04 
+ 6.447500e-07 6.416848e-04 6.450000e-07 6.288278e-04 6.452500e-07 6.162284e-04 6.455000e-07 6.038815e-04 
+ 6.457500e-07 5.917819e-04 6.460000e-07 5.799248e-04 6.462500e-07 5.683053e-04 6.465000e-07 5.569185e-04 
+ 6.467500e-07 5.457599e-04 6.470000e-07 5.348249e-04 6.472500e-07 5.241090e-04 6.475000e-07 5.136078e-04 
+ 6.477500e-07 5.033170e-04 6.480000e-07 4.932324e-04 6.482500e-07 4.833499e-04 6.485000e-07 4.736653e-04 
+ 6.487500e-07 4.641748e-04 6.490000e-07 4.548745e-04 6.492500e-07 4.457605e-04 6.495000e-07 4.368291e-04 
+ 6.497500e-07 4.280766e-04 6.500000e-07 4.194996e-04 6.502500e-07 4.110943e-04 6.505000e-07 4.028575e-04 
+ 6.507500e-07 3.947858e-04 6.510000e-07 3.868757e-04 6.512500e-07 3.791242e-04 6.515000e-07 3.715279e-04 
+ 6.517500e-07 3.640839e-04 6.520000e-07 3.567890e-04 6.522500e-07 3.496402e-04 6.525000e-07 3.426347e-04 
+ 6.527500e-07 3.357696e-04 6.530000e-07 3.290420e-04 6.532500e-07 3.224492e-04 6.535000e-07 3.159886e-04 
+ 6.537500e-07 3.096573e-04 6.540000e-07 3.034529e-04 6.542500e-07 2.973729e-04 6.545000e-07 2.914146e-04 
+ 6.547500e-07 2.855757e-04 6.550000e-07 2.798539e-04 6.552500e-07 2.742466e-04 6.555000e-07 2.687517e-04 
+ 6.557500e-07 2.633669e-04 6.560000e-07 2.580900e-04 6.562500e-07 2.529189e-04 6.565000e-07 2.478513e-04 
+ 6.567500e-07 2.428853e-04 6.570000e-07 2.380188e-04 6.572500e-07 2.332498e-04 6.575000e-07 2.285763e-04 
+ 6.577500e-07 2.239965e-04 6.580000e-07 2.195084e-04 6.582500e-07 2.151103e-04 6.585000e-07 2.108003e-04 
+ 6.587500e-07 2.065766e-04 6.590000e-07 2.024376e-04 6.592500e-07 1.983815e-04 6.595000e-07 1.944066e-04 
+ 6.597500e-07 1.905114e-04 6.600000e-07 1.866943e-04 6.602500e-07 1.829536e-04 6.605000e-07 1.792879e-04 
+ 6.607500e-07 1.756957e-04 6.610000e-07 1.721754e-04 6.612500e-07 1.687256e-04 6.615000e-07 1.653450e-04 
+ 6.617500e-07 1.620321e-04 6.620000e-07 1.587856e-04 6.622500e-07 1.556041e-04 6.625000e-07 1.524863e-04 
+ 6.627500e-07 1.494311e-04 6.630000e-07 1.464370e-04 6.632500e-07 1.435030e-04 6.635000e-07 1.406277e-04 
+ 6.637500e-07 1.378101e-04 6.640000e-07 1.350489e-04 6.642500e-07 1.323430e-04 6.645000e-07 1.296913e-04 
+ 6.647500e-07 1.270928e-04 6.650000e-07 1.245463e-04 6.652500e-07 1.220509e-04 6.655000e-07 1.196054e-04 
+ 6.657500e-07 1.172090e-04 6.660000e-07 1.148605e-04 6.662500e-07 1.125591e-04 6.665000e-07 1.103039e-04 
+ 6.667500e-07 1.080938e-04 6.670000e-07 1.059280e-04 6.672500e-07 1.038056e-04 6.675000e-07 1.017257e-04 
+ 6.677500e-07 9.968751e-05 6.680000e-07 9.769014e-05 6.682500e-07 9.573279e-05 6.685000e-07 9.381466e-05 
+ 6.687500e-07 9.193496e-05 6.690000e-07 9.009292e-05 6.692500e-07 8.828779e-05 6.695000e-07 8.651883e-05 
+ 6.697500e-07 8.478532e-05 6.700000e-07 8.308653e-05 6.702500e-07 8.142179e-05 6.705000e-07 7.979039e-05 
+ 6.707500e-07 7.819169e-05 6.710000e-07 7.662502e-05 6.712500e-07 7.508974e-05 6.715000e-07 7.358522e-05 
+ 6.717500e-07 7.211084e-05 6.720000e-07 7.066601e-05 6.722500e-07 6.925012e-05 6.725000e-07 6.786260e-05 
+ 6.727500e-07 6.650289e-05 6.730000e-07 6.517042e-05 6.732500e-07 6.386464e-05 6.735000e-07 6.258503e-05 
+ 6.737500e-07 6.133106e-05 6.740000e-07 6.010221e-05 6.742500e-07 5.889799e-05 6.745000e-07 5.771789e-05 
+ 6.747500e-07 5.656144e-05 6.750000e-07 5.542815e-05 6.752500e-07 5.431758e-05 6.755000e-07 5.322926e-05 
+ 6.757500e-07 5.216274e-05 6.760000e-07 5.111759e-05 6.762500e-07 5.009338e-05 6.765000e-07 4.908970e-05 
+ 6.767500e-07 4.810612e-05 6.770000e-07 4.714225e-05 6.772500e-07 4.619770e-05 6.775000e-07 4.527206e-05 
+ 6.777500e-07 4.436498e-05 6.780000e-07 4.347607e-05 6.782500e-07 4.260497e-05 6.785000e-07 4.175132e-05 
+ 6.787500e-07 4.091478e-05 6.790000e-07 4.009500e-05 6.792500e-07 3.929165e-05 6.795000e-07 3.850439e-05 
+ 6.797500e-07 3.773290e-05 6.800000e-07 0.000000e+00 7.070000e-07 0 7.072500e-07 3.830295e-04 
+ 7.075000e-07 7.660590e-04 7.077500e-07 1.149089e-03 7.080000e-07 1.532118e-03 7.082500e-07 1.915148e-03 
+ 7.085000e-07 2.298177e-03 7.087500e-07 2.681207e-03 7.090000e-07 3.064236e-03 7.092500e-07 3.002840e-03 
+ 7.095000e-07 2.942674e-03 7.097500e-07 2.883714e-03 7.100000e-07 2.825935e-03 7.102500e-07 2.769314e-03 
+ 7.105000e-07 2.713827e-03 7.107500e-07 2.659452e-03 7.110000e-07 2.606166e-03 7.112500e-07 2.553948e-03 
+ 7.115000e-07 2.502777e-03 7.117500e-07 2.452630e-03 7.120000e-07 2.403489e-03 7.122500e-07 2.355332e-03 
+ 7.125000e-07 2.308140e-03 7.127500e-07 2.261893e-03 7.130000e-07 2.216573e-03 7.132500e-07 2.172161e-03 
+ 7.135000e-07 2.128639e-03 7.137500e-07 2.085989e-03 7.140000e-07 2.044193e-03 7.142500e-07 2.003235e-03 
+ 7.145000e-07 1.963098e-03 7.147500e-07 1.923765e-03 7.150000e-07 1.885220e-03 7.152500e-07 1.847447e-03 
+ 7.155000e-07 1.810431e-03 7.157500e-07 1.774156e-03 7.160000e-07 1.738609e-03 7.162500e-07 1.703774e-03 
+ 7.165000e-07 1.669636e-03 7.167500e-07 1.636183e-03 7.170000e-07 1.603400e-03 7.172500e-07 1.571274e-03 
+ 7.175000e-07 1.539791e-03 7.177500e-07 1.508940e-03 7.180000e-07 1.478706e-03 7.182500e-07 1.449078e-03 
+ 7.185000e-07 1.420044e-03 7.187500e-07 1.391592e-03 7.190000e-07 1.363709e-03 7.192500e-07 1.336386e-03 
+ 7.195000e-07 1.309609e-03 7.197500e-07 1.283370e-03 7.200000e-07 1.257656e-03 7.202500e-07 1.232457e-03 
+ 7.205000e-07 1.207763e-03 7.207500e-07 1.183564e-03 7.210000e-07 1.159850e-03 7.212500e-07 1.136611e-03 
+ 7.215000e-07 1.113837e-03 7.217500e-07 1.091520e-03 7.220000e-07 1.069650e-03 7.222500e-07 1.048218e-03 
+ 7.225000e-07 1.027216e-03 7.227500e-07 1.006634e-03 7.230000e-07 9.864648e-04 7.232500e-07 9.666997e-04 
+ 7.235000e-07 9.473306e-04 7.237500e-07 9.283496e-04 7.240000e-07 9.097489e-04 7.242500e-07 8.915209e-04 
+ 7.245000e-07 8.736581e-04 7.247500e-07 8.561533e-04 7.250000e-07 8.389991e-04 7.252500e-07 8.221887e-04 
+ 7.255000e-07 8.057151e-04 7.257500e-07 7.895715e-04 7.260000e-07 7.737514e-04 7.262500e-07 7.582483e-04 
+ 7.265000e-07 7.430558e-04 7.267500e-07 7.281677e-04 7.270000e-07 7.135779e-04 7.272500e-07 6.992805e-04 
+ 7.275000e-07 6.852695e-04 7.277500e-07 6.715392e-04 7.280000e-07 6.580841e-04 7.282500e-07 6.448985e-04 
+ 7.285000e-07 6.319771e-04 7.287500e-07 6.193146e-04 7.290000e-07 6.069059e-04 7.292500e-07 5.947457e-04 
+ 7.295000e-07 5.828292e-04 7.297500e-07 5.711515e-04 7.300000e-07 5.597077e-04 7.302500e-07 5.484932e-04 
+ 7.305000e-07 5.375035e-04 7.307500e-07 5.267339e-04 7.310000e-07 5.161801e-04 7.312500e-07 5.058377e-04 
+ 7.315000e-07 4.957026e-04 7.317500e-07 4.857706e-04 7.320000e-07 4.760375e-04 7.322500e-07 4.664995e-04 
+ 7.325000e-07 4.571526e-04 7.327500e-07 4.479929e-04 7.330000e-07 4.390168e-04 7.332500e-07 4.302205e-04 
+ 7.335000e-07 4.216005e-04 7.337500e-07 4.131532e-04 7.340000e-07 4.048751e-04 7.342500e-07 3.967629e-04 
+ 7.345000e-07 3.888133e-04 7.347500e-07 3.810229e-04 7.350000e-07 3.733886e-04 7.352500e-07 3.659073e-04 
+ 7.355000e-07 3.585759e-04 7.357500e-07 3.513913e-04 7.360000e-07 3.443507e-04 7.362500e-07 3.374512e-04 
+ 7.365000e-07 3.306900e-04 7.367500e-07 3.240642e-04 7.370000e-07 3.175711e-04 7.372500e-07 3.112082e-04 
+ 7.375000e-07 3.049727e-04 7.377500e-07 2.988622e-04 7.380000e-07 2.928741e-04 7.382500e-07 2.870060e-04 
+ 7.385000e-07 2.812554e-04 7.387500e-07 2.756201e-04 7.390000e-07 2.700977e-04 7.392500e-07 2.646859e-04 
+ 7.395000e-07 2.593826e-04 7.397500e-07 2.541855e-04 7.400000e-07 2.490926e-04 7.402500e-07 2.441017e-04 
+ 7.405000e-07 2.392108e-04 7.407500e-07 2.344179e-04 7.410000e-07 2.297211e-04 7.412500e-07 2.251183e-04 
+ 7.415000e-07 2.206078e-04 7.417500e-07 2.161876e-04 7.420000e-07 2.118560e-04 7.422500e-07 2.076112e-04 
+ 7.425000e-07 2.034514e-04 7.427500e-07 1.993750e-04 7.430000e-07 1.953803e-04 7.432500e-07 1.914656e-04 
+ 7.435000e-07 1.876293e-04 7.437500e-07 1.838699e-04 7.440000e-07 1.801858e-04 7.442500e-07 1.765756e-04 
+ 7.445000e-07 1.730377e-04 7.447500e-07 1.695706e-04 7.450000e-07 1.661731e-04 7.452500e-07 1.628436e-04 
+ 7.455000e-07 1.595808e-04 7.457500e-07 1.563834e-04 7.460000e-07 1.532500e-04 7.462500e-07 1.501795e-04 
+ 7.465000e-07 1.471704e-04 7.467500e-07 1.442217e-04 7.470000e-07 1.413320e-04 7.472500e-07 1.385002e-04 
+ 7.475000e-07 1.357252e-04 7.477500e-07 1.330058e-04 7.480000e-07 1.303408e-04 7.482500e-07 1.277293e-04 
+ 7.485000e-07 1.251701e-04 7.487500e-07 1.226621e-04 7.490000e-07 1.202044e-04 7.492500e-07 1.177960e-04 
+ 7.495000e-07 1.154358e-04 7.497500e-07 1.131229e-04 7.500000e-07 1.108563e-04 7.502500e-07 1.086352e-04 
+ 7.505000e-07 1.064585e-04 7.507500e-07 1.043255e-04 7.510000e-07 1.022352e-04 7.512500e-07 1.001868e-04 
+ 7.515000e-07 9.817939e-05 7.517500e-07 9.621224e-05 7.520000e-07 9.428450e-05 7.522500e-07 9.239539e-05 
+ 7.525000e-07 9.054413e-05 7.527500e-07 8.872996e-05 7.530000e-07 8.695214e-05 7.532500e-07 8.520994e-05 
+ 7.535000e-07 8.350265e-05 7.537500e-07 8.182956e-05 7.540000e-07 8.019000e-05 7.542500e-07 7.858329e-05 
+ 7.545000e-07 7.700877e-05 7.547500e-07 7.546580e-05 7.550000e-07 0.000000e+00 7.817500e-07 0 
+ 7.820000e-07 1.622193e-16 7.822500e-07 3.830295e-04 7.825000e-07 7.660590e-04 7.827500e-07 1.149089e-03 
+ 7.830000e-07 1.532118e-03 7.832500e-07 1.915148e-03 7.835000e-07 2.298177e-03 7.837500e-07 2.681207e-03 
+ 7.840000e-07 3.064236e-03 7.842500e-07 3.002840e-03 7.845000e-07 2.942674e-03 7.847500e-07 2.883714e-03 
+ 7.850000e-07 2.825935e-03 7.852500e-07 2.769314e-03 7.855000e-07 2.713827e-03 7.857500e-07 2.659452e-03 
+ 7.860000e-07 2.606166e-03 7.862500e-07 2.553948e-03 7.865000e-07 2.502777e-03 7.867500e-07 2.452630e-03 
+ 7.870000e-07 2.403489e-03 7.872500e-07 2.355332e-03 7.875000e-07 2.308140e-03 7.877500e-07 2.261893e-03 
+ 7.880000e-07 2.216573e-03 7.882500e-07 2.172161e-03 7.885000e-07 2.128639e-03 7.887500e-07 2.085989e-03 
+ 7.890000e-07 2.044193e-03 7.892500e-07 2.003235e-03 7.895000e-07 1.963098e-03 7.897500e-07 1.923765e-03 
+ 7.900000e-07 1.885220e-03 7.902500e-07 1.847447e-03 7.905000e-07 1.810431e-03 7.907500e-07 1.774156e-03 
+ 7.910000e-07 1.738609e-03 7.912500e-07 1.703774e-03 7.915000e-07 1.669636e-03 7.917500e-07 1.636183e-03 
+ 7.920000e-07 1.603400e-03 7.922500e-07 1.571274e-03 7.925000e-07 1.539791e-03 7.927500e-07 1.508940e-03 
+ 7.930000e-07 1.478706e-03 7.932500e-07 1.449078e-03 7.935000e-07 1.420044e-03 7.937500e-07 1.391592e-03 
+ 7.940000e-07 1.363709e-03 7.942500e-07 1.336386e-03 7.945000e-07 1.309609e-03 7.947500e-07 1.283370e-03 
+ 7.950000e-07 1.257656e-03 7.952500e-07 1.232457e-03 7.955000e-07 1.207763e-03 7.957500e-07 1.183564e-03 
+ 7.960000e-07 1.159850e-03 7.962500e-07 1.136611e-03 7.965000e-07 1.113837e-03 7.967500e-07 1.091520e-03 
+ 7.970000e-07 1.069650e-03 7.972500e-07 1.048218e-03 7.975000e-07 1.027216e-03 7.977500e-07 1.006634e-03 
+ 7.980000e-07 9.864648e-04 7.982500e-07 9.666997e-04 7.985000e-07 9.473306e-04 7.987500e-07 9.283496e-04 
+ 7.990000e-07 9.097489e-04 7.992500e-07 8.915209e-04 7.995000e-07 8.736581e-04 7.997500e-07 8.561533e-04 
+ 8.000000e-07 8.389991e-04 8.002500e-07 8.221887e-04 8.005000e-07 8.057151e-04 8.007500e-07 7.895715e-04 
+ 8.010000e-07 7.737514e-04 8.012500e-07 7.582483e-04 8.015000e-07 7.430558e-04 8.017500e-07 7.281677e-04 
+ 8.020000e-07 7.135779e-04 8.022500e-07 6.992805e-04 8.025000e-07 6.852695e-04 8.027500e-07 6.715392e-04 
+ 8.030000e-07 6.580841e-04 8.032500e-07 6.448985e-04 8.035000e-07 6.319771e-04 8.037500e-07 6.193146e-04 
+ 8.040000e-07 6.069059e-04 8.042500e-07 5.947457e-04 8.045000e-07 5.828292e-04 8.047500e-07 5.711515e-04 
+ 8.050000e-07 5.597077e-04 8.052500e-07 5.484932e-04 8.055000e-07 5.375035e-04 8.057500e-07 5.267339e-04 
+ 8.060000e-07 5.161801e-04 8.062500e-07 5.058377e-04 8.065000e-07 4.957026e-04 8.067500e-07 4.857706e-04 
+ 8.070000e-07 4.760375e-04 8.072500e-07 6.580143e-04 8.075000e-07 8.401821e-04 8.077500e-07 1.022537e-03 
+ 8.080000e-07 1.205076e-03 8.082500e-07 1.387794e-03 8.085000e-07 1.570689e-03 8.087500e-07 1.753756e-03 
+ 8.090000e-07 1.936993e-03 8.092500e-07 1.898183e-03 8.095000e-07 1.860150e-03 8.097500e-07 1.822880e-03 
+ 8.100000e-07 1.786356e-03 8.102500e-07 1.750564e-03 8.105000e-07 1.715489e-03 8.107500e-07 1.681117e-03 
+ 8.110000e-07 1.647434e-03 8.112500e-07 1.614425e-03 8.115000e-07 1.582078e-03 8.117500e-07 1.550379e-03 
+ 8.120000e-07 1.519315e-03 8.122500e-07 1.488874e-03 8.125000e-07 1.459042e-03 8.127500e-07 1.429809e-03 
+ 8.130000e-07 1.401161e-03 8.132500e-07 1.373087e-03 8.135000e-07 1.345575e-03 8.137500e-07 1.318615e-03 
+ 8.140000e-07 1.292194e-03 8.142500e-07 1.266304e-03 8.145000e-07 1.240932e-03 8.147500e-07 1.216068e-03 
+ 8.150000e-07 1.191702e-03 8.152500e-07 1.167825e-03 8.155000e-07 1.144426e-03 8.157500e-07 1.121496e-03 
+ 8.160000e-07 1.099026e-03 8.162500e-07 1.077005e-03 8.165000e-07 1.055426e-03 8.167500e-07 1.034279e-03 
+ 8.170000e-07 1.013556e-03 8.172500e-07 9.932480e-04 8.175000e-07 9.733470e-04 8.177500e-07 9.538448e-04 
+ 8.180000e-07 9.347332e-04 8.182500e-07 9.160046e-04 8.185000e-07 8.976513e-04 8.187500e-07 8.796657e-04 
+ 8.190000e-07 8.620404e-04 8.192500e-07 8.447683e-04 8.195000e-07 8.278423e-04 8.197500e-07 8.112554e-04 
+ 8.200000e-07 7.950009e-04 8.202500e-07 7.790720e-04 8.205000e-07 7.634623e-04 8.207500e-07 7.481653e-04 
+ 8.210000e-07 7.331748e-04 8.212500e-07 7.184847e-04 8.215000e-07 7.040890e-04 8.217500e-07 6.899816e-04 
+ 8.220000e-07 6.761569e-04 8.222500e-07 6.626093e-04 8.225000e-07 6.493330e-04 8.227500e-07 6.363228e-04 
+ 8.230000e-07 6.235732e-04 8.232500e-07 6.110791e-04 8.235000e-07 5.988354e-04 8.237500e-07 5.868369e-04 
+ 8.240000e-07 5.750789e-04 8.242500e-07 5.635564e-04 8.245000e-07 5.522648e-04 8.247500e-07 5.411995e-04 
+ 8.250000e-07 5.303559e-04 8.252500e-07 5.197295e-04 8.255000e-07 5.093160e-04 8.257500e-07 4.991112e-04 
+ 8.260000e-07 4.891109e-04 8.262500e-07 4.793109e-04 8.265000e-07 4.697073e-04 8.267500e-07 4.602961e-04 
+ 8.270000e-07 4.510735e-04 8.272500e-07 4.420356e-04 8.275000e-07 4.331789e-04 8.277500e-07 4.244996e-04 
+ 8.280000e-07 4.159942e-04 8.282500e-07 4.076592e-04 8.285000e-07 3.994912e-04 8.287500e-07 3.914869e-04 
+ 8.290000e-07 3.836429e-04 8.292500e-07 3.759561e-04 8.295000e-07 3.684234e-04 8.297500e-07 3.610415e-04 
+ 8.300000e-07 2.798539e-04 8.302500e-07 2.742466e-04 8.305000e-07 2.687517e-04 8.307500e-07 2.633669e-04 
+ 8.310000e-07 2.580900e-04 8.312500e-07 2.529189e-04 8.315000e-07 2.478513e-04 8.317500e-07 2.428853e-04 
+ 8.320000e-07 2.380188e-04 8.322500e-07 2.332498e-04 8.325000e-07 2.285763e-04 8.327500e-07 2.239965e-04 
+ 8.330000e-07 2.195084e-04 8.332500e-07 2.151103e-04 8.335000e-07 2.108003e-04 8.337500e-07 2.065766e-04 
+ 8.340000e-07 2.024376e-04 8.342500e-07 1.983815e-04 8.345000e-07 1.944066e-04 8.347500e-07 1.905114e-04 
+ 8.350000e-07 1.866943e-04 8.352500e-07 1.829536e-04 8.355000e-07 1.792879e-04 8.357500e-07 1.756957e-04 
+ 8.360000e-07 1.721754e-04 8.362500e-07 1.687256e-04 8.365000e-07 1.653450e-04 8.367500e-07 1.620321e-04 
+ 8.370000e-07 1.587856e-04 8.372500e-07 1.556041e-04 8.375000e-07 1.524863e-04 8.377500e-07 1.494311e-04 
+ 8.380000e-07 1.464370e-04 8.382500e-07 1.435030e-04 8.385000e-07 1.406277e-04 8.387500e-07 1.378101e-04 
+ 8.390000e-07 1.350489e-04 8.392500e-07 1.323430e-04 8.395000e-07 1.296913e-04 8.397500e-07 1.270928e-04 
+ 8.400000e-07 1.245463e-04 8.402500e-07 1.220509e-04 8.405000e-07 1.196054e-04 8.407500e-07 1.172090e-04 
+ 8.410000e-07 1.148605e-04 8.412500e-07 1.125591e-04 8.415000e-07 1.103039e-04 8.417500e-07 1.080938e-04 
+ 8.420000e-07 1.059280e-04 8.422500e-07 1.038056e-04 8.425000e-07 1.017257e-04 8.427500e-07 9.968751e-05 
+ 8.430000e-07 9.769014e-05 8.432500e-07 9.573279e-05 8.435000e-07 9.381466e-05 8.437500e-07 9.193496e-05 
+ 8.440000e-07 9.009292e-05 8.442500e-07 8.828779e-05 8.445000e-07 8.651883e-05 8.447500e-07 8.478532e-05 
+ 8.450000e-07 8.308653e-05 8.452500e-07 8.142179e-05 8.455000e-07 7.979039e-05 8.457500e-07 7.819169e-05 
+ 8.460000e-07 7.662502e-05 8.462500e-07 7.508974e-05 8.465000e-07 7.358522e-05 8.467500e-07 7.211084e-05 
+ 8.470000e-07 7.066601e-05 8.472500e-07 6.925012e-05 8.475000e-07 6.786260e-05 8.477500e-07 6.650289e-05 
+ 8.480000e-07 6.517042e-05 8.482500e-07 6.386464e-05 8.485000e-07 6.258503e-05 8.487500e-07 6.133106e-05 
+ 8.490000e-07 6.010221e-05 8.492500e-07 5.889799e-05 8.495000e-07 5.771789e-05 8.497500e-07 5.656144e-05 
+ 8.500000e-07 5.542815e-05 8.502500e-07 5.431758e-05 8.505000e-07 5.322926e-05 8.507500e-07 5.216274e-05 
+ 8.510000e-07 5.111759e-05 8.512500e-07 5.009338e-05 8.515000e-07 4.908970e-05 8.517500e-07 4.810612e-05 
+ 8.520000e-07 4.714225e-05 8.522500e-07 4.619770e-05 8.525000e-07 4.527206e-05 8.527500e-07 4.436498e-05 
+ 8.530000e-07 4.347607e-05 8.532500e-07 4.260497e-05 8.535000e-07 4.175132e-05 8.537500e-07 4.091478e-05 
+ 8.540000e-07 4.009500e-05 8.542500e-07 3.929165e-05 8.545000e-07 3.850439e-05 8.547500e-07 3.773290e-05 
+ 8.550000e-07 0.000000e+00 1.354750e-06 0 1.355000e-06 0.000000e+00 )
.ends
