Band limit read at the servo's peak
===================================

The amplifier's band shape is the response of its input node X1 to the copy difference. The
first fit took the -3 dB edges about the largest value of that response, and gave a band limit
of 0.14 MHz and an amplifier gain of 13.2 at tt (model bench, extracted core). The servo loop
peaks by 3.8 dB near 40 kHz, so the edge was taken against the peak rather than the mid-band
level. The band limit is now a single-pole fit between 150 kHz and 5 MHz, whose level also
sets the servo corner on the low side. It gives 1.005 MHz and 14 kHz at tt, 0.93 MHz at
ss_cold and 0.98 MHz at ff_hot. The second pole of the copy-difference mirror (NI) steepens
the response above 2 MHz, which the single pole leaves out.
