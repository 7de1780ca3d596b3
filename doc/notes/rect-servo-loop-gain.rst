Servo loop gain after the range cut
===================================

The servo pair's tail fell from 95 nA to 25 nA and the amplifier gain from 25 to 5, which
took the servo's loop gain down about 19 times. With the servo capacitor cut from 2.9 pF to
0.3 pF, the stability bench at tt (schematic) gave a slow crossover of 9.3 kHz. At 0.1 pF,
with the followers narrowed to 0.42 um, the slow loop had 20 degrees of phase margin at tt and
none at ss_cold: the sense followers' quiescent current had fallen to tens of pA, which put the
sense mirror's pole near the crossover. With the followers back at 1 um and a 0.15 pF
capacitor (w=8.5 l=8.5) the slow loop crosses at 18 to 20 kHz with 55 to 75 degrees and the
fast loop at 116 to 120 kHz with 47 to 67 degrees over tt, ss_cold and ff_hot. The series
resistor no longer places a useful zero at this capacitance.
