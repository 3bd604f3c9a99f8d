# Output buffer does not settle in 10 ns

A 0.86 V step (0.97 V to 1.83 V and back) through 50 ohm into the buffer with 5 pF left 25 mV of error 10 ns after the step at tt, against 0.2 mV needed. These were hand runs with the loop opened at the inverting input (1 H to the output, 1 F from an ac source).

Three causes were seen. The unity-gain frequency is 64 MHz, where about 150 MHz is needed. The output drifts by about 20 mV over the next 20 ns while the mirror node D1 and the tail move slowly, and a 1.4 pF decoupling cap on IB did not change that. The DC error (output less input) grows from 1.3 mV at 0.9 V to 27 mV at 1.9 V, because the tail node falls to 50 mV at the bottom of the range and the input pair loses current there.

A 1 kohm rppd (1 um x 4 um) in series with each Miller cap raised the phase margin to 79 deg (loop break) and the unity-gain frequency to 68 MHz, and brought the 10 ns error to 19 mV up and 11 mV down. With a 240 uA tail and 0.5 pF caps the unity-gain frequency reached 125 MHz at 71 deg, but the DC gain fell to 59 dB and the error 10 ns after the step stayed at 17 mV up and 4 mV down. The buffer carries the series resistors now. The settling and the DC error need a new input stage.
