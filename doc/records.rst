================
Fritone records
================

1 Records
=========

The datasheet's curves come from records that are too long for CI. Each
record is a make target that runs its benches into a folder of its own under
``build/signoff/``, then writes a small CSV file in ``doc/records/``. The first
line of every record gives the command that made it and the netlist it ran
on. A run that failed, or a burst that never woke the channel, is a row of its
own with the reason in the last column, so a gap in a curve always has its
cause beside it. ``make plots`` turns the records into the figures of this
document, and no record is part of ``make check``.

The transistor records below ran on the channel netlist with the biquad core
extracted from its layout and the other blocks as schematics with estimated
wire loads. The run times are those of one run with two cores.

.. list-table::
   :header-rows: 1

   * - Target
     - Record
     - Runs
     - Time
   * - ``make records-bandpass``
     - ``bandpass.csv``, ``bandpass_summary.csv``
     - biquad_ac at tt, ss_cold and ff_hot
     - 11 s
   * - ``make records-wake``
     - ``wake_latency.csv``
     - wake_sweep at tt, 3 to 20 mV
     - 2 min 52 s
   * - ``make records-wake-corners``
     - ``wake_corners.csv``
     - wake_sweep at ss_cold and ff_hot, 5 mV
     - 34 s
   * - ``make records-threshold``
     - ``threshold_samples.csv``
     - threshold at tt, 40 mismatch samples
     - 6 min 26 s
   * - ``make records-linearity``
     - ``linearity.csv``
     - hd2_sweep at tt, 2 to 20 mV
     - 1 min 6 s
   * - ``make records-q-samples``
     - ``q_samples.csv``
     - biquad_ac at tt, 40 mismatch samples
     - about 1 min
   * - ``make records-idle-wakes``
     - ``idle_wakes.csv``
     - wake_sweep at tt with no input, 40 mismatch samples
     - about 15 min

The model records below ran on the Verilog-A model of the channel, with the
parameters that the model bench fitted on the same transistors at each corner.
``make records-model`` runs the model bench at tt, ss_cold and ff_hot into
``build/signoff/records-model``, then both sweeps, which read the fitted card
``fritone_model.spice`` from each corner's folder. Each point of a sweep is
one short ngspice run of the model alone.

.. list-table::
   :header-rows: 1

   * - Target
     - Record
     - Runs
     - Time
   * - ``make records-model-fit``
     - fitted cards in the run folder
     - model at tt, ss_cold and ff_hot
     - 56 s
   * - ``make records-interferers``
     - ``interferers.csv``
     - 759 tone runs
     - 1 min 11 s
   * - ``make records-blockers``
     - ``blockers.csv``
     - 15 runs
     - 2 s

The configuration ``signoff/records/fritone_records.toml`` includes the
sign-off configuration and adds the two benches that take an amplitude
(``--at amp=...``).

2 Band-pass response
====================

The response runs from the differential input, driven through 50 kOhm per
side, to the copy difference d at the rectifier's input. Its centre frequency,
Q and peak gain at each corner are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 (kHz)
     - Q
     - Peak gain (uA/V)
   * - tt, 1.8 V, 27 C
     - 486.4
     - 1.327
     - 3.558
   * - ss_cold, 1.62 V, 0 C
     - 425.9
     - 1.354
     - 3.386
   * - ff_hot, 1.98 V, 70 C
     - 557.1
     - 1.294
     - 3.851

.. image:: bandpass.png

3 Wake latency
==============

The wake_sweep bench is wake_5mv with the burst's amplitude as a parameter and
the burst held for 200 us instead of 100 us, so that amplitudes just above the
threshold still show their latency. The latency is measured from the start of
the burst, 9.5 us after ready, to the rise of WAKE. The table lists the
latency at each amplitude at tt.

.. list-table::
   :header-rows: 1

   * - Amplitude (mV)
     - Latency (us)
   * - 3
     - no wake within 200 us
   * - 3.5
     - 67.02
   * - 4
     - 39.64
   * - 5
     - 24.80
   * - 6
     - 19.01
   * - 8
     - 13.74
   * - 12
     - 9.72
   * - 20
     - 6.99

.. image:: wake_latency.png

The same 5 mV burst wakes the channel after 29.5 us at ss_cold and 23.1 us at
ff_hot.

4 Threshold distribution
========================

The threshold bench computes each mismatch sample's threshold from its
band-pass gain, its rectifier transfer and its threshold current. Over the 40
fixed-seed samples at tt the mean is 2.98 mV, the sigma 5.9% of the mean, and
the samples lie between 2.67 and 3.53 mV.

.. image:: threshold_histogram.png

5 Second harmonic
=================

The hd2_sweep bench is the hd2 bench with the tone's amplitude as a parameter.
The second harmonic is judged on each band-pass copy current alone and on
their difference. The model's halves are linear, so this record is taken on
the transistors. The rejection at tt is given below.

.. list-table::
   :header-rows: 1

   * - Amplitude (mV)
     - BPP (dB)
     - BPN (dB)
     - Difference d (dB)
   * - 2
     - 29.2
     - 27.8
     - 44.5
   * - 5
     - 21.3
     - 19.9
     - 36.8
   * - 10
     - 15.4
     - 14.1
     - 31.7
   * - 15
     - 12.2
     - 11.0
     - 29.3
   * - 20
     - 10.0
     - 9.0
     - 28.0

The rejection falls by about 6 dB for each doubling of the amplitude, as a
second-order product does. The difference does not cancel the harmonic fully,
because the two extracted halves are not identical.

.. image:: linearity.png

6 Interferers
=============

A tone is applied for 200 us at each of 23 frequencies from 50 kHz to 5 MHz,
log-spaced with 150 kHz and 1.5 MHz added, and at each of 11 amplitudes from 1
to 20 mV, on the model at each corner. The table gives the smallest amplitude
of the grid that wakes the channel at some of the frequencies. No tone of
20 mV or less wakes it below 99.8 kHz or above 1.58 MHz at any corner.

.. list-table::
   :header-rows: 1

   * - Tone (kHz)
     - tt (mV)
     - ss_cold (mV)
     - ff_hot (mV)
   * - 99.8
     - 20
     - 20
     - none
   * - 126
     - 15
     - 15
     - 20
   * - 150
     - 15
     - 12
     - 15
   * - 199
     - 10
     - 8
     - 10
   * - 251
     - 8
     - 6
     - 8
   * - 315
     - 5
     - 4
     - 6
   * - 397
     - 4
     - 4
     - 5
   * - 500
     - 4
     - 4
     - 4
   * - 629
     - 5
     - 5
     - 4
   * - 792
     - 8
     - 8
     - 5
   * - 998
     - 10
     - 12
     - 8
   * - 1260
     - 15
     - 20
     - 12
   * - 1500
     - 20
     - none
     - 20
   * - 1580
     - none
     - none
     - 20

The 4 mV tones of the specification at 150 kHz and 1.5 MHz keep a margin of
three times or more in amplitude at every corner. The model's threshold at
500 kHz is 3.08, 3.21 and 3.26 mV at tt, ss_cold and ff_hot, against 2.98,
3.14 and 3.11 mV on the transistors, and its centre frequency lies 2.0 to
2.6% above theirs.

.. image:: interferers.png

7 Blockers
==========

A 5 mV burst at 500 kHz starts 100 us after a 20 mV tone, and each tone is
also run alone. The latency is taken from the burst's start. The results on
the model are listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - 5 mV burst alone
     - 20.2 us
     - 24.0 us
     - 20.7 us
   * - 20 mV at 150 kHz alone
     - wakes after 16.7 us
     - wakes after 12.1 us
     - wakes after 20.1 us
   * - 20 mV at 150 kHz and the burst
     - woken by the tone
     - woken by the tone
     - woken by the tone
   * - 20 mV at 1.5 MHz alone
     - wakes after 177.7 us
     - no wake
     - wakes after 35.3 us
   * - 20 mV at 1.5 MHz and the burst
     - 6.6 us
     - 14.7 us
     - woken by the tone

A 20 mV tone at 150 kHz lies above the smallest waking amplitude of the map
at every corner, so it wakes the channel before the burst arrives. Where the
tone alone does not wake it, the burst still does, and the tone's rectified
current shortens the latency. The rectifier sums the energy of both, so in
these cases the tone never masks the burst.

Note that the model's latencies are shorter than those of the transistors.
The 5 mV burst alone takes 24.8, 29.5 and 23.1 us on the transistors
(Section 3), against 20.2, 24.0 and 20.7 us on the model, so every latency in
this table is a lower bound.

8 Mismatch samples
==================

The core's currents are sums of mirrored ones, so its Q should hold in every
mismatch sample. ``make records-q-samples`` runs biquad_ac in the 40
fixed-seed samples at tt: Q lies between 1.285 and 1.364 and f0 between 466.2
and 499.5 kHz, against 1.1 to 2.0 and 400 to 625 kHz.

``make records-idle-wakes`` runs the whole channel with no input from EN to
260 us in the same 40 samples. No sample raises WAKE. A first run of this
record, at the looser tolerance used before, gave one WAKE pulse in sample 1,
which a numerical flip of the ready flop caused (see the design note on the
sequencer latch flip).

