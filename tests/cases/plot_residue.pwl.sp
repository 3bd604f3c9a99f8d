* photomultiplier current of case plot_residue, written by tests/cases/pmt_pulse.tcl; do not edit
* decay 12.352 ns, 85% of each pulse in its own period, seed 1
.subckt pmt_plot_residue plus minus
ipmt minus plus pwl(
+ 0.000000e+00 0.000000e+00 3.817500e-07 0 3.820000e-07 4.055483e-17 3.822500e-07 1.915148e-04 
+ 3.825000e-07 3.830295e-04 3.827500e-07 5.745443e-04 3.830000e-07 7.660590e-04 3.832500e-07 9.575738e-04 
+ 3.835000e-07 1.149089e-03 3.837500e-07 1.340603e-03 3.840000e-07 1.532118e-03 3.842500e-07 1.501420e-03 
+ 3.845000e-07 1.471337e-03 3.847500e-07 1.441857e-03 3.850000e-07 1.412968e-03 3.852500e-07 1.384657e-03 
+ 3.855000e-07 1.356913e-03 3.857500e-07 1.329726e-03 3.860000e-07 1.303083e-03 3.862500e-07 1.276974e-03 
+ 3.865000e-07 1.251388e-03 3.867500e-07 1.226315e-03 3.870000e-07 1.201744e-03 3.872500e-07 1.177666e-03 
+ 3.875000e-07 1.154070e-03 3.877500e-07 1.130946e-03 3.880000e-07 1.108286e-03 3.882500e-07 1.086081e-03 
+ 3.885000e-07 1.064319e-03 3.887500e-07 1.042994e-03 3.890000e-07 1.022097e-03 3.892500e-07 1.001618e-03 
+ 3.895000e-07 9.815490e-04 3.897500e-07 9.618824e-04 3.900000e-07 9.426098e-04 3.902500e-07 9.237234e-04 
+ 3.905000e-07 9.052154e-04 3.907500e-07 8.870782e-04 3.910000e-07 8.693045e-04 3.912500e-07 8.518868e-04 
+ 3.915000e-07 8.348182e-04 3.917500e-07 8.180915e-04 3.920000e-07 8.017000e-04 3.922500e-07 7.856369e-04 
+ 3.925000e-07 7.698956e-04 3.927500e-07 7.544698e-04 3.930000e-07 7.393530e-04 3.932500e-07 7.245391e-04 
+ 3.935000e-07 7.100220e-04 3.937500e-07 6.957958e-04 3.940000e-07 6.818546e-04 3.942500e-07 6.681928e-04 
+ 3.945000e-07 6.548046e-04 3.947500e-07 6.416848e-04 3.950000e-07 6.288278e-04 3.952500e-07 6.162284e-04 
+ 3.955000e-07 6.038815e-04 3.957500e-07 5.917819e-04 3.960000e-07 5.799248e-04 3.962500e-07 5.683053e-04 
+ 3.965000e-07 5.569185e-04 3.967500e-07 5.457599e-04 3.970000e-07 5.348249e-04 3.972500e-07 5.241090e-04 
+ 3.975000e-07 5.136078e-04 3.977500e-07 5.033170e-04 3.980000e-07 4.932324e-04 3.982500e-07 4.833499e-04 
+ 3.985000e-07 4.736653e-04 3.987500e-07 4.641748e-04 3.990000e-07 4.548745e-04 3.992500e-07 4.457605e-04 
+ 3.995000e-07 4.368291e-04 3.997500e-07 4.280766e-04 4.000000e-07 4.194996e-04 4.002500e-07 4.110943e-04 
+ 4.005000e-07 4.028575e-04 4.007500e-07 3.947858e-04 4.010000e-07 3.868757e-04 4.012500e-07 3.791242e-04 
+ 4.015000e-07 3.715279e-04 4.017500e-07 3.640839e-04 4.020000e-07 3.567890e-04 4.022500e-07 3.496402e-04 
+ 4.025000e-07 3.426347e-04 4.027500e-07 3.357696e-04 4.030000e-07 3.290420e-04 4.032500e-07 3.224492e-04 
+ 4.035000e-07 3.159886e-04 4.037500e-07 3.096573e-04 4.040000e-07 3.034529e-04 4.042500e-07 2.973729e-04 
+ 4.045000e-07 2.914146e-04 4.047500e-07 2.855757e-04 4.050000e-07 0.000000e+00 6.070000e-07 0 
+ 6.072500e-07 1.915148e-04 6.075000e-07 3.830295e-04 6.077500e-07 5.745443e-04 6.080000e-07 7.660590e-04 
+ 6.082500e-07 9.575738e-04 6.085000e-07 1.149089e-03 6.087500e-07 1.340603e-03 6.090000e-07 1.532118e-03 
+ 6.092500e-07 1.501420e-03 6.095000e-07 1.471337e-03 6.097500e-07 1.441857e-03 6.100000e-07 1.412968e-03 
+ 6.102500e-07 1.384657e-03 6.105000e-07 1.356913e-03 6.107500e-07 1.329726e-03 6.110000e-07 1.303083e-03 
+ 6.112500e-07 1.276974e-03 6.115000e-07 1.251388e-03 6.117500e-07 1.226315e-03 6.120000e-07 1.201744e-03 
+ 6.122500e-07 1.177666e-03 6.125000e-07 1.154070e-03 6.127500e-07 1.130946e-03 6.130000e-07 1.108286e-03 
+ 6.132500e-07 1.086081e-03 6.135000e-07 1.064319e-03 6.137500e-07 1.042994e-03 6.140000e-07 1.022097e-03 
+ 6.142500e-07 1.001618e-03 6.145000e-07 9.815490e-04 6.147500e-07 9.618824e-04 6.150000e-07 9.426098e-04 
+ 6.152500e-07 9.237234e-04 6.155000e-07 9.052154e-04 6.157500e-07 8.870782e-04 6.160000e-07 8.693045e-04 
+ 6.162500e-07 8.518868e-04 6.165000e-07 8.348182e-04 6.167500e-07 8.180915e-04 6.170000e-07 8.017000e-04 
+ 6.172500e-07 7.856369e-04 6.175000e-07 7.698956e-04 6.177500e-07 7.544698e-04 6.180000e-07 7.393530e-04 
+ 6.182500e-07 7.245391e-04 6.185000e-07 7.100220e-04 6.187500e-07 6.957958e-04 6.190000e-07 6.818546e-04 
+ 6.192500e-07 6.681928e-04 6.195000e-07 6.548046e-04 6.197500e-07 6.416848e-04 6.200000e-07 6.288278e-04 
+ 6.202500e-07 6.162284e-04 6.205000e-07 6.038815e-04 6.207500e-07 5.917819e-04 6.210000e-07 5.799248e-04 
+ 6.212500e-07 5.683053e-04 6.215000e-07 5.569185e-04 6.217500e-07 5.457599e-04 6.220000e-07 5.348249e-04 
+ 6.222500e-07 5.241090e-04 6.225000e-07 5.136078e-04 6.227500e-07 5.033170e-04 6.230000e-07 4.932324e-04 
+ 6.232500e-07 4.833499e-04 6.235000e-07 4.736653e-04 6.237500e-07 4.641748e-04 6.240000e-07 4.548745e-04 
+ 6.242500e-07 4.457605e-04 6.245000e-07 4.368291e-04 6.247500e-07 4.280766e-04 6.250000e-07 4.194996e-04 
+ 6.252500e-07 4.110943e-04 6.255000e-07 4.028575e-04 6.257500e-07 3.947858e-04 6.260000e-07 3.868757e-04 
+ 6.262500e-07 3.791242e-04 6.265000e-07 3.715279e-04 6.267500e-07 3.640839e-04 6.270000e-07 3.567890e-04 
+ 6.272500e-07 3.496402e-04 6.275000e-07 3.426347e-04 6.277500e-07 3.357696e-04 6.280000e-07 3.290420e-04 
+ 6.282500e-07 3.224492e-04 6.285000e-07 3.159886e-04 6.287500e-07 3.096573e-04 6.290000e-07 3.034529e-04 
+ 6.292500e-07 2.973729e-04 6.295000e-07 2.914146e-04 6.297500e-07 2.855757e-04 6.300000e-07 2.798539e-04 
+ 6.302500e-07 0.000000e+00 8.547500e-07 0 8.550000e-07 0.000000e+00 )
.ends
