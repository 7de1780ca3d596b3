Biquad conductance at node m
============================

The conductance at m is 11% to 13% of gm2 at every corner in biquad_block, against a target of 5%.
Most of it is M1's gds (0.22 uS at tt) seen through the degeneration of M3, which leaves gds1 (1 - beta), or about 0.13 uS.
M1 has only 0.24 to 0.26 V of Vds, set by Vgs1 - Vgs2, and near the edge of saturation its gds stays high even at l = 4.
A cascode on M1 has no headroom, so the conductance is kept in the closed-form Q and compensated by the ratio g3e/gm2.
The closed-form Q with it agrees with the measured Q within 0.5% at every corner.

Revised core
------------

With r = g3e/gm2 near 34 the conductance at m is 34% of gm2 at tt in biquad_block (schematic), against the 5%
target. gds1 (1 - beta) over gm2 equals r gds1/gm1, so the target needs an intrinsic gain gm1/gds1 near 700 at
Vds1 of 0.28 V. The kit's nfet_01v8 gives 150 to 230 there for any length from 2 um to 16 um, because its gds
near 10 UT of Vds comes from drain-induced barrier lowering rather than channel-length modulation. A longer M1
lowers gds1 but raises Cgd1, which bridges n and m and acts on Q r times over. M1 sizes were compared in a sizing
copy of biquad_block at tt with the final core around them.

=============  ========  =======  ========  =====  ======
M1 (W x L)     gds1      Vds1     Cx        Q      gain
=============  ========  =======  ========  =====  ======
8 x 2          359 nS    0.286 V  26.0 fF   1.413  0.1082
12 x 3         281 nS    0.278 V  27.7 fF   1.403  0.1077
16 x 4         241 nS    0.275 V  30.3 fF   1.390  0.1059
20 x 6         190 nS    0.277 V  35.6 fF   1.348  0.1007
40 x 8         202 nS    0.253 V  56.9 fF   1.202  0.0919
=============  ========  =======  ========  =====  ======

M1 is 12 x 3 um, which keeps the conductance near a third of gm2 for 1% less Q than the shortest device. The
closed-form Q in biquad_block carries the measured conductance and agrees with the measured Q within 3%. The 5%
target is not met.
