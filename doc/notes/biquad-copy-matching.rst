Biquad copy ratio mismatch
==========================

Five mismatch samples of biquad_block at tt gave copy currents from 13.5 nA to 20.1 nA and a peak gain (d over i_in) from 0.035 to 0.046.
M2 and its copy are 0.5 um2 nfet_01v8 units in weak inversion at gm/ID 24.
The kit's threshold mismatch gives 4.7 mV per unit, so the copy-to-M2 ratio has a sigma near 13% in each half and near 9% on the difference d.
Larger units would improve this only with the square root of their area, and Cx, now 13 fF, grows in direct proportion.
Within the 20 fF limit on Cx the ratio sigma cannot drop below about 10%.
The 2% copy-ratio term of the threshold budget is therefore not met by this core.

Revised core
------------

The revised core has k near 1, with M2 and its copy each two units of w = 2, l = 1 (4 um2) at 25 nA. Forty
fixed-seed mismatch runs (seeds 1 to 40) of the biquad_block operating point and 500 kHz response at tt
(schematic, Gm and bias stand-ins ideal) gave the figures below.

==========================================  ===============
Figure                                      Value
==========================================  ===============
copy DC per side, mean and sigma            23.2 nA, 1.6 nA
copy difference at DC, sigma                2.0 nA
copy difference at DC, extremes             -4.8 nA, 2.5 nA
gain at 500 kHz, sigma over mean            3.2%
one half's gain at 500 kHz, sigma           4.8%
==========================================  ===============

The 3.2% of the band-pass gain is inside the 3.5% that the threshold budget gives the copy ratio (the
architecture, Section 4). Wider units of the same area matched no better in a 100-pair mismatch run, and 6 um2
units would add about 10 fF to Cx and cost 4% of Q.
