Rectifier front-end shot noise
==============================

The idle_noise bench at tt put 38 nA rms of noise current into the rectifier's
input node, 2.9 mV rms when referred to the channel's input. The .noise
contributions are channel noise of the amplifier's input diode (100 nA), of the
copy-difference mirror and of the pins' 80 nA feeds, each amplified about 25
times. Injected as a seeded white current in an idle transient, that noise
raised the mean rectified current from 2.9 nA to 11.2 nA, 0.59 of the
threshold current against a quarter. The front end's bias currents are several
times the 16 nA that each biquad copy carries. They must come down to tens of
nA, with the amplifier's bandwidth held, before this row can be met.
