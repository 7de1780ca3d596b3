Threshold steps that stopped at 6 mV
====================================

The threshold deck stepped the input through 0, 2, 3, 4 and 6 mV, and a
threshold above the top step was an error rather than a figure. With the
planted C2 slip (a 32.2 um side for 23.2 um) the transistors' threshold at
ss_cold lay above 6 mV, so the model bench exited there and the fault was
reported as not caught, because a crash is no catch.

Two steps were added, at 10 and 15 mV. The planted slip then gives model
f0 of 364.5, 318.4 and 418.8 kHz at tt, ss_cold and ff_hot, against the 400
to 625 kHz of the model's window row, with C2 fitted at 2.1 to 2.4 pF
against C1's 1.0 to 1.3 pF, and thresholds of 3.8 to 6.0 mV (signoff sim of
model on a patched copy, core extracted). On the design itself the
threshold, the model's f0 and its threshold are unchanged at the three
corners (2.954, 3.081 and 2.970 mV on the transistors), because the
crossing is interpolated between the two steps that bracket it.
