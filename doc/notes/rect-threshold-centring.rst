Threshold above its window at tt
================================

The first threshold bench on the whole channel gave 3.86 mV at tt against
2.9 mV, above the 3.8 mV end of the window. The biquad's copy gain came out at
0.059 uA/V from input to copy difference (k of 0.24 and beta of 0.41), a quarter
under the signal budget of the Fritone architecture (Section 4), and the
transconductor later moved from 8 uS to 7 uS per side.
The threshold sink was cut from 29 nA to 18.7 nA (output units of W 1.45 um
against a seven-unit diode), which gives about 2.9 mV at tt. The integrator's
constant C_int V_trip / I_th grows to 13 us, so a 5 mV burst wakes later than
the 14 us of that section.

With the revised core (band-pass gain 3.5 uA/V at tt) and the gain-5 amplifier, a 30 nA
threshold sink put the threshold at 3.48 mV at tt (threshold bench, schematic). The
rectifier delivers about 80% of the rectified input to RO, because the servo's sense
followers take the rest, and the band limit costs only 5% at 500 kHz, so the chain of the
Fritone architecture (Section 4) reaches 23 nA of rectified mean at 2.9 mV instead of 30 nA.
A sink of 2 of 5 units of 60 nA (22.8 nA at tt) gave 2.92 mV at tt. The core's band-pass
gain then rose to 3.8 uA/V at tt, which moved the threshold to 2.76 mV, and the sink is now 2
of 8 units of 100 nA, 23.8 nA at tt. That gives 2.82 mV at tt, 2.88 mV at ss_cold and 2.89 mV
at ff_hot, and C_int V_trip / I_th is 10.1 us at tt.
