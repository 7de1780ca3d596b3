Biquad copy ratio mismatch
==========================

Five mismatch samples of biquad_block at tt gave copy currents from 13.5 nA to 20.1 nA and a peak gain |d/i_in| from 0.035 to 0.046.
M2 and its copy are 0.5 um2 nfet_01v8 units in weak inversion at gm/ID 24.
The kit's threshold mismatch gives 4.7 mV per unit, so the copy-to-M2 ratio has a sigma near 13% in each half and near 9% on the difference d.
Larger units would improve this only with the square root of their area, and Cx, now 13 fF, grows in direct proportion.
Within the 20 fF limit on Cx the ratio sigma cannot drop below about 10%.
The 2% copy-ratio term of the threshold budget is therefore not met by this core.
