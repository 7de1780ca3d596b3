=====================================
Fritone at the crossings of the ranges
=====================================

1 Corners
=========

The locked corners pair slow devices with cold, low supply and high passives,
and fast devices with hot, high supply and low passives. The blocks were also
run at the corners below, which cross those pairings. They are defined in
``signoff/crossings/fritone_crossings.toml``, which includes the sign-off
configuration and adds block rows, and are run by ``make crossings``, outside
CI. The biquad core is extracted from its layout in every whole-channel bench,
and ``biquad_block`` runs on the schematic because it probes device names.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.62
     - 0
     - high
   * - ff_hot_low
     - ff
     - 1.62
     - 70
     - low
   * - ss_low_rc
     - ss
     - 1.62
     - 0
     - low
   * - ff_high_rc
     - ff
     - 1.98
     - 70
     - high

2 Results
=========

The table below gives the least and greatest figure over the four corners,
from ``make crossings`` on 2026-12-24 (signoff 1.6c). The threshold rows at
these corners ran 40 mismatch samples each.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - Over the four corners
     - Status
   * - biquad_ac f0 (kHz), core extracted
     - 400 to 625
     - 425.9 to 552.5
     - met
   * - biquad_ac Q, core extracted
     - 1.1 to 2.0
     - 1.29 to 1.36
     - met
   * - biquad_block f0 (kHz), Q and start-up (us), schematic
     - 400 to 625, 1.1 to 2.0, 20
     - 448.8 to 582.1, 1.35 to 1.44, 7.0 to 13.8
     - met
   * - headroom least margin (mV)
     - at least 100
     - 127.8 to 166.5
     - met after the bench was mended
   * - headroom follower Vds (mV)
     - at least 200
     - 266.4 to 297.9
     - met
   * - threshold, nominal devices (mV)
     - 2.2 to 3.8
     - 2.83 to 3.08
     - met
   * - threshold, 160 samples (mV)
     - 2.2 to 3.8
     - 2.31 to 3.46
     - met
   * - threshold sigma over mean, 40 samples a corner
     - at most 0.12
     - 0.047 to 0.060
     - met
   * - idle rectified current over I_th, settled, 40 samples at ff_high_rc and ff_hot_low
     - at most 0.25
     - 0.132 to 0.202
     - met after the class-AB stack was resized
   * - idle_noise over I_th, an estimate
     - at most 0.25
     - 0.011 to 0.232
     - met
   * - wake_6mv latency (us)
     - at most 60
     - 16.8 to 21.0
     - met
   * - bias_block headroom (V)
     - at least 0.1
     - 0.163 to 0.176
     - met
   * - bias_block VTRIP (V)
     - 0.25 to 0.35
     - 0.268 to 0.329
     - met after the reference was mended
   * - gm_block headroom (V)
     - at least 0.1
     - 0.316 to 0.505
     - met
   * - cmp_block hysteresis (mV) and headroom (V)
     - 15 to 60, at least 0.1
     - 28.2 to 31.1, 0.189 to 0.356
     - met
   * - rect_block least headroom (V)
     - at least 0.1
     - 0.092 to 0.105
     - missed at both fast corners
   * - rect_block band limit (MHz) and gain at 500 kHz (dB)
     - 1 to 1.5, at least -1
     - 1.18 to 1.28, -0.59 to -0.42
     - met

3 Cases that missed
===================

The headroom bench first held the integrator at a fixed 0.25 V. At ss_low_rc
VTRIP is 0.22 V, so the comparator had decided and its reference input rested
in triode at -21 mV over Vdsat. The bench now holds the integrator 50 mV under
VTRIP, and the least margin there is 128 mV.

VTRIP was the PTAT reference current in a poly resistor, so it followed the
resistor corner, from 0.22 V at low to 0.41 V at high resistance, outside the
0.25 to 0.35 V of its row. It is now VDD / 6 from six matched poly units. A
later run of bias_block alone at the three locked corners and the three
crossing corners (signoff sim of the crossings configuration, schematic)
gives 0.268 to 0.329 V, which is the figure in the table. The other rows of
the table were not rerun with the new reference.

rect_block holds the threshold sink's output at 0.15 V, where the sink keeps
92 mV over Vdsat at both fast corners, ff_hot included. In the channel the
integrator sits near VTRIP when the threshold is decided, and the headroom
bench finds 145 mV or more there.

In the first run one mismatch sample at ff_high_rc rectified 0.276 of I_th
with no input, against 0.25. That run read the idle current 29 to 45 us after
READY, before the half-wave mirrors had charged. The threshold bench now
takes the settled current, which put 6 of 40 samples over 0.25 at
ff_high_rc. The followers' rest current was the cause, because the lvt diode
of the class-AB stack ran below one thermal voltage of Vds at fast and hot.
With the stack diodes resized, the threshold bench at ff_high_rc gives 0.137
to 0.202 over 40 samples (signoff sim of the crossings configuration,
extracted core), and at ff_hot_low 0.132 to 0.194. The idle row above is
from those runs. ss_cold and ss_low_rc were not run again after the change,
and the other rows of the table are from the first run.
