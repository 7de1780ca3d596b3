Biquad conductance at node m
============================

The conductance at m is 11% to 13% of gm2 at every corner in biquad_block, against a target of 5%.
Most of it is M1's gds (0.22 uS at tt) seen through the degeneration of M3, which leaves gds1 (1 - beta), or about 0.13 uS.
M1 has only 0.24 to 0.26 V of Vds, set by Vgs1 - Vgs2, and near the edge of saturation its gds stays high even at l = 4.
A cascode on M1 has no headroom, so the conductance is kept in the closed-form Q and compensated by the ratio g3e/gm2.
The closed-form Q with it agrees with the measured Q within 0.5% at every corner.
