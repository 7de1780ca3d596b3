Second harmonic taken on the copy difference
============================================

The hd2 bench first read the copy difference of the two halves, which gave
112.8 dB of rejection at tt on the schematic. The difference cancels the second
harmonic exactly when the halves are identical, so that figure was the
simulator's floor and said nothing about the band-pass output.

The bench now writes both copy currents and judges each alone, with the worse
one as the figure. On the first-cut core, with its 0.5 um2 copies, a single
band-pass output gave 26.1 dB at tt (signoff sim of hd2 at tt, schematic),
against the 40 dB stretch goal. The 10 mV tone modulates the M2 current by
some 20%, and the weak-inversion exponential makes the second harmonic.

The revised core carries about 24 nA of DC in each copy and has seven times
the band-pass gain, so the 10 mV tone swings each copy by some 18 nA peak, and
a single output gave 13.4 dB at tt (signoff sim of hd2 at tt, schematic).
The stretch goal is not met. The detection path is not affected, because it
reads the copy difference, in which the second harmonic cancels, and the
threshold lies near 3 mV, where the swing is a third of the 10 mV case.
With the extracted core and the revised rectifier path, the full run of the
sign-off configuration gave 14.1 dB at the worse copy and 15.4 dB at the other.
