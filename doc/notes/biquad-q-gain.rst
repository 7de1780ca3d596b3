Biquad Q short of its aim
=========================

The revised core gives Q = 1.397 and a peak gain of 3.70e-6 A/V in biquad_ac at tt (schematic), against aims of
1.45 and 3.6e-6. For k = 1 and C1 = C2 the copy current at f0 is beta Q / sqrt(r) times the input current, and
Q = sqrt(r) / (2 + k + r (Cx/C + gds1/gm1)), so with beta fixed each figure can only be bought with the other.
Cx/C (0.025) and gds1/gm1 (0.0064) set the damping, and I1 is held by the 4.6 uA budget. A weaker M3 raises beta
and with it the gain, and a higher r then buys back part of Q. The sizes tried are below, each in a sizing copy of
biquad_block at tt (schematic), with the feed at l = 1. Gain is the copy difference over the current into one T
node with 0.5 A a side.

==========================================================  =====  ======  ======  =======
Sizes                                                       beta   Q       gain    f0
==========================================================  =====  ======  ======  =======
I2 33 nA, M3 nfet_01v8 4 x (3 x 3), C 24.7 um               0.40   1.396   0.0994  548 kHz
I2 33 nA, M3 lvt 4 x (3 x 3), C 24.7 um                     0.42   1.359   0.1027  542 kHz
I2 28.6 nA, M3 lvt 4 x (3 x 3), C 24.7 um                   0.43   1.418   0.0990  506 kHz
I2 28.6 nA, M3 lvt 4 x (2 x 4), C 24 um                     0.49   1.373   0.1132  506 kHz
I2 25 nA, M3 lvt 4 x (2 x 4), C 23.2 um (final)             0.49   1.403   0.1077  506 kHz
I2 22 nA, M3 lvt 4 x (2 x 4), C 22.5 um                     0.48   1.405   0.1024  494 kHz
I2 25 nA, M3 lvt 4 x (2 x 5), C 23 um                       0.51   1.392   0.1128  506 kHz
I2 28.6 nA, M3 lvt 4 x (3 x 3), C1 23 um, C2 26.5 um        0.43   1.482   0.0896  506 kHz
==========================================================  =====  ======  ======  =======

Below 25 nA of I2 the rise of Cx/C as C shrinks cancels the gain in r, so Q stays near 1.40. A feed at l = 1.5
keeps 1% more Q but doubles the gate area on IB and slows start-up by 5 us. The final core keeps the gain near its
aim and gives up 4% of Q. Over the corners Q lies between 1.36 and 1.43 and f0 between 445 and 581 kHz, both well
inside the specification's windows.
