Trapezoidal error on the bias outputs
=====================================

The settling transient in bias_block at ss_cold reported 28 us. Over the same
run the output current read 99.4 nA against 91.0 nA at the operating point,
with 17% spikes every half microsecond. The gate lines were flat to five
digits, so the circuit was not moving. The error came from trapezoidal
integration ringing on the high-impedance cascode nodes. The bias and
comparator benches now set method=gear. With it, the transient matches the
operating point, and the settling time is 11.8 us at ss_cold.
