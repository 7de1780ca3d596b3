Threshold from the chain's figures
==================================

The threshold bench computes each sample's threshold from the band-pass gain at 500 kHz, the
rectifier's transfer and the threshold current, with the stepped-amplitude threshold beside
it as a cross-check. Taking the transfer as the rectified mean over the peak copy difference
at the 3 mV step, with the idle current as its offset, gave a sigma over mean of 8.1% over 40
samples at tt (schematic) against 5.9% for the stepped threshold, and values up to 6% under
it. A straight line through the 2 mV and 4 mV steps gave 3.10 mV against 2.93 mV at tt and
3.24 mV against 2.97 mV at ss_cold. The class-AB rectifier has a dead zone of a few nA of
copy difference, so its transfer bends over the whole threshold window and any single slope
misplaces the crossing by an amount that varies from sample to sample. The transfer is now
kept as a curve, the rectified mean against the measured peak of the copy difference at every
step, and the crossing with the threshold current is referred to the input by the gain. The
two figures then agree within 0.6% at tt, ss_cold and ff_hot.
