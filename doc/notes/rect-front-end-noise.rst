Rectifier front-end shot noise
==============================

The idle_noise bench at tt put 38 nA rms of noise current into the rectifier's
input node, 2.9 mV rms when referred to the channel's input. The .noise
contributions are channel noise of the amplifier's input diode (100 nA), of the
copy-difference mirror and of the pins' 80 nA feeds, each amplified about 25
times. Injected as a seeded white current in an idle transient, that noise
raised the mean rectified current from 2.9 nA to 11.2 nA, 0.59 of the
threshold current against a quarter. The front end's bias currents are several
times the 16 nA that each biquad copy carries.

A first attempt on a copy of the block cut the stage bias XPI to 40 nA, the
pin feeds to 40 nA and the copy-difference devices to 20 nA, and shrank XA1 and
its mirrors to hold the bandwidth. The input noise stayed at 38.6 nA and the
ratio at 0.54, because the smaller XA1 added 11.8 nA of flicker noise. Of the
38 nA, the front end gives 25 nA rms, the servo pair and its reference 18 nA
and the second stage with its cancel sink 20 nA, so the front end alone cannot
bring the ratio to a quarter. The servo's input needs filtering, its pair less
current or degeneration, and the second stage less noise, without giving up
XA1's area or the gain matching.
