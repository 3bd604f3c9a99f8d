* photomultiplier current of case demo, written by tests/cases/pmt_pulse.tcl; do not edit
* decay 12.352 ns, 85% of each pulse in its own period, seed 1
.subckt pmt_demo plus minus
ipmt minus plus pwl(
+ 0.000000e+00 0.000000e+00 1.317500e-07 0 1.320000e-07 2.385578e-18 1.322500e-07 2.253115e-05 
+ 1.325000e-07 4.506229e-05 1.327500e-07 6.759344e-05 1.330000e-07 9.012459e-05 1.332500e-07 1.126557e-04 
+ 1.335000e-07 1.351869e-04 1.337500e-07 1.577180e-04 1.340000e-07 1.802492e-04 1.342500e-07 1.766377e-04 
+ 1.345000e-07 1.730985e-04 1.347500e-07 1.696302e-04 1.350000e-07 1.662315e-04 1.352500e-07 1.629008e-04 
+ 1.355000e-07 1.596369e-04 1.357500e-07 1.564383e-04 1.360000e-07 1.533039e-04 1.362500e-07 1.502323e-04 
+ 1.365000e-07 1.472222e-04 1.367500e-07 1.442724e-04 1.370000e-07 1.413817e-04 1.372500e-07 1.385489e-04 
+ 1.375000e-07 1.357729e-04 1.377500e-07 1.330525e-04 1.380000e-07 1.303866e-04 1.382500e-07 1.277742e-04 
+ 1.385000e-07 1.252141e-04 1.387500e-07 1.227052e-04 1.390000e-07 1.202467e-04 1.392500e-07 1.178374e-04 
+ 1.395000e-07 1.154764e-04 1.397500e-07 1.131626e-04 1.400000e-07 1.108953e-04 1.402500e-07 1.086733e-04 
+ 1.405000e-07 1.064959e-04 1.407500e-07 1.043621e-04 1.410000e-07 1.022711e-04 1.412500e-07 1.002220e-04 
+ 1.415000e-07 9.821390e-05 1.417500e-07 9.624606e-05 1.420000e-07 9.431764e-05 1.422500e-07 9.242787e-05 
+ 1.425000e-07 9.057595e-05 1.427500e-07 8.876115e-05 1.430000e-07 8.698270e-05 1.432500e-07 8.523989e-05 
+ 1.435000e-07 8.353200e-05 1.437500e-07 8.185833e-05 1.440000e-07 8.021819e-05 1.442500e-07 7.861091e-05 
+ 1.445000e-07 7.703584e-05 1.447500e-07 7.549233e-05 1.450000e-07 7.397974e-05 1.452500e-07 7.249746e-05 
+ 1.455000e-07 7.104488e-05 1.457500e-07 6.962140e-05 1.460000e-07 6.822645e-05 1.462500e-07 6.685944e-05 
+ 1.465000e-07 6.551983e-05 1.467500e-07 6.420705e-05 1.470000e-07 6.292058e-05 1.472500e-07 6.165988e-05 
+ 1.475000e-07 6.042445e-05 1.477500e-07 5.921377e-05 1.480000e-07 5.802734e-05 1.482500e-07 5.686469e-05 
+ 1.485000e-07 5.572533e-05 1.487500e-07 5.460880e-05 1.490000e-07 5.351464e-05 1.492500e-07 5.244241e-05 
+ 1.495000e-07 5.139166e-05 1.497500e-07 5.036196e-05 1.500000e-07 4.935289e-05 1.502500e-07 4.836404e-05 
+ 1.505000e-07 4.739500e-05 1.507500e-07 4.644538e-05 1.510000e-07 4.551479e-05 1.512500e-07 4.460284e-05 
+ 1.515000e-07 4.370917e-05 1.517500e-07 4.283340e-05 1.520000e-07 4.197517e-05 1.522500e-07 4.113415e-05 
+ 1.525000e-07 4.030997e-05 1.527500e-07 3.950231e-05 1.530000e-07 3.871083e-05 1.532500e-07 3.793521e-05 
+ 1.535000e-07 3.717512e-05 1.537500e-07 3.643027e-05 1.540000e-07 3.570034e-05 1.542500e-07 3.498504e-05 
+ 1.545000e-07 3.428407e-05 1.547500e-07 3.359715e-05 1.550000e-07 3.292398e-05 1.552500e-07 3.226431e-05 
+ 1.555000e-07 3.161785e-05 1.557500e-07 3.098435e-05 1.560000e-07 3.036353e-05 1.562500e-07 2.975516e-05 
+ 1.565000e-07 2.915898e-05 1.567500e-07 2.857474e-05 1.570000e-07 2.800221e-05 1.572500e-07 7.250344e-05 
+ 1.575000e-07 1.170159e-04 1.577500e-07 1.615394e-04 1.580000e-07 2.060737e-04 1.582500e-07 2.506186e-04 
+ 1.585000e-07 2.951738e-04 1.587500e-07 3.397392e-04 1.590000e-07 3.843145e-04 1.592500e-07 3.766143e-04 
+ 1.595000e-07 3.690683e-04 1.597500e-07 3.616736e-04 1.600000e-07 3.544270e-04 1.602500e-07 3.473256e-04 
+ 1.605000e-07 3.403665e-04 1.607500e-07 3.335468e-04 1.610000e-07 3.268637e-04 1.612500e-07 3.203146e-04 
+ 1.615000e-07 3.138967e-04 1.617500e-07 3.076073e-04 1.620000e-07 3.014440e-04 1.622500e-07 2.954042e-04 
+ 1.625000e-07 2.894854e-04 1.627500e-07 2.836852e-04 1.630000e-07 2.780012e-04 1.632500e-07 2.724311e-04 
+ 1.635000e-07 2.669726e-04 1.637500e-07 2.616234e-04 1.640000e-07 2.563814e-04 1.642500e-07 2.512445e-04 
+ 1.645000e-07 2.462105e-04 1.647500e-07 2.412774e-04 1.650000e-07 2.364430e-04 1.652500e-07 2.317056e-04 
+ 1.655000e-07 2.270631e-04 1.657500e-07 2.225136e-04 1.660000e-07 2.180552e-04 1.662500e-07 2.136862e-04 
+ 1.665000e-07 2.094047e-04 1.667500e-07 2.052090e-04 1.670000e-07 2.010974e-04 1.672500e-07 1.970682e-04 
+ 1.675000e-07 1.931196e-04 1.677500e-07 1.892502e-04 1.680000e-07 1.854584e-04 1.682500e-07 1.817425e-04 
+ 1.685000e-07 1.781010e-04 1.687500e-07 1.745325e-04 1.690000e-07 1.710355e-04 1.692500e-07 1.676086e-04 
+ 1.695000e-07 1.642504e-04 1.697500e-07 1.609594e-04 1.700000e-07 1.577344e-04 1.702500e-07 1.545740e-04 
+ 1.705000e-07 1.514769e-04 1.707500e-07 1.484418e-04 1.710000e-07 1.454676e-04 1.712500e-07 1.425530e-04 
+ 1.715000e-07 1.396967e-04 1.717500e-07 1.368977e-04 1.720000e-07 1.341548e-04 1.722500e-07 1.314668e-04 
+ 1.725000e-07 1.288327e-04 1.727500e-07 1.262514e-04 1.730000e-07 1.237218e-04 1.732500e-07 1.212429e-04 
+ 1.735000e-07 1.188136e-04 1.737500e-07 1.164330e-04 1.740000e-07 1.141001e-04 1.742500e-07 1.118140e-04 
+ 1.745000e-07 1.095737e-04 1.747500e-07 1.073782e-04 1.750000e-07 1.052267e-04 1.752500e-07 1.031184e-04 
+ 1.755000e-07 1.010523e-04 1.757500e-07 9.902756e-05 1.760000e-07 9.704341e-05 1.762500e-07 9.509902e-05 
+ 1.765000e-07 9.319359e-05 1.767500e-07 9.132634e-05 1.770000e-07 8.949649e-05 1.772500e-07 8.770332e-05 
+ 1.775000e-07 8.594607e-05 1.777500e-07 8.422402e-05 1.780000e-07 8.253649e-05 1.782500e-07 8.088276e-05 
+ 1.785000e-07 7.926217e-05 1.787500e-07 7.767405e-05 1.790000e-07 7.611775e-05 1.792500e-07 7.459263e-05 
+ 1.795000e-07 7.309807e-05 1.797500e-07 7.163346e-05 1.800000e-07 6.584797e-05 1.802500e-07 6.452862e-05 
+ 1.805000e-07 6.323570e-05 1.807500e-07 6.196869e-05 1.810000e-07 6.072707e-05 1.812500e-07 5.951032e-05 
+ 1.815000e-07 5.831796e-05 1.817500e-07 5.714948e-05 1.820000e-07 5.600442e-05 1.822500e-07 1.224757e-04 
+ 1.825000e-07 1.889695e-04 1.827500e-07 2.554854e-04 1.830000e-07 3.220228e-04 1.832500e-07 3.885814e-04 
+ 1.835000e-07 4.551607e-04 1.837500e-07 5.217604e-04 1.840000e-07 5.883799e-04 1.842500e-07 5.765909e-04 
+ 1.845000e-07 5.650382e-04 1.847500e-07 5.537169e-04 1.850000e-07 5.426225e-04 1.852500e-07 5.317503e-04 
+ 1.855000e-07 5.210960e-04 1.857500e-07 5.106552e-04 1.860000e-07 5.004236e-04 1.862500e-07 4.903969e-04 
+ 1.865000e-07 4.805712e-04 1.867500e-07 4.709423e-04 1.870000e-07 4.615064e-04 1.872500e-07 4.522595e-04 
+ 1.875000e-07 4.431979e-04 1.877500e-07 4.343178e-04 1.880000e-07 4.256157e-04 1.882500e-07 4.170879e-04 
+ 1.885000e-07 4.087311e-04 1.887500e-07 4.005416e-04 1.890000e-07 3.925162e-04 1.892500e-07 3.846516e-04 
+ 1.895000e-07 3.769447e-04 1.897500e-07 3.693921e-04 1.900000e-07 3.619908e-04 1.902500e-07 3.547379e-04 
+ 1.905000e-07 3.476302e-04 1.907500e-07 3.406650e-04 1.910000e-07 3.338393e-04 1.912500e-07 3.271504e-04 
+ 1.915000e-07 3.205956e-04 1.917500e-07 3.141720e-04 1.920000e-07 3.078772e-04 1.922500e-07 3.017084e-04 
+ 1.925000e-07 2.956633e-04 1.927500e-07 2.897393e-04 1.930000e-07 2.839340e-04 1.932500e-07 2.782450e-04 
+ 1.935000e-07 2.726700e-04 1.937500e-07 2.672067e-04 1.940000e-07 2.618529e-04 1.942500e-07 2.566063e-04 
+ 1.945000e-07 2.514649e-04 1.947500e-07 2.464265e-04 1.950000e-07 2.414890e-04 1.952500e-07 2.366504e-04 
+ 1.955000e-07 2.319089e-04 1.957500e-07 2.272623e-04 1.960000e-07 2.227088e-04 1.962500e-07 2.182465e-04 
+ 1.965000e-07 2.138736e-04 1.967500e-07 2.095884e-04 1.970000e-07 2.053890e-04 1.972500e-07 2.012738e-04 
+ 1.975000e-07 1.972410e-04 1.977500e-07 1.932890e-04 1.980000e-07 1.894162e-04 1.982500e-07 1.856210e-04 
+ 1.985000e-07 1.819019e-04 1.987500e-07 1.782572e-04 1.990000e-07 1.746856e-04 1.992500e-07 1.711856e-04 
+ 1.995000e-07 1.677556e-04 1.997500e-07 1.643944e-04 2.000000e-07 1.611006e-04 2.002500e-07 1.578727e-04 
+ 2.005000e-07 1.547095e-04 2.007500e-07 1.516097e-04 2.010000e-07 1.485720e-04 2.012500e-07 1.455952e-04 
+ 2.015000e-07 1.426780e-04 2.017500e-07 1.398193e-04 2.020000e-07 1.370178e-04 2.022500e-07 1.342725e-04 
+ 2.025000e-07 1.315822e-04 2.027500e-07 1.289457e-04 2.030000e-07 1.263621e-04 2.032500e-07 1.238303e-04 
+ 2.035000e-07 1.213492e-04 2.037500e-07 1.189178e-04 2.040000e-07 1.165352e-04 2.042500e-07 1.142002e-04 
+ 2.045000e-07 1.119121e-04 2.047500e-07 1.096698e-04 2.050000e-07 9.877195e-05 2.052500e-07 9.679292e-05 
+ 2.055000e-07 9.485355e-05 2.057500e-07 9.295304e-05 2.060000e-07 9.109060e-05 2.062500e-07 8.926548e-05 
+ 2.065000e-07 8.747693e-05 2.067500e-07 8.572422e-05 2.070000e-07 8.400662e-05 2.072500e-07 1.724480e-04 
+ 2.075000e-07 2.609232e-04 2.077500e-07 3.494313e-04 2.080000e-07 4.379719e-04 2.082500e-07 5.265442e-04 
+ 2.085000e-07 6.151476e-04 2.087500e-07 7.037815e-04 2.090000e-07 7.924453e-04 2.092500e-07 7.765676e-04 
+ 2.095000e-07 7.610081e-04 2.097500e-07 7.457603e-04 2.100000e-07 7.308180e-04 2.102500e-07 7.161751e-04 
+ 2.105000e-07 7.018256e-04 2.107500e-07 6.877636e-04 2.110000e-07 6.739834e-04 2.112500e-07 6.604792e-04 
+ 2.115000e-07 6.472457e-04 2.117500e-07 6.342773e-04 2.120000e-07 6.215687e-04 2.122500e-07 6.091148e-04 
+ 2.125000e-07 5.969104e-04 2.127500e-07 5.849505e-04 2.130000e-07 5.732302e-04 2.132500e-07 5.617448e-04 
+ 2.135000e-07 5.504895e-04 2.137500e-07 5.394598e-04 2.140000e-07 5.286510e-04 2.142500e-07 5.180588e-04 
+ 2.145000e-07 5.076788e-04 2.147500e-07 4.975068e-04 2.150000e-07 4.875386e-04 2.152500e-07 4.777701e-04 
+ 2.155000e-07 4.681974e-04 2.157500e-07 4.588164e-04 2.160000e-07 4.496235e-04 2.162500e-07 4.406147e-04 
+ 2.165000e-07 4.317864e-04 2.167500e-07 4.231350e-04 2.170000e-07 4.146569e-04 2.172500e-07 4.063487e-04 
+ 2.175000e-07 3.982070e-04 2.177500e-07 3.902284e-04 2.180000e-07 3.824097e-04 2.182500e-07 3.747476e-04 
+ 2.185000e-07 3.672391e-04 2.187500e-07 3.598809e-04 2.190000e-07 3.526703e-04 2.192500e-07 3.456040e-04 
+ 2.195000e-07 3.386794e-04 2.197500e-07 3.318935e-04 2.200000e-07 3.252436e-04 2.202500e-07 3.187269e-04 
+ 2.205000e-07 3.123408e-04 2.207500e-07 3.060827e-04 2.210000e-07 2.999499e-04 2.212500e-07 2.939400e-04 
+ 2.215000e-07 2.880506e-04 2.217500e-07 2.822791e-04 2.220000e-07 2.766233e-04 2.222500e-07 2.710808e-04 
+ 2.225000e-07 2.656493e-04 2.227500e-07 2.603267e-04 2.230000e-07 2.551107e-04 2.232500e-07 2.499992e-04 
+ 2.235000e-07 2.449902e-04 2.237500e-07 2.400815e-04 2.240000e-07 2.352711e-04 2.242500e-07 2.305572e-04 
+ 2.245000e-07 2.259376e-04 2.247500e-07 2.214107e-04 2.250000e-07 2.169744e-04 2.252500e-07 2.126271e-04 
+ 2.255000e-07 2.083668e-04 2.257500e-07 2.041919e-04 2.260000e-07 2.001007e-04 2.262500e-07 1.960914e-04 
+ 2.265000e-07 1.921624e-04 2.267500e-07 1.883122e-04 2.270000e-07 1.845391e-04 2.272500e-07 1.808417e-04 
+ 2.275000e-07 1.772183e-04 2.277500e-07 1.736675e-04 2.280000e-07 1.701878e-04 2.282500e-07 1.667779e-04 
+ 2.285000e-07 1.634363e-04 2.287500e-07 1.601616e-04 2.290000e-07 1.569526e-04 2.292500e-07 1.538078e-04 
+ 2.295000e-07 1.507261e-04 2.297500e-07 1.477061e-04 2.300000e-07 1.316959e-04 2.302500e-07 1.290572e-04 
+ 2.305000e-07 1.264714e-04 2.307500e-07 1.239374e-04 2.310000e-07 1.214541e-04 2.312500e-07 1.190206e-04 
+ 2.315000e-07 1.166359e-04 2.317500e-07 1.142990e-04 2.320000e-07 1.120088e-04 2.322500e-07 2.224203e-04 
+ 2.325000e-07 3.328768e-04 2.327500e-07 4.433773e-04 2.330000e-07 5.539210e-04 2.332500e-07 6.645070e-04 
+ 2.335000e-07 7.751345e-04 2.337500e-07 8.858027e-04 2.340000e-07 9.965106e-04 2.342500e-07 9.765442e-04 
+ 2.345000e-07 9.569779e-04 2.347500e-07 9.378036e-04 2.350000e-07 9.190135e-04 2.352500e-07 9.005999e-04 
+ 2.355000e-07 8.825552e-04 2.357500e-07 8.648720e-04 2.360000e-07 8.475432e-04 2.362500e-07 8.305616e-04 
+ 2.365000e-07 8.139202e-04 2.367500e-07 7.976122e-04 2.370000e-07 7.816310e-04 2.372500e-07 7.659701e-04 
+ 2.375000e-07 7.506228e-04 2.377500e-07 7.355831e-04 2.380000e-07 7.208448e-04 2.382500e-07 7.064017e-04 
+ 2.385000e-07 6.922480e-04 2.387500e-07 6.783780e-04 2.390000e-07 6.647858e-04 2.392500e-07 6.514659e-04 
+ 2.395000e-07 6.384130e-04 2.397500e-07 6.256215e-04 2.400000e-07 6.130864e-04 2.402500e-07 6.008024e-04 
+ 2.405000e-07 5.887645e-04 2.407500e-07 5.769679e-04 2.410000e-07 5.654076e-04 2.412500e-07 5.540789e-04 
+ 2.415000e-07 5.429772e-04 2.417500e-07 5.320980e-04 2.420000e-07 5.214367e-04 2.422500e-07 5.109890e-04 
+ 2.425000e-07 5.007507e-04 2.427500e-07 4.907175e-04 2.430000e-07 4.808853e-04 2.432500e-07 4.712502e-04 
+ 2.435000e-07 4.618081e-04 2.437500e-07 4.525551e-04 2.440000e-07 4.434876e-04 2.442500e-07 4.346018e-04 
+ 2.445000e-07 4.258940e-04 2.447500e-07 4.173606e-04 2.450000e-07 4.089982e-04 2.452500e-07 4.008034e-04 
+ 2.455000e-07 3.927728e-04 2.457500e-07 3.849031e-04 2.460000e-07 3.771911e-04 2.462500e-07 3.696336e-04 
+ 2.465000e-07 3.622275e-04 2.467500e-07 3.549698e-04 2.470000e-07 3.478575e-04 2.472500e-07 3.408877e-04 
+ 2.475000e-07 3.340576e-04 2.477500e-07 3.273643e-04 2.480000e-07 3.208051e-04 2.482500e-07 3.143774e-04 
+ 2.485000e-07 3.080784e-04 2.487500e-07 3.019057e-04 2.490000e-07 2.958566e-04 2.492500e-07 2.899287e-04 
+ 2.495000e-07 2.841196e-04 2.497500e-07 2.784269e-04 2.500000e-07 2.728483e-04 2.502500e-07 2.673814e-04 
+ 2.505000e-07 2.620241e-04 2.507500e-07 2.567741e-04 2.510000e-07 2.516293e-04 2.512500e-07 2.465876e-04 
+ 2.515000e-07 2.416469e-04 2.517500e-07 2.368052e-04 2.520000e-07 2.320605e-04 2.522500e-07 2.274108e-04 
+ 2.525000e-07 2.228544e-04 2.527500e-07 2.183892e-04 2.530000e-07 2.140135e-04 2.532500e-07 2.097254e-04 
+ 2.535000e-07 2.055233e-04 2.537500e-07 2.014054e-04 2.540000e-07 1.973700e-04 2.542500e-07 1.934154e-04 
+ 2.545000e-07 1.895401e-04 2.547500e-07 1.857424e-04 2.550000e-07 1.646199e-04 2.552500e-07 1.613215e-04 
+ 2.555000e-07 1.580893e-04 2.557500e-07 1.549217e-04 2.560000e-07 1.518177e-04 2.562500e-07 1.487758e-04 
+ 2.565000e-07 1.457949e-04 2.567500e-07 1.428737e-04 2.570000e-07 1.400110e-04 2.572500e-07 2.723926e-04 
+ 2.575000e-07 4.048304e-04 2.577500e-07 5.373233e-04 2.580000e-07 6.698701e-04 2.582500e-07 8.024699e-04 
+ 2.585000e-07 9.351215e-04 2.587500e-07 1.067824e-03 2.590000e-07 1.200576e-03 2.592500e-07 1.176521e-03 
+ 2.595000e-07 1.152948e-03 2.597500e-07 1.129847e-03 2.600000e-07 1.107209e-03 2.602500e-07 1.085025e-03 
+ 2.605000e-07 1.063285e-03 2.607500e-07 1.041980e-03 2.610000e-07 1.021103e-03 2.612500e-07 1.000644e-03 
+ 2.615000e-07 9.805947e-04 2.617500e-07 9.609472e-04 2.620000e-07 9.416934e-04 2.622500e-07 9.228253e-04 
+ 2.625000e-07 9.043353e-04 2.627500e-07 8.862158e-04 2.630000e-07 8.684593e-04 2.632500e-07 8.510586e-04 
+ 2.635000e-07 8.340065e-04 2.637500e-07 8.172961e-04 2.640000e-07 8.009205e-04 2.642500e-07 7.848731e-04 
+ 2.645000e-07 7.691471e-04 2.647500e-07 7.537362e-04 2.650000e-07 7.386342e-04 2.652500e-07 7.238347e-04 
+ 2.655000e-07 7.093317e-04 2.657500e-07 6.951193e-04 2.660000e-07 6.811917e-04 2.662500e-07 6.675431e-04 
+ 2.665000e-07 6.541680e-04 2.667500e-07 6.410609e-04 2.670000e-07 6.282164e-04 2.672500e-07 6.156293e-04 
+ 2.675000e-07 6.032944e-04 2.677500e-07 5.912066e-04 2.680000e-07 5.793610e-04 2.682500e-07 5.677527e-04 
+ 2.685000e-07 5.563771e-04 2.687500e-07 5.452293e-04 2.690000e-07 5.343050e-04 2.692500e-07 5.235995e-04 
+ 2.695000e-07 5.131085e-04 2.697500e-07 5.028277e-04 2.700000e-07 4.927529e-04 2.702500e-07 4.828799e-04 
+ 2.705000e-07 4.732048e-04 2.707500e-07 4.637235e-04 2.710000e-07 4.544322e-04 2.712500e-07 4.453271e-04 
+ 2.715000e-07 4.364044e-04 2.717500e-07 4.276605e-04 2.720000e-07 4.190917e-04 2.722500e-07 4.106947e-04 
+ 2.725000e-07 4.024659e-04 2.727500e-07 3.944019e-04 2.730000e-07 3.864996e-04 2.732500e-07 3.787556e-04 
+ 2.735000e-07 3.711667e-04 2.737500e-07 3.637299e-04 2.740000e-07 3.564421e-04 2.742500e-07 3.493003e-04 
+ 2.745000e-07 3.423016e-04 2.747500e-07 3.354432e-04 2.750000e-07 3.287221e-04 2.752500e-07 3.221358e-04 
+ 2.755000e-07 3.156814e-04 2.757500e-07 3.093563e-04 2.760000e-07 3.031579e-04 2.762500e-07 2.970837e-04 
+ 2.765000e-07 2.911313e-04 2.767500e-07 2.852981e-04 2.770000e-07 2.795818e-04 2.772500e-07 2.739800e-04 
+ 2.775000e-07 2.684904e-04 2.777500e-07 2.631109e-04 2.780000e-07 2.578391e-04 2.782500e-07 2.526730e-04 
+ 2.785000e-07 2.476103e-04 2.787500e-07 2.426492e-04 2.790000e-07 2.377874e-04 2.792500e-07 2.330230e-04 
+ 2.795000e-07 2.283541e-04 2.797500e-07 2.237787e-04 2.800000e-07 1.975439e-04 2.802500e-07 1.935858e-04 
+ 2.805000e-07 1.897071e-04 2.807500e-07 1.859061e-04 2.810000e-07 1.821812e-04 2.812500e-07 1.785310e-04 
+ 2.815000e-07 1.749539e-04 2.817500e-07 1.714484e-04 2.820000e-07 1.680132e-04 2.822500e-07 3.223649e-04 
+ 2.825000e-07 4.767840e-04 2.827500e-07 6.312692e-04 2.830000e-07 7.858192e-04 2.832500e-07 9.404327e-04 
+ 2.835000e-07 1.095108e-03 2.837500e-07 1.249845e-03 2.840000e-07 1.404641e-03 2.842500e-07 1.376498e-03 
+ 2.845000e-07 1.348918e-03 2.847500e-07 1.321890e-03 2.850000e-07 1.295405e-03 2.852500e-07 1.269449e-03 
+ 2.855000e-07 1.244014e-03 2.857500e-07 1.219089e-03 2.860000e-07 1.194663e-03 2.862500e-07 1.170726e-03 
+ 2.865000e-07 1.147269e-03 2.867500e-07 1.124282e-03 2.870000e-07 1.101756e-03 2.872500e-07 1.079681e-03 
+ 2.875000e-07 1.058048e-03 2.877500e-07 1.036848e-03 2.880000e-07 1.016074e-03 2.882500e-07 9.957155e-04 
+ 2.885000e-07 9.757650e-04 2.887500e-07 9.562143e-04 2.890000e-07 9.370553e-04 2.892500e-07 9.182802e-04 
+ 2.895000e-07 8.998813e-04 2.897500e-07 8.818510e-04 2.900000e-07 8.641819e-04 2.902500e-07 8.468669e-04 
+ 2.905000e-07 8.298989e-04 2.907500e-07 8.132707e-04 2.910000e-07 7.969758e-04 2.912500e-07 7.810074e-04 
+ 2.915000e-07 7.653589e-04 2.917500e-07 7.500239e-04 2.920000e-07 7.349962e-04 2.922500e-07 7.202696e-04 
+ 2.925000e-07 7.058381e-04 2.927500e-07 6.916957e-04 2.930000e-07 6.778367e-04 2.932500e-07 6.642553e-04 
+ 2.935000e-07 6.509461e-04 2.937500e-07 6.379036e-04 2.940000e-07 6.251223e-04 2.942500e-07 6.125972e-04 
+ 2.945000e-07 6.003230e-04 2.947500e-07 5.882948e-04 2.950000e-07 5.765075e-04 2.952500e-07 5.649564e-04 
+ 2.955000e-07 5.536368e-04 2.957500e-07 5.425440e-04 2.960000e-07 5.316734e-04 2.962500e-07 5.210206e-04 
+ 2.965000e-07 5.105813e-04 2.967500e-07 5.003511e-04 2.970000e-07 4.903259e-04 2.972500e-07 4.805016e-04 
+ 2.975000e-07 4.708742e-04 2.977500e-07 4.614396e-04 2.980000e-07 4.521940e-04 2.982500e-07 4.431337e-04 
+ 2.985000e-07 4.342550e-04 2.987500e-07 4.255541e-04 2.990000e-07 4.170276e-04 2.992500e-07 4.086719e-04 
+ 2.995000e-07 4.004836e-04 2.997500e-07 3.924594e-04 3.000000e-07 3.845960e-04 3.002500e-07 3.768901e-04 
+ 3.005000e-07 3.693386e-04 3.007500e-07 3.619384e-04 3.010000e-07 3.546865e-04 3.012500e-07 3.475799e-04 
+ 3.015000e-07 3.406157e-04 3.017500e-07 3.337910e-04 3.020000e-07 3.271031e-04 3.022500e-07 3.205492e-04 
+ 3.025000e-07 3.141265e-04 3.027500e-07 3.078326e-04 3.030000e-07 3.016648e-04 3.032500e-07 2.956205e-04 
+ 3.035000e-07 2.896974e-04 3.037500e-07 2.838929e-04 3.040000e-07 2.782048e-04 3.042500e-07 2.726306e-04 
+ 3.045000e-07 2.671681e-04 3.047500e-07 2.618150e-04 3.050000e-07 2.304679e-04 3.052500e-07 2.258502e-04 
+ 3.055000e-07 2.213250e-04 3.057500e-07 2.168904e-04 3.060000e-07 2.125447e-04 3.062500e-07 2.082861e-04 
+ 3.065000e-07 2.041128e-04 3.067500e-07 2.000232e-04 3.070000e-07 1.960155e-04 3.072500e-07 3.836028e-04 
+ 3.075000e-07 5.712688e-04 3.077500e-07 7.590119e-04 3.080000e-07 9.468306e-04 3.082500e-07 1.134723e-03 
+ 3.085000e-07 1.322689e-03 3.087500e-07 1.510725e-03 3.090000e-07 1.698831e-03 3.092500e-07 1.664793e-03 
+ 3.095000e-07 1.631437e-03 3.097500e-07 1.598749e-03 3.100000e-07 1.566716e-03 3.102500e-07 1.535325e-03 
+ 3.105000e-07 1.504562e-03 3.107500e-07 1.474416e-03 3.110000e-07 1.444875e-03 3.112500e-07 1.415925e-03 
+ 3.115000e-07 1.387555e-03 3.117500e-07 1.359753e-03 3.120000e-07 1.332509e-03 3.122500e-07 1.305810e-03 
+ 3.125000e-07 1.279647e-03 3.127500e-07 1.254007e-03 3.130000e-07 1.228882e-03 3.132500e-07 1.204259e-03 
+ 3.135000e-07 1.180131e-03 3.137500e-07 1.156485e-03 3.140000e-07 1.133313e-03 3.142500e-07 1.110606e-03 
+ 3.145000e-07 1.088354e-03 3.147500e-07 1.066547e-03 3.150000e-07 1.045177e-03 3.152500e-07 1.024236e-03 
+ 3.155000e-07 1.003714e-03 3.157500e-07 9.836033e-04 3.160000e-07 9.638955e-04 3.162500e-07 9.445826e-04 
+ 3.165000e-07 9.256566e-04 3.167500e-07 9.071099e-04 3.170000e-07 8.889348e-04 3.172500e-07 8.711238e-04 
+ 3.175000e-07 8.536697e-04 3.177500e-07 8.365653e-04 3.180000e-07 8.198037e-04 3.182500e-07 8.033778e-04 
+ 3.185000e-07 7.872811e-04 3.187500e-07 7.715069e-04 3.190000e-07 7.560488e-04 3.192500e-07 7.409004e-04 
+ 3.195000e-07 7.260555e-04 3.197500e-07 7.115080e-04 3.200000e-07 6.972520e-04 3.202500e-07 6.832817e-04 
+ 3.205000e-07 6.695912e-04 3.207500e-07 6.561751e-04 3.210000e-07 6.430278e-04 3.212500e-07 6.301439e-04 
+ 3.215000e-07 6.175181e-04 3.217500e-07 6.051453e-04 3.220000e-07 5.930205e-04 3.222500e-07 5.811385e-04 
+ 3.225000e-07 5.694947e-04 3.227500e-07 5.580841e-04 3.230000e-07 5.469022e-04 3.232500e-07 5.359443e-04 
+ 3.235000e-07 5.252059e-04 3.237500e-07 5.146827e-04 3.240000e-07 5.043704e-04 3.242500e-07 4.942647e-04 
+ 3.245000e-07 4.843615e-04 3.247500e-07 4.746566e-04 3.250000e-07 4.651463e-04 3.252500e-07 4.558265e-04 
+ 3.255000e-07 4.466934e-04 3.257500e-07 4.377433e-04 3.260000e-07 4.289726e-04 3.262500e-07 4.203775e-04 
+ 3.265000e-07 4.119547e-04 3.267500e-07 4.037007e-04 3.270000e-07 3.956120e-04 3.272500e-07 3.876854e-04 
+ 3.275000e-07 3.799176e-04 3.277500e-07 3.723055e-04 3.280000e-07 3.648459e-04 3.282500e-07 3.575357e-04 
+ 3.285000e-07 3.503720e-04 3.287500e-07 3.433518e-04 3.290000e-07 3.364723e-04 3.292500e-07 3.297307e-04 
+ 3.295000e-07 3.231241e-04 3.297500e-07 3.166499e-04 3.300000e-07 2.798539e-04 3.302500e-07 2.742466e-04 
+ 3.305000e-07 2.687517e-04 3.307500e-07 2.633669e-04 3.310000e-07 2.580900e-04 3.312500e-07 2.529189e-04 
+ 3.315000e-07 2.478513e-04 3.317500e-07 2.428853e-04 3.320000e-07 2.380188e-04 3.322500e-07 2.332498e-04 
+ 3.325000e-07 2.285763e-04 3.327500e-07 2.239965e-04 3.330000e-07 2.195084e-04 3.332500e-07 2.151103e-04 
+ 3.335000e-07 2.108003e-04 3.337500e-07 2.065766e-04 3.340000e-07 2.024376e-04 3.342500e-07 1.983815e-04 
+ 3.345000e-07 1.944066e-04 3.347500e-07 1.905114e-04 3.350000e-07 1.866943e-04 3.352500e-07 1.829536e-04 
+ 3.355000e-07 1.792879e-04 3.357500e-07 1.756957e-04 3.360000e-07 1.721754e-04 3.362500e-07 1.687256e-04 
+ 3.365000e-07 1.653450e-04 3.367500e-07 1.620321e-04 3.370000e-07 1.587856e-04 3.372500e-07 1.556041e-04 
+ 3.375000e-07 1.524863e-04 3.377500e-07 1.494311e-04 3.380000e-07 1.464370e-04 3.382500e-07 1.435030e-04 
+ 3.385000e-07 1.406277e-04 3.387500e-07 1.378101e-04 3.390000e-07 1.350489e-04 3.392500e-07 1.323430e-04 
+ 3.395000e-07 1.296913e-04 3.397500e-07 1.270928e-04 3.400000e-07 1.245463e-04 3.402500e-07 1.220509e-04 
+ 3.405000e-07 1.196054e-04 3.407500e-07 1.172090e-04 3.410000e-07 1.148605e-04 3.412500e-07 1.125591e-04 
+ 3.415000e-07 1.103039e-04 3.417500e-07 1.080938e-04 3.420000e-07 1.059280e-04 3.422500e-07 1.038056e-04 
+ 3.425000e-07 1.017257e-04 3.427500e-07 9.968751e-05 3.430000e-07 9.769014e-05 3.432500e-07 9.573279e-05 
+ 3.435000e-07 9.381466e-05 3.437500e-07 9.193496e-05 3.440000e-07 9.009292e-05 3.442500e-07 8.828779e-05 
+ 3.445000e-07 8.651883e-05 3.447500e-07 8.478532e-05 3.450000e-07 8.308653e-05 3.452500e-07 8.142179e-05 
+ 3.455000e-07 7.979039e-05 3.457500e-07 7.819169e-05 3.460000e-07 7.662502e-05 3.462500e-07 7.508974e-05 
+ 3.465000e-07 7.358522e-05 3.467500e-07 7.211084e-05 3.470000e-07 7.066601e-05 3.472500e-07 6.925012e-05 
+ 3.475000e-07 6.786260e-05 3.477500e-07 6.650289e-05 3.480000e-07 6.517042e-05 3.482500e-07 6.386464e-05 
+ 3.485000e-07 6.258503e-05 3.487500e-07 6.133106e-05 3.490000e-07 6.010221e-05 3.492500e-07 5.889799e-05 
+ 3.495000e-07 5.771789e-05 3.497500e-07 5.656144e-05 3.500000e-07 5.542815e-05 3.502500e-07 5.431758e-05 
+ 3.505000e-07 5.322926e-05 3.507500e-07 5.216274e-05 3.510000e-07 5.111759e-05 3.512500e-07 5.009338e-05 
+ 3.515000e-07 4.908970e-05 3.517500e-07 4.810612e-05 3.520000e-07 4.714225e-05 3.522500e-07 4.619770e-05 
+ 3.525000e-07 4.527206e-05 3.527500e-07 4.436498e-05 3.530000e-07 4.347607e-05 3.532500e-07 4.260497e-05 
+ 3.535000e-07 4.175132e-05 3.537500e-07 4.091478e-05 3.540000e-07 4.009500e-05 3.542500e-07 3.929165e-05 
+ 3.545000e-07 3.850439e-05 3.547500e-07 3.773290e-05 3.550000e-07 0.000000e+00 5.347500e-07 0 
+ 5.350000e-07 0.000000e+00 )
.ends
