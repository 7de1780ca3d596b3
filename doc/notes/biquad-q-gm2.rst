Biquad Q with I2 at 75 nA
=========================

With I2 = 0.75 IB (75 nA), biquad_block gave Q = 1.37 at tt, ss_cold and ff_hot, short of the 1.45 aim.
M2 reaches gm/ID of only 23.7 at 75 nA in 0.5 um2 units, so gm2 was 1.77 uS rather than 1.93 uS.
The conductance at m (12% of gm2) and Cx (13 fF) also take about 7% off the ideal Q.
I2 is now 2/3 of IB (two units against a three-unit diode), which gives gm2 = 1.58 uS, g3e/gm2 = 12.2 and Q = 1.44.
C1 and C2 were reduced to 1.64 pF to keep f0 near 505 kHz, and each copy now carries about 16 nA of DC.
