Biquad Q and gain short of their aims
=====================================

The revised core gives Q = 1.415 and a peak gain of 3.41e-6 A/V in biquad_ac at tt (schematic), against aims of
1.45 and 3.6e-6. For k = 1 and C1 = C2 the copy current at f0 is beta Q / sqrt(r) times the input current, and
Q = sqrt(r) / (2 + k + r (Cx/C + gds1/gm1)), so with beta near 0.43 each figure can only be bought with the other.
Cx/C (0.023) and gds1/gm1 (0.0068) set the damping, and I1 is held by the 4.6 uA budget. The sizes tried are
below, all in biquad_block at tt (schematic), where gain is the copy difference over the current into one T node
with 0.5 A a side.

===================================================  =====  ======  =======
Sizes                                                Q      gain    f0
===================================================  =====  ======  =======
I2 33 nA, M3 4 x (4 x 1), feed 60 x l = 2            1.425  0.094   489 kHz
I2 33 nA, M3 4 x (3 x 3), feed 60 x l = 2            1.446  0.104   494 kHz
I2 33 nA, M3 lvt 4 x (3 x 3), feed 22 x l = 1        1.395  0.106   494 kHz
I2 28.6 nA, M3 lvt, feed 46 x l = 1.5                1.431  0.100   502 kHz
I2 28.6 nA, M3 lvt, feed 26 x l = 1 (final)          1.419  0.099   507 kHz
I2 28.6 nA, C2 larger than C1 by 29%                 1.522  0.084   506 kHz
===================================================  =====  ======  =======

The feed at l = 1.5 keeps 1% more Q but doubles the gate area on IB and slows start-up by 5 us, so the final core
uses l = 1. The Gm is 17.8 uS a side at tt, which with the core's gain of 0.19 gives the 3.41e-6 of biquad_ac.
Over the corners Q lies between 1.38 and 1.45 and f0 between 445 and 583 kHz, both well inside the specification's
windows.
