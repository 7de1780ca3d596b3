Centre frequency low in its window
==================================

With C1 and C2 both 1.1 pF (23.2 um sides), the extracted core's f0 lay
closer to the 400 kHz end of its window than to the 625 kHz end. The record
of 40 mismatch samples at ss_cold and ff_hot (make records-f0-samples, core
extracted) gave its least sample at 406.8 kHz at ss_cold, 1.7% above 400 kHz,
while the highest at ff_hot, 570.7 kHz, stood 8.7% below 625 kHz. The geometric
mean of the nominal ss_cold and ff_hot figures (425.9 and 557.1 kHz) was
487 kHz, 2.6% under the window's geometric centre of 500 kHz.

C1 is now 1.0 pF (22.5 um side) and C2 stays 1.1 pF, which raises f0 by
about 3.5% and leaves the nominal ss_cold and ff_hot figures (436.4 and
570.2 kHz) 0.2% under the centre. Q moves by less than 0.01 at each corner,
because the smaller C1 lowers the damping term about as much as the
numerator. The rerun record of 40 samples gives the least sample at 419.6 kHz
at ss_cold (4.9% above 400 kHz) and the highest at 596.1 kHz at ff_hot (4.6%
below 625 kHz), and its lowest Q is 1.225, at ff_hot. The crossings stay
inside these figures (446.0 kHz for ss_cold at 70 C, 561.7 kHz for ff_hot at
0 C).

The samples' extremes did not keep their distance from the nominal figure
between the drawings with C1 of 22.2 um and 22.5 um (2.9% and 3.8% below it
at ss_cold, 2.9% and 4.6% above it at ff_hot), so the centring is set on the
nominal figures and the samples' spread rather than on one record.
