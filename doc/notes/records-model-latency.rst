Model latency short of the transistors
======================================

The blocker record on the model gives the latency of a 5 mV burst alone as a
reference. With the parameters fitted at each corner it came to 20.0, 25.2 and
17.6 us at tt, ss_cold and ff_hot (make records-blockers, model), while
wake_sweep with the same burst gave 24.5, 30.7 and 19.5 us (make records-wake
and make records-wake-corners, transistors with the extracted core). The first
model, before M1's gate-source capacitance was added to the half's polynomial,
gave 17.1, 22.9 and 14.0 us.

The integrator voltage of the two runs at tt shows why. On the transistors it
stays within 10 mV of VSS for about 8 us after the burst starts and then rises
at 21 mV/us. On the model it leaves VSS within 2 us and rises at 15 mV/us. The
model's slope follows its fitted rectified current less I_th over C_int, so the
difference lies in the first microseconds, where the transistor rectifier and
the integrator leave their idle state. The cause of that delay was not isolated
further.

The wake or no-wake outcome of a tone held for 200 us rests on the threshold,
where the model is within 5% of the transistors (3.05 against 2.95 mV at tt, 3.11 against 2.97 mV at ff_hot), so the interferer map is not
affected. Latencies taken from the model, as in the blocker record, are short
by 2 to 6 us and must be read as lower bounds.

After the comparator reference became VDD / 6 and the rectifier's stack
diodes were resized, the records were run again. The model gave 20.2, 24.0
and 20.7 us against 24.8, 29.5 and 23.1 us on the transistors, short by 2.4 to
5.5 us.
