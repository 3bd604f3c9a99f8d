* photomultiplier current of case residue, written by tests/cases/pmt_pulse.tcl; do not edit
* decay 12.352 ns, 85% of each pulse in its own period, seed 1
.subckt pmt_residue plus minus
ipmt minus plus pwl(
+ 0.000000e+00 0.000000e+00 2.817500e-07 0 2.820000e-07 4.055483e-17 2.822500e-07 1.915148e-04 
+ 2.825000e-07 3.830295e-04 2.827500e-07 5.745443e-04 2.830000e-07 7.660590e-04 2.832500e-07 9.575738e-04 
+ 2.835000e-07 1.149089e-03 2.837500e-07 1.340603e-03 2.840000e-07 1.532118e-03 2.842500e-07 1.501420e-03 
+ 2.845000e-07 1.471337e-03 2.847500e-07 1.441857e-03 2.850000e-07 1.412968e-03 2.852500e-07 1.384657e-03 
+ 2.855000e-07 1.356913e-03 2.857500e-07 1.329726e-03 2.860000e-07 1.303083e-03 2.862500e-07 1.276974e-03 
+ 2.865000e-07 1.251388e-03 2.867500e-07 1.226315e-03 2.870000e-07 1.201744e-03 2.872500e-07 1.177666e-03 
+ 2.875000e-07 1.154070e-03 2.877500e-07 1.130946e-03 2.880000e-07 1.108286e-03 2.882500e-07 1.086081e-03 
+ 2.885000e-07 1.064319e-03 2.887500e-07 1.042994e-03 2.890000e-07 1.022097e-03 2.892500e-07 1.001618e-03 
+ 2.895000e-07 9.815490e-04 2.897500e-07 9.618824e-04 2.900000e-07 9.426098e-04 2.902500e-07 9.237234e-04 
+ 2.905000e-07 9.052154e-04 2.907500e-07 8.870782e-04 2.910000e-07 8.693045e-04 2.912500e-07 8.518868e-04 
+ 2.915000e-07 8.348182e-04 2.917500e-07 8.180915e-04 2.920000e-07 8.017000e-04 2.922500e-07 7.856369e-04 
+ 2.925000e-07 7.698956e-04 2.927500e-07 7.544698e-04 2.930000e-07 7.393530e-04 2.932500e-07 7.245391e-04 
+ 2.935000e-07 7.100220e-04 2.937500e-07 6.957958e-04 2.940000e-07 6.818546e-04 2.942500e-07 6.681928e-04 
+ 2.945000e-07 6.548046e-04 2.947500e-07 6.416848e-04 2.950000e-07 6.288278e-04 2.952500e-07 6.162284e-04 
+ 2.955000e-07 6.038815e-04 2.957500e-07 5.917819e-04 2.960000e-07 5.799248e-04 2.962500e-07 5.683053e-04 
+ 2.965000e-07 5.569185e-04 2.967500e-07 5.457599e-04 2.970000e-07 5.348249e-04 2.972500e-07 5.241090e-04 
+ 2.975000e-07 5.136078e-04 2.977500e-07 5.033170e-04 2.980000e-07 4.932324e-04 2.982500e-07 4.833499e-04 
+ 2.985000e-07 4.736653e-04 2.987500e-07 4.641748e-04 2.990000e-07 4.548745e-04 2.992500e-07 4.457605e-04 
+ 2.995000e-07 4.368291e-04 2.997500e-07 4.280766e-04 3.000000e-07 4.194996e-04 3.002500e-07 4.110943e-04 
+ 3.005000e-07 4.028575e-04 3.007500e-07 3.947858e-04 3.010000e-07 3.868757e-04 3.012500e-07 3.791242e-04 
+ 3.015000e-07 3.715279e-04 3.017500e-07 3.640839e-04 3.020000e-07 3.567890e-04 3.022500e-07 3.496402e-04 
+ 3.025000e-07 3.426347e-04 3.027500e-07 3.357696e-04 3.030000e-07 3.290420e-04 3.032500e-07 3.224492e-04 
+ 3.035000e-07 3.159886e-04 3.037500e-07 3.096573e-04 3.040000e-07 3.034529e-04 3.042500e-07 2.973729e-04 
+ 3.045000e-07 2.914146e-04 3.047500e-07 2.855757e-04 3.050000e-07 0.000000e+00 4.070000e-07 0 
+ 4.072500e-07 1.915148e-04 4.075000e-07 3.830295e-04 4.077500e-07 5.745443e-04 4.080000e-07 7.660590e-04 
+ 4.082500e-07 9.575738e-04 4.085000e-07 1.149089e-03 4.087500e-07 1.340603e-03 4.090000e-07 1.532118e-03 
+ 4.092500e-07 1.501420e-03 4.095000e-07 1.471337e-03 4.097500e-07 1.441857e-03 4.100000e-07 1.412968e-03 
+ 4.102500e-07 1.384657e-03 4.105000e-07 1.356913e-03 4.107500e-07 1.329726e-03 4.110000e-07 1.303083e-03 
+ 4.112500e-07 1.276974e-03 4.115000e-07 1.251388e-03 4.117500e-07 1.226315e-03 4.120000e-07 1.201744e-03 
+ 4.122500e-07 1.177666e-03 4.125000e-07 1.154070e-03 4.127500e-07 1.130946e-03 4.130000e-07 1.108286e-03 
+ 4.132500e-07 1.086081e-03 4.135000e-07 1.064319e-03 4.137500e-07 1.042994e-03 4.140000e-07 1.022097e-03 
+ 4.142500e-07 1.001618e-03 4.145000e-07 9.815490e-04 4.147500e-07 9.618824e-04 4.150000e-07 9.426098e-04 
+ 4.152500e-07 9.237234e-04 4.155000e-07 9.052154e-04 4.157500e-07 8.870782e-04 4.160000e-07 8.693045e-04 
+ 4.162500e-07 8.518868e-04 4.165000e-07 8.348182e-04 4.167500e-07 8.180915e-04 4.170000e-07 8.017000e-04 
+ 4.172500e-07 7.856369e-04 4.175000e-07 7.698956e-04 4.177500e-07 7.544698e-04 4.180000e-07 7.393530e-04 
+ 4.182500e-07 7.245391e-04 4.185000e-07 7.100220e-04 4.187500e-07 6.957958e-04 4.190000e-07 6.818546e-04 
+ 4.192500e-07 6.681928e-04 4.195000e-07 6.548046e-04 4.197500e-07 6.416848e-04 4.200000e-07 6.288278e-04 
+ 4.202500e-07 6.162284e-04 4.205000e-07 6.038815e-04 4.207500e-07 5.917819e-04 4.210000e-07 5.799248e-04 
+ 4.212500e-07 5.683053e-04 4.215000e-07 5.569185e-04 4.217500e-07 5.457599e-04 4.220000e-07 5.348249e-04 
+ 4.222500e-07 5.241090e-04 4.225000e-07 5.136078e-04 4.227500e-07 5.033170e-04 4.230000e-07 4.932324e-04 
+ 4.232500e-07 4.833499e-04 4.235000e-07 4.736653e-04 4.237500e-07 4.641748e-04 4.240000e-07 4.548745e-04 
+ 4.242500e-07 4.457605e-04 4.245000e-07 4.368291e-04 4.247500e-07 4.280766e-04 4.250000e-07 4.194996e-04 
+ 4.252500e-07 4.110943e-04 4.255000e-07 4.028575e-04 4.257500e-07 3.947858e-04 4.260000e-07 3.868757e-04 
+ 4.262500e-07 3.791242e-04 4.265000e-07 3.715279e-04 4.267500e-07 3.640839e-04 4.270000e-07 3.567890e-04 
+ 4.272500e-07 3.496402e-04 4.275000e-07 3.426347e-04 4.277500e-07 3.357696e-04 4.280000e-07 3.290420e-04 
+ 4.282500e-07 3.224492e-04 4.285000e-07 3.159886e-04 4.287500e-07 3.096573e-04 4.290000e-07 3.034529e-04 
+ 4.292500e-07 2.973729e-04 4.295000e-07 2.914146e-04 4.297500e-07 2.855757e-04 4.300000e-07 2.798539e-04 
+ 4.302500e-07 0.000000e+00 5.547500e-07 0 5.550000e-07 0.000000e+00 )
.ends
