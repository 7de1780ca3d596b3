Biquad conductance at node m
============================

The conductance at m is 11% to 13% of gm2 at every corner in biquad_block, against a target of 5%.
Most of it is M1's gds (0.22 uS at tt) seen through the degeneration of M3, which leaves gds1 (1 - beta), or about 0.13 uS.
M1 has only 0.24 to 0.26 V of Vds, set by Vgs1 - Vgs2, and near the edge of saturation its gds stays high even at l = 4.
A cascode on M1 has no headroom, so the conductance is kept in the closed-form Q and compensated by the ratio g3e/gm2.
The closed-form Q with it agrees with the measured Q within 0.5% at every corner.

Revised core
------------

With r = g3e/gm2 near 33 the conductance at m is 32% of gm2 at tt in biquad_block (schematic), against the 5%
target. gds1 (1 - beta) over gm2 equals r gds1/gm1, so the target needs an intrinsic gain gm1/gds1 near 600 at
Vds1 of 0.25 V. The kit's nfet_01v8 gives 150 to 220 there for any length from 2 um to 16 um, because its gds
near 10 UT of Vds comes from drain-induced barrier lowering rather than channel-length modulation. A longer M1
lowers gds1 but raises Cgd1, which bridges n and m and acts on Q r times over. M1 sizes were compared in a sizing
copy of biquad_block at tt with the final core around them.

=============  ========  =======  ========  =====  ======
M1 (W x L)     gds1      Vds1     Cx        Q      gain
=============  ========  =======  ========  =====  ======
8 x 2          372 nS    0.273 V  26.6 fF   1.430  0.0996
12 x 3         295 nS    0.265 V  28.6 fF   1.418  0.0990
16 x 4         254 nS    0.261 V  31.7 fF   1.401  0.0971
20 x 6         201 nS    0.263 V  38.2 fF   1.353  0.0917
40 x 8         216 nS    0.240 V  64.6 fF   1.203  0.0823
=============  ========  =======  ========  =====  ======

M1 is 12 x 3 um, the shortest that keeps the conductance near a third of gm2. The closed-form Q in biquad_block
carries the measured conductance and agrees with the measured Q within 3%. The 5% target is not met.
