* photomultiplier current of case trim_search, written by tests/cases/pmt_pulse.tcl; do not edit
* decay 12.352 ns, 85% of each pulse in its own period, seed 1
.subckt pmt_trim_search plus minus
ipmt minus plus pwl(
+ 0.000000e+00 0.000000e+00 2.817500e-07 0 2.820000e-07 2.027741e-17 2.822500e-07 9.575738e-05 
+ 2.825000e-07 1.915148e-04 2.827500e-07 2.872721e-04 2.830000e-07 3.830295e-04 2.832500e-07 4.787869e-04 
+ 2.835000e-07 5.745443e-04 2.837500e-07 6.703016e-04 2.840000e-07 7.660590e-04 2.842500e-07 7.507100e-04 
+ 2.845000e-07 7.356686e-04 2.847500e-07 7.209285e-04 2.850000e-07 7.064838e-04 2.852500e-07 6.923284e-04 
+ 2.855000e-07 6.784567e-04 2.857500e-07 6.648630e-04 2.860000e-07 6.515416e-04 2.862500e-07 6.384871e-04 
+ 2.865000e-07 6.256942e-04 2.867500e-07 6.131576e-04 2.870000e-07 6.008722e-04 2.872500e-07 5.888329e-04 
+ 2.875000e-07 5.770349e-04 2.877500e-07 5.654732e-04 2.880000e-07 5.541432e-04 2.882500e-07 5.430403e-04 
+ 2.885000e-07 5.321597e-04 2.887500e-07 5.214972e-04 2.890000e-07 5.110484e-04 2.892500e-07 5.008088e-04 
+ 2.895000e-07 4.907745e-04 2.897500e-07 4.809412e-04 2.900000e-07 4.713049e-04 2.902500e-07 4.618617e-04 
+ 2.905000e-07 4.526077e-04 2.907500e-07 4.435391e-04 2.910000e-07 4.346522e-04 2.912500e-07 4.259434e-04 
+ 2.915000e-07 4.174091e-04 2.917500e-07 4.090457e-04 2.920000e-07 4.008500e-04 2.922500e-07 3.928184e-04 
+ 2.925000e-07 3.849478e-04 2.927500e-07 3.772349e-04 2.930000e-07 3.696765e-04 2.932500e-07 3.622695e-04 
+ 2.935000e-07 3.550110e-04 2.937500e-07 3.478979e-04 2.940000e-07 3.409273e-04 2.942500e-07 3.340964e-04 
+ 2.945000e-07 3.274023e-04 2.947500e-07 3.208424e-04 2.950000e-07 3.144139e-04 2.952500e-07 3.081142e-04 
+ 2.955000e-07 3.019407e-04 2.957500e-07 2.958910e-04 2.960000e-07 2.899624e-04 2.962500e-07 2.841526e-04 
+ 2.965000e-07 2.784593e-04 2.967500e-07 2.728800e-04 2.970000e-07 2.674125e-04 2.972500e-07 2.620545e-04 
+ 2.975000e-07 2.568039e-04 2.977500e-07 2.516585e-04 2.980000e-07 2.466162e-04 2.982500e-07 2.416749e-04 
+ 2.985000e-07 2.368327e-04 2.987500e-07 2.320874e-04 2.990000e-07 2.274372e-04 2.992500e-07 2.228802e-04 
+ 2.995000e-07 2.184145e-04 2.997500e-07 2.140383e-04 3.000000e-07 2.097498e-04 3.002500e-07 2.055472e-04 
+ 3.005000e-07 2.014288e-04 3.007500e-07 1.973929e-04 3.010000e-07 1.934379e-04 3.012500e-07 1.895621e-04 
+ 3.015000e-07 1.857640e-04 3.017500e-07 1.820419e-04 3.020000e-07 1.783945e-04 3.022500e-07 1.748201e-04 
+ 3.025000e-07 1.713174e-04 3.027500e-07 1.678848e-04 3.030000e-07 1.645210e-04 3.032500e-07 1.612246e-04 
+ 3.035000e-07 1.579943e-04 3.037500e-07 1.548287e-04 3.040000e-07 1.517265e-04 3.042500e-07 1.486864e-04 
+ 3.045000e-07 1.457073e-04 3.047500e-07 1.427879e-04 3.050000e-07 1.399269e-04 3.052500e-07 1.371233e-04 
+ 3.055000e-07 1.343759e-04 3.057500e-07 1.316835e-04 3.060000e-07 1.290450e-04 3.062500e-07 1.264594e-04 
+ 3.065000e-07 1.239257e-04 3.067500e-07 1.214426e-04 3.070000e-07 1.190094e-04 3.072500e-07 1.166249e-04 
+ 3.075000e-07 1.142881e-04 3.077500e-07 1.119982e-04 3.080000e-07 1.097542e-04 3.082500e-07 1.075551e-04 
+ 3.085000e-07 1.054001e-04 3.087500e-07 1.032883e-04 3.090000e-07 1.012188e-04 3.092500e-07 9.919074e-05 
+ 3.095000e-07 9.720332e-05 3.097500e-07 9.525572e-05 3.100000e-07 9.334715e-05 3.102500e-07 9.147682e-05 
+ 3.105000e-07 8.964396e-05 3.107500e-07 8.784783e-05 3.110000e-07 8.608769e-05 3.112500e-07 8.436281e-05 
+ 3.115000e-07 8.267249e-05 3.117500e-07 8.101604e-05 3.120000e-07 7.939278e-05 3.122500e-07 7.780204e-05 
+ 3.125000e-07 7.624317e-05 3.127500e-07 7.471554e-05 3.130000e-07 7.321852e-05 3.132500e-07 7.175149e-05 
+ 3.135000e-07 7.031386e-05 3.137500e-07 6.890503e-05 3.140000e-07 6.752443e-05 3.142500e-07 6.617149e-05 
+ 3.145000e-07 6.484565e-05 3.147500e-07 6.354639e-05 3.150000e-07 6.227315e-05 3.152500e-07 6.102543e-05 
+ 3.155000e-07 5.980271e-05 3.157500e-07 5.860448e-05 3.160000e-07 5.743026e-05 3.162500e-07 5.627957e-05 
+ 3.165000e-07 5.515194e-05 3.167500e-07 5.404690e-05 3.170000e-07 5.296400e-05 3.172500e-07 5.190280e-05 
+ 3.175000e-07 5.086286e-05 3.177500e-07 4.984375e-05 3.180000e-07 4.884507e-05 3.182500e-07 4.786639e-05 
+ 3.185000e-07 4.690733e-05 3.187500e-07 4.596748e-05 3.190000e-07 4.504646e-05 3.192500e-07 4.414390e-05 
+ 3.195000e-07 4.325942e-05 3.197500e-07 4.239266e-05 3.200000e-07 4.154327e-05 3.202500e-07 4.071089e-05 
+ 3.205000e-07 3.989520e-05 3.207500e-07 3.909584e-05 3.210000e-07 3.831251e-05 3.212500e-07 3.754487e-05 
+ 3.215000e-07 3.679261e-05 3.217500e-07 3.605542e-05 3.220000e-07 3.533300e-05 3.222500e-07 3.462506e-05 
+ 3.225000e-07 3.393130e-05 3.227500e-07 3.325144e-05 3.230000e-07 3.258521e-05 3.232500e-07 3.193232e-05 
+ 3.235000e-07 3.129252e-05 3.237500e-07 3.066553e-05 3.240000e-07 3.005111e-05 3.242500e-07 2.944899e-05 
+ 3.245000e-07 2.885894e-05 3.247500e-07 2.828072e-05 3.250000e-07 2.771408e-05 3.252500e-07 2.715879e-05 
+ 3.255000e-07 2.661463e-05 3.257500e-07 2.608137e-05 3.260000e-07 2.555879e-05 3.262500e-07 2.504669e-05 
+ 3.265000e-07 2.454485e-05 3.267500e-07 2.405306e-05 3.270000e-07 2.357113e-05 3.272500e-07 2.309885e-05 
+ 3.275000e-07 2.263603e-05 3.277500e-07 2.218249e-05 3.280000e-07 2.173803e-05 3.282500e-07 2.130249e-05 
+ 3.285000e-07 2.087566e-05 3.287500e-07 2.045739e-05 3.290000e-07 2.004750e-05 3.292500e-07 1.964582e-05 
+ 3.295000e-07 1.925219e-05 3.297500e-07 1.886645e-05 3.300000e-07 0.000000e+00 3.797500e-07 0 
+ 3.800000e-07 0.000000e+00 )
.ends
