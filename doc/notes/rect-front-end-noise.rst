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

The revised path (the architecture, Sections 3 and 4) amplifies the copy difference by 5
instead of 25, ends in a first-order band limit near 1.2 MHz at the input of the gain
mirror, and runs the servo from a 25 nA tail instead of 95 nA. The idle_noise bench
(schematic, an estimate) gives the figures below with the revised core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise at the rectifier input (nA rms)
     - Input density at 500 kHz (nV per root hertz)
     - Idle with noise over I_th
   * - tt
     - 9.06
     - 218
     - 0.059
   * - ss_cold
     - 8.26
     - 217
     - 0.007
   * - ff_hot
     - 11.46
     - 236
     - 0.247

At ff_hot the row holds by a small margin, because the class-AB followers there idle at
2.2 nA (see the note on the idle rectified current at ff_hot) and so pass the noise without a
dead zone. In band, the .noise contributions at ff_hot split about evenly between the
rectifier path (the gain mirror's input diode 11%, the copy-difference mirror 16% and the
input bias 8% of the power) and the biquad core. Above the band limit the 1.5 uA cancel
sources and the gain mirror's outputs set a floor that the white-equivalent bandwidth of 9.2
MHz carries. Moving the cancel and bias units from w=4 l=16 (gm/ID near 14) to w=1 l=20 (near
8) cut the ff_hot noise to 10.75 nA rms but the ratio only to 0.245, since the quiescent part
does not change.

With the newest core the bench gives 0.053 at tt, 0.011 at ss_cold and 0.235 at ff_hot, with
input densities of 187, 186 and 200 nV per root hertz (estimates). Above 5 MHz the gain
mirror's outputs and the cancel sources give 50% and 34% of the noise power at the rectifier
input, but the conveyor hardly follows that part: units of w=0.42 l=20 on the amplifier line
(gm/ID near 5.5) cut the ff_hot noise from 10.7 to 10.3 nA rms and the ratio only from 0.235
to 0.233, and left the feeds 95 mV over Vdsat at ss_cold, so they were not kept. The ff_hot
figure is set by the followers' 2.2 nA of quiescent current and the in-band noise, which the
core and the rectifier path share about equally.
